// ---------------------------------------------------------------------------
// ixw_dff_fb.v -- rising-edge D flip-flop, DICE latches with feedback
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module ixw_dff_fb (D, CLK, Q);
  input D;
  input CLK;
  output Q;

  reg state;

  always @(posedge CLK) state <= D;
  assign Q = state;
  // specify: written by ixw-char from lib/ixw_typ_3p30V_25C.lib, middle table point; do not edit
  specify
    (posedge CLK => (Q +: D)) = (0.6381, 0.6438);
    $setuphold(posedge CLK, D, 0.6558, -0.3023);
  endspecify
  // end of ixw-char specify
endmodule
`endcelldefine
