// Single-vector wrapper of sar for ngspice d_cosim.
`timescale 1ns / 1ps

module sar_cosim (
  input  wire  [3:0]  in,   // {cmp, pok, rst_n, clk}
  output logic [11:0] out   // {done, lclk, latch_en, preset, short, hold, code}
);

  sar core (
    .clk      (in[0]),
    .rst_n    (in[1]),
    .pok      (in[2]),
    .cmp      (in[3]),
    .code     (out[5:0]),
    .hold     (out[6]),
    .short    (out[7]),
    .preset   (out[8]),
    .latch_en (out[9]),
    .lclk     (out[10]),
    .done     (out[11])
  );

endmodule
