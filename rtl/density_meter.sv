`timescale 1ns/1ps

module density_meter (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [31:0] word,
  input  logic [7:0]  mon_word,
  input  logic        error_any,

  input  logic        start,
  input  logic [7:0]  window,
  input  logic        data_select,
  input  logic [1:0]  channel,
  input  logic [2:0]  class_a,
  input  logic [2:0]  class_b,

  output logic        done,
  output logic [10:0] ones_a,
  output logic [10:0] count_a,
  output logic [10:0] ones_b,
  output logic [10:0] count_b,
  output logic        error_seen
);

  localparam logic [2:0] ClassAll     = 3'd0;
  localparam logic [2:0] ClassMiddle  = 3'd1;
  localparam logic [2:0] ClassOuter   = 3'd2;
  localparam logic [2:0] ClassOuterP0 = 3'd3;
  localparam logic [2:0] ClassOuterP1 = 3'd4;

  logic        last_bit_q;
  logic        ck_count, count_enable;
  logic        data_select_q;
  logic [1:0]  channel_q;
  logic [2:0]  class_a_q, class_b_q;
  logic [7:0]  remaining_q;
  logic [7:0]  decoded, previous, data_bits, sample_a;
  logic [7:0]  mask_a, mask_b;
  // only one bit of each nibble is read
  /* verilator lint_off UNUSEDSIGNAL */
  logic [31:0] shifted;
  /* verilator lint_on UNUSEDSIGNAL */

  function automatic logic [7:0] class_mask(input logic [2:0] select,
                                            input logic [7:0] bits,
                                            input logic [7:0] earlier);
    logic [7:0] mask;
    unique case (select)
      ClassAll:     mask = 8'hff;
      ClassMiddle:  mask = bits;
      ClassOuter:   mask = ~bits;
      ClassOuterP0: mask = ~bits & ~earlier;
      ClassOuterP1: mask = ~bits & earlier;
      default:      mask = 8'hff;
    endcase
    return mask;
  endfunction

  function automatic logic [3:0] count8(input logic [7:0] bits);
    logic [7:0] pairs, quads;
    pairs = bits - ((bits >> 1) & 8'h55);
    quads = (pairs & 8'h33) + ((pairs >> 2) & 8'h33);
    return 4'(quads + (quads >> 4));
  endfunction

  // decoded bit at each monitor instant and the bit one UI earlier
  assign decoded  = {word[28], word[24], word[20], word[16], word[12], word[8], word[4], word[0]};
  assign previous = {word[27], word[23], word[19], word[15], word[11], word[7], word[3], last_bit_q};

  // one data channel sits at every fourth bit of the word
  assign shifted   = word >> channel_q;
  assign data_bits = {shifted[28], shifted[24], shifted[20], shifted[16],
                      shifted[12], shifted[8], shifted[4], shifted[0]};

  assign sample_a = data_select_q ? data_bits : mon_word;

  assign mask_a = class_mask(class_a_q, decoded, previous);
  assign mask_b = class_mask(class_b_q, decoded, previous);

  // window counter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remaining_q <= '0;
      done        <= 1'b0;
      last_bit_q  <= 1'b0;
    end else begin
      last_bit_q <= word[31];
      done       <= 1'b0;
      if (start) begin
        remaining_q <= window;
      end else if (remaining_q != '0) begin
        remaining_q <= remaining_q - 8'd1;
        done        <= (remaining_q == 8'd1);
      end
    end
  end

  // totals hold from the end of a window until the next start, so their clock runs
  // only from a start to the window's last word. the counts are taken in the
  // process so that Icarus evaluates them once a cycle. the owner's selection is taken
  // at the start, because it comes through the owner mux and holds for the window
  assign count_enable = start || (remaining_q != '0);

  clock_gate u_count_gate (
    .clk,
    .enable (count_enable),
    .gclk   (ck_count)
  );

  always_ff @(posedge ck_count or negedge rst_n) begin
    if (!rst_n) begin
      data_select_q <= 1'b0;
      channel_q     <= '0;
      class_a_q     <= ClassAll;
      class_b_q     <= ClassAll;
      ones_a        <= '0;
      count_a       <= '0;
      ones_b        <= '0;
      count_b       <= '0;
      error_seen    <= 1'b0;
    end else if (start) begin
      data_select_q <= data_select;
      channel_q     <= channel;
      class_a_q     <= class_a;
      class_b_q     <= class_b;
      ones_a        <= '0;
      count_a       <= '0;
      ones_b        <= '0;
      count_b       <= '0;
      error_seen    <= 1'b0;
    end else if (remaining_q != '0) begin
      ones_a     <= ones_a + 11'(count8(sample_a & mask_a));
      count_a    <= count_a + 11'(count8(mask_a));
      ones_b     <= ones_b + 11'(count8(mon_word & mask_b));
      count_b    <= count_b + 11'(count8(mask_b));
      error_seen <= error_seen | error_any;
    end
  end

endmodule
