// Glitch-free gate that passes the low phase of the clock while the enable is set.
`timescale 1ns / 1ps

module sar_clock_gate (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic gclk
);

  logic en_latched;

  // The enable is caught by a latch that is open while clk is high, so a change
  // after the rising edge reaches the gate only while its clock input is low.
  // This is the kit's lgcp arrangement on the inverted clock. The latch is also
  // cleared by reset, because a clock held low through reset would otherwise
  // leave the gate's output unknown.
  always_latch
    if (!rst_n)
      en_latched = 1'b0;
    else if (clk)
      en_latched = en;

  assign gclk = !clk && en_latched;

endmodule
