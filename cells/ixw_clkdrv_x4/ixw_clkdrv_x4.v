// ---------------------------------------------------------------------------
// ixw_clkdrv_x4.v -- non-inverting clock driver
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module ixw_clkdrv_x4 (A, X);
  input A;
  output X;

  buf (X, A);
  // specify: written by ixw-char from lib/ixw_typ_3p30V_25C.lib, middle table point; do not edit
  specify
    (A +=> X) = (0.2441, 0.2579);
  endspecify
  // end of ixw-char specify
endmodule
`endcelldefine
