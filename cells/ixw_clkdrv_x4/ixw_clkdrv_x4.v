// ---------------------------------------------------------------------------
// ixw_clkdrv_x4.v -- non-inverting clock driver
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module ixw_clkdrv_x4 (A, X);
  input A;
  output X;

  buf (X, A);
endmodule
`endcelldefine
