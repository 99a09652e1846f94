`timescale 1ns/1ps

module prbs_checker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [31:0] word,
  output logic        error_any,
  output logic [5:0]  error_count
);

  logic [6:0]  history_q;
  logic [38:0] stream;
  logic [31:0] flags;
  logic [31:0] pairs, quads, octets, halves, total;
  logic        unused_total;

  // one process rather than continuous assignments, which Icarus evaluates
  // again for every bit of the word that changes
  always_comb begin
    // bit n of the word sits at stream[n + 7]
    stream = {word, history_q};

    // x^7 + x^6 + 1, plus runs longer than the sequence allows
    flags = (stream[38:7] ^ stream[31:0] ^ stream[32:1])
          | (stream[38:7] & stream[37:6] & stream[36:5] & stream[35:4]
           & stream[34:3] & stream[33:2] & stream[32:1] & stream[31:0])
          | ~(stream[38:7] | stream[37:6] | stream[36:5] | stream[35:4]
            | stream[34:3] | stream[33:2] | stream[32:1]);

    // population count by halving
    pairs  = flags - ((flags >> 1) & 32'h5555_5555);
    quads  = (pairs & 32'h3333_3333) + ((pairs >> 2) & 32'h3333_3333);
    octets = (quads + (quads >> 4)) & 32'h0f0f_0f0f;
    halves = octets + (octets >> 8);
    total  = halves + (halves >> 16);

    error_count = total[5:0];
    error_any   = |flags;
  end

  assign unused_total = ^total[31:6];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history_q <= '0;
    end else begin
      history_q <= word[31:25];
    end
  end

endmodule
