// ---------------------------------------------------------------------------
// ixw_fill_1.v -- filler, no logic
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module ixw_fill_1 ();
endmodule
`endcelldefine
