`timescale 1ns/1ps

module word_stage (
  input  logic        ck200,
  input  logic        ck100,
  input  logic        rst200_n,
  input  logic        rst100_n,
  input  logic [15:0] d,
  input  logic [3:0]  mon,
  output logic [31:0] word,
  output logic [7:0]  mon_word
);

  logic [15:0] late_q, early_q;
  logic [3:0]  mon_late_q, mon_early_q;
  logic [31:0] word_q;
  logic [7:0]  mon_word_q;

  // halves at 200 MHz
  always_ff @(posedge ck200 or negedge rst200_n) begin
    if (!rst200_n) begin
      late_q      <= '0;
      early_q     <= '0;
      mon_late_q  <= '0;
      mon_early_q <= '0;
    end else begin
      late_q      <= d;
      early_q     <= late_q;
      mon_late_q  <= mon;
      mon_early_q <= mon_late_q;
    end
  end

  // ck100 rises with every other ck200 edge, so this is a synchronous
  // capture of the two halves completed before that edge
  always_ff @(posedge ck100 or negedge rst100_n) begin
    if (!rst100_n) begin
      word_q     <= '0;
      mon_word_q <= '0;
    end else begin
      word_q     <= {late_q, early_q};
      mon_word_q <= {mon_late_q, mon_early_q};
    end
  end

  assign word     = word_q;
  assign mon_word = mon_word_q;

endmodule
