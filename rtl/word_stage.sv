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

  logic [15:0] half_q;
  logic [3:0]  mon_half_q;

  // earlier half at 200 MHz
  always_ff @(posedge ck200 or negedge rst200_n) begin
    if (!rst200_n) begin
      half_q     <= '0;
      mon_half_q <= '0;
    end else begin
      half_q     <= d;
      mon_half_q <= mon;
    end
  end

  // ck100 rises with every other ck200 edge, so the later half is taken from the
  // pins at the same edge that the earlier one is taken from half_q
  always_ff @(posedge ck100 or negedge rst100_n) begin
    if (!rst100_n) begin
      word     <= '0;
      mon_word <= '0;
    end else begin
      word     <= {d, half_q};
      mon_word <= {mon, mon_half_q};
    end
  end

endmodule
