// ---------------------------------------------------------------------------
// ixw_tiehi.v -- constant 1
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module ixw_tiehi (HI);
  output HI;

  assign HI = 1'b1;
endmodule
`endcelldefine
