// ---------------------------------------------------------------------------
// ixw_tielo.v -- constant 0
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module ixw_tielo (LO);
  output LO;

  assign LO = 1'b0;
endmodule
`endcelldefine
