// ---------------------------------------------------------------------------
// ixw_fill_2.v -- filler, no logic
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module ixw_fill_2 ();
endmodule
`endcelldefine
