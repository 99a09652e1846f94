`timescale 1ns/1ps

module fraction_divider (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [6:0] numerator,
  // held from start until done
  input  logic [6:0] denominator,
  output logic       done,
  output logic [7:0] quotient
);

  logic [6:0] remainder_q;
  logic [3:0] count_q;
  logic [7:0] shifted;

  assign shifted = {remainder_q, 1'b0};

  // restoring division for floor(256 * numerator / denominator). a numerator at or
  // above the denominator starts from a remainder equal to it, which gives 255
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder_q <= '0;
      quotient    <= '0;
      count_q     <= '0;
      done        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder_q <= (numerator >= denominator) ? denominator : numerator;
        quotient    <= '0;
        count_q     <= 4'd8;
      end else if (count_q != '0) begin
        if (shifted >= {1'b0, denominator}) begin
          remainder_q <= 7'(shifted - {1'b0, denominator});
          quotient    <= {quotient[6:0], 1'b1};
        end else begin
          remainder_q <= shifted[6:0];
          quotient    <= {quotient[6:0], 1'b0};
        end
        count_q <= count_q - 4'd1;
        done    <= (count_q == 4'd1);
      end
    end
  end

endmodule
