`timescale 1ns/1ps

module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 u_cell (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gclk)
  );
`else
  logic enable_latched;

  // latch open while the clock is low, as in the cell
  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gclk = clk & enable_latched;
`endif

endmodule
