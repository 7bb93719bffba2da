// ---------------------------------------------------------------------------
// ixw_block.v -- routed test block of the ixw row cells
// ---------------------------------------------------------------------------
module ixw_block (clk_in, data_in, clk_out, data_out, hi_out, lo_out);
  input  clk_in;
  input  data_in;
  output clk_out;
  output data_out;
  output hi_out;
  output lo_out;

  wire clk_1;
  wire clk_2;
  wire clk_3;
  wire tie_hi;
  wire tie_lo;
  wire [6:0] chain;

  // clock chain
  ixw_clkdrv_x4 clk_stage_1 (.A(clk_in), .X(clk_1));
  ixw_clkdrv_x4 clk_stage_2 (.A(clk_1),  .X(clk_2));
  ixw_clkdrv_x4 clk_stage_3 (.A(clk_2),  .X(clk_3));
  ixw_clkdrv_x4 clk_stage_4 (.A(clk_3),  .X(clk_out));

  // shift chain on the second clock stage, both flip-flops in turn
  ixw_dff_dice shift_1 (.D(data_in),  .CLK(clk_2), .Q(chain[0]));
  ixw_dff_fb   shift_2 (.D(chain[0]), .CLK(clk_2), .Q(chain[1]));
  ixw_dff_dice shift_3 (.D(chain[1]), .CLK(clk_2), .Q(chain[2]));
  ixw_dff_fb   shift_4 (.D(chain[2]), .CLK(clk_2), .Q(chain[3]));
  ixw_dff_dice shift_5 (.D(chain[3]), .CLK(clk_2), .Q(chain[4]));
  ixw_dff_fb   shift_6 (.D(chain[4]), .CLK(clk_2), .Q(chain[5]));
  ixw_dff_dice shift_7 (.D(chain[5]), .CLK(clk_2), .Q(chain[6]));
  ixw_dff_fb   shift_8 (.D(chain[6]), .CLK(clk_2), .Q(data_out));

  // constant outputs
  ixw_tiehi tie_high (.HI(tie_hi));
  ixw_tielo tie_low  (.LO(tie_lo));
  ixw_clkdrv_x4 hi_buffer (.A(tie_hi), .X(hi_out));
  ixw_clkdrv_x4 lo_buffer (.A(tie_lo), .X(lo_out));
endmodule
