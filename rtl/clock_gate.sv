// Clock gate of the calibration registers: the PDK's latch-and-AND cell, or its model.

module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SHAFLASH_SKY130_CELLS
  sky130_fd_sc_hd__dlclkp_1 gating_cell (
    .CLK  (clk),
    .GATE (enable),
    .GCLK (gated_clk)
  );
`else
  logic enable_latched;

  // open while clk is low, so gated_clk can only start or stop with a whole high phase
  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
