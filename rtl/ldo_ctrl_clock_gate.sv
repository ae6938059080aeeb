`timescale 1ns / 1ps

// glitch-free gate for rising-edge registers, latch open while clk is low
module ldo_ctrl_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate_cell (
      .GCLK(gated_clk),
      .CLK (clk),
      .GATE(enable)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule
