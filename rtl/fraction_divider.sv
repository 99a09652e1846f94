`timescale 1ns/1ps

module fraction_divider (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] numerator,
  input  logic [15:0] denominator,
  output logic        done,
  output logic [7:0]  quotient
);

  logic [15:0] remainder_q, divisor_q;
  logic [7:0]  quotient_q;
  logic [3:0]  count_q;
  logic        busy_q;
  logic        overflow_q;
  logic [16:0] shifted;

  assign shifted = {remainder_q, 1'b0};

  // restoring division for floor(256 * numerator / denominator), clipped to 255
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder_q <= '0;
      divisor_q   <= '0;
      quotient_q  <= '0;
      count_q     <= '0;
      busy_q      <= 1'b0;
      overflow_q  <= 1'b0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder_q <= numerator;
        divisor_q   <= denominator;
        quotient_q  <= '0;
        count_q     <= 4'd8;
        busy_q      <= 1'b1;
        overflow_q  <= (numerator >= denominator) || (denominator == '0);
      end else if (busy_q) begin
        if (shifted >= {1'b0, divisor_q}) begin
          remainder_q <= 16'(shifted - {1'b0, divisor_q});
          quotient_q  <= {quotient_q[6:0], 1'b1};
        end else begin
          remainder_q <= shifted[15:0];
          quotient_q  <= {quotient_q[6:0], 1'b0};
        end
        count_q <= count_q - 4'd1;
        if (count_q == 4'd1) begin
          busy_q <= 1'b0;
          done   <= 1'b1;
        end
      end
    end
  end

  assign quotient = overflow_q ? 8'hff : quotient_q;

endmodule
