// ---------------------------------------------------------------------------
// ixw_tap.v -- well and substrate ties, no logic
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
`celldefine
module ixw_tap ();
endmodule
`endcelldefine
