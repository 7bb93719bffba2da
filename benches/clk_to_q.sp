* clk_to_q -- clock-to-Q of both flip-flops beside sg13g2_dfrbp_1
* ---------------------------------------------------------------------------
* All flip-flops see a clock edge of 100 ps from 20 % to 80 % of their own
* supply and drive the D pins of four copies of themselves. ixw_dff_dice
* runs at the corner supply. The kit cell stays at 1.2 V, its typical
* supply, at every corner, because its thin oxide would not stand 3.3 V;
* RESET_B is held high. D is set long before each edge. Delays run from
* 50 % of CLK to 50 % of Q. Both ixw flip-flops share one supply source,
* which ramps up in 1 ns. At full supply from the start, ngspice found no
* operating point at the fast corner once the flip-flops had their output
* C-element (run P10).
* Steps are held to 10 ps, which gave the delays of 2 ps steps within 0.4 ps
* (run P5).
* ---------------------------------------------------------------------------
.param vdd_kit=1.2
.param ramp=166.7p

* ixw_dff_dice at the corner supply, ramped from 0 V
vixw_vdd  ixw_vdd 0 pwl(0 0 1n {vdd})
vixw_clk  ixw_clk 0 pulse(0 {vdd} 5n {ramp} {ramp} 10n 20n)
vixw_d    ixw_d   0 pwl(0 0 14n 0 14.1n {vdd} 34n {vdd} 34.1n 0)
xixw_dut  ixw_d ixw_clk ixw_q ixw_vdd 0 ixw_dff_dice
xixw_l1   ixw_q 0 ixw_l1 ixw_vdd 0 ixw_dff_dice
xixw_l2   ixw_q 0 ixw_l2 ixw_vdd 0 ixw_dff_dice
xixw_l3   ixw_q 0 ixw_l3 ixw_vdd 0 ixw_dff_dice
xixw_l4   ixw_q 0 ixw_l4 ixw_vdd 0 ixw_dff_dice

* ixw_dff_fb at the corner supply
vfb_clk   fb_clk 0 pulse(0 {vdd} 5n {ramp} {ramp} 10n 20n)
vfb_d     fb_d   0 pwl(0 0 14n 0 14.1n {vdd} 34n {vdd} 34.1n 0)
xfb_dut   fb_d fb_clk fb_q ixw_vdd 0 ixw_dff_fb
xfb_l1    fb_q 0 fb_l1 ixw_vdd 0 ixw_dff_fb
xfb_l2    fb_q 0 fb_l2 ixw_vdd 0 ixw_dff_fb
xfb_l3    fb_q 0 fb_l3 ixw_vdd 0 ixw_dff_fb
xfb_l4    fb_q 0 fb_l4 ixw_vdd 0 ixw_dff_fb

* sg13g2_dfrbp_1 at the kit's supply; ports Q Q_N CLK D RESET_B VDD VSS
vkit_vdd  kit_vdd 0 {vdd_kit}
vkit_clk  kit_clk 0 pulse(0 {vdd_kit} 5n {ramp} {ramp} 10n 20n)
vkit_d    kit_d   0 pwl(0 0 14n 0 14.1n {vdd_kit} 34n {vdd_kit} 34.1n 0)
xkit_dut  kit_q kit_qn kit_clk kit_d kit_vdd kit_vdd 0 sg13g2_dfrbp_1
xkit_l1   kit_l1 kit_m1 0 kit_q kit_vdd kit_vdd 0 sg13g2_dfrbp_1
xkit_l2   kit_l2 kit_m2 0 kit_q kit_vdd kit_vdd 0 sg13g2_dfrbp_1
xkit_l3   kit_l3 kit_m3 0 kit_q kit_vdd kit_vdd 0 sg13g2_dfrbp_1
xkit_l4   kit_l4 kit_m4 0 kit_q kit_vdd kit_vdd 0 sg13g2_dfrbp_1

.tran 2p 60n 0 10p

* Q rises at the second rising edge (25 ns) and falls at the third (45 ns).
* An edge measured before its clock edge, such as Q's rise with the supply,
* gives a negative delay; the slower-edge figures then turn negative too,
* which no bound passes.
.meas tran ixw_rise trig v(ixw_clk) val={0.5*vdd} rise=2 targ v(ixw_q) val={0.5*vdd} rise=last
.meas tran ixw_fall trig v(ixw_clk) val={0.5*vdd} rise=3 targ v(ixw_q) val={0.5*vdd} fall=last
.meas tran fb_rise trig v(fb_clk) val={0.5*vdd} rise=2 targ v(fb_q) val={0.5*vdd} rise=last
.meas tran fb_fall trig v(fb_clk) val={0.5*vdd} rise=3 targ v(fb_q) val={0.5*vdd} fall=last
.meas tran kit_rise trig v(kit_clk) val={0.5*vdd_kit} rise=2 targ v(kit_q) val={0.5*vdd_kit} rise=last
.meas tran kit_fall trig v(kit_clk) val={0.5*vdd_kit} rise=3 targ v(kit_q) val={0.5*vdd_kit} fall=last
.meas tran ixw_clk_to_q_rise_ps param='ixw_rise*1e12'
.meas tran ixw_clk_to_q_fall_ps param='ixw_fall*1e12'
.meas tran ixw_clk_to_q_ps      param='min(ixw_rise, ixw_fall) < 0 ? min(ixw_rise, ixw_fall)*1e12 : max(ixw_rise, ixw_fall)*1e12'
.meas tran fb_clk_to_q_rise_ps  param='fb_rise*1e12'
.meas tran fb_clk_to_q_fall_ps  param='fb_fall*1e12'
.meas tran fb_clk_to_q_ps       param='min(fb_rise, fb_fall) < 0 ? min(fb_rise, fb_fall)*1e12 : max(fb_rise, fb_fall)*1e12'
.meas tran fb_over_dice         param='min(min(fb_rise, fb_fall), min(ixw_rise, ixw_fall)) < 0 ? -1 : max(fb_rise, fb_fall)/max(ixw_rise, ixw_fall)'
.meas tran kit_clk_to_q_rise_ps param='kit_rise*1e12'
.meas tran kit_clk_to_q_fall_ps param='kit_fall*1e12'
.end
