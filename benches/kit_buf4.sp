* kit_buf4 -- ixw_clkdrv_x4 against sg13g2_buf_4 at fanout 16
* ---------------------------------------------------------------------------

* Each cell is driven by a copy of itself and loads its output with the
* input pins of 16 copies of itself, so both see the same relative slew
* and load. The driver and the loads have a supply of their own, so that
* the cell's supply source carries only the cell and the load it charges.

* ---------------------------------------------------------------------------
* ixw_clkdrv_x4 at the corner supply
* ---------------------------------------------------------------------------
vclk_dut  clk_vdd_dut 0 {vdd}
vclk_rest clk_vdd     0 {vdd}
vclk_in   clk_in      0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)

xclk_drv  clk_in clk_drv clk_vdd 0 ixw_clkdrv_x4
vclk_a    clk_drv clk_a 0
xclk_dut  clk_a clk_x clk_vdd_dut 0 ixw_clkdrv_x4
vclk_x    clk_x clk_load 0

xclk_load1  clk_load clk_spare clk_vdd 0 ixw_clkdrv_x4
xclk_load2  clk_load clk_spare clk_vdd 0 ixw_clkdrv_x4
xclk_load3  clk_load clk_spare clk_vdd 0 ixw_clkdrv_x4
xclk_load4  clk_load clk_spare clk_vdd 0 ixw_clkdrv_x4
xclk_load5  clk_load clk_spare clk_vdd 0 ixw_clkdrv_x4
xclk_load6  clk_load clk_spare clk_vdd 0 ixw_clkdrv_x4
xclk_load7  clk_load clk_spare clk_vdd 0 ixw_clkdrv_x4
xclk_load8  clk_load clk_spare clk_vdd 0 ixw_clkdrv_x4
xclk_load9  clk_load clk_spare clk_vdd 0 ixw_clkdrv_x4
xclk_load10 clk_load clk_spare clk_vdd 0 ixw_clkdrv_x4
xclk_load11 clk_load clk_spare clk_vdd 0 ixw_clkdrv_x4
xclk_load12 clk_load clk_spare clk_vdd 0 ixw_clkdrv_x4
xclk_load13 clk_load clk_spare clk_vdd 0 ixw_clkdrv_x4
xclk_load14 clk_load clk_spare clk_vdd 0 ixw_clkdrv_x4
xclk_load15 clk_load clk_spare clk_vdd 0 ixw_clkdrv_x4
xclk_load16 clk_load clk_spare clk_vdd 0 ixw_clkdrv_x4

* ---------------------------------------------------------------------------
* sg13g2_buf_4 at the kit's typical supply
* ---------------------------------------------------------------------------
* The kit cell stays at a fixed 1.2 V at every corner, because 3.3 V would
* overstress its thin gate oxide. Its ports are ordered X A VDD VSS.
.param vdd_kit=1.2
vbuf_dut  buf_vdd_dut 0 {vdd_kit}
vbuf_rest buf_vdd     0 {vdd_kit}
vbuf_in   buf_in      0 pulse(0 {vdd_kit} 1n 100p 100p 4.9n 10n)

xbuf_drv  buf_drv buf_in buf_vdd 0 sg13g2_buf_4
vbuf_a    buf_drv buf_a 0
xbuf_dut  buf_x buf_a buf_vdd_dut 0 sg13g2_buf_4
vbuf_x    buf_x buf_load 0

xbuf_load1  buf_spare buf_load buf_vdd 0 sg13g2_buf_4
xbuf_load2  buf_spare buf_load buf_vdd 0 sg13g2_buf_4
xbuf_load3  buf_spare buf_load buf_vdd 0 sg13g2_buf_4
xbuf_load4  buf_spare buf_load buf_vdd 0 sg13g2_buf_4
xbuf_load5  buf_spare buf_load buf_vdd 0 sg13g2_buf_4
xbuf_load6  buf_spare buf_load buf_vdd 0 sg13g2_buf_4
xbuf_load7  buf_spare buf_load buf_vdd 0 sg13g2_buf_4
xbuf_load8  buf_spare buf_load buf_vdd 0 sg13g2_buf_4
xbuf_load9  buf_spare buf_load buf_vdd 0 sg13g2_buf_4
xbuf_load10 buf_spare buf_load buf_vdd 0 sg13g2_buf_4
xbuf_load11 buf_spare buf_load buf_vdd 0 sg13g2_buf_4
xbuf_load12 buf_spare buf_load buf_vdd 0 sg13g2_buf_4
xbuf_load13 buf_spare buf_load buf_vdd 0 sg13g2_buf_4
xbuf_load14 buf_spare buf_load buf_vdd 0 sg13g2_buf_4
xbuf_load15 buf_spare buf_load buf_vdd 0 sg13g2_buf_4
xbuf_load16 buf_spare buf_load buf_vdd 0 sg13g2_buf_4

.tran 2p 11n

* ---------------------------------------------------------------------------
* ixw_clkdrv_x4 figures
* ---------------------------------------------------------------------------
.meas tran clk_dr       trig v(clk_a) val={0.5*vdd} rise=1 targ v(clk_x) val={0.5*vdd} rise=1
.meas tran clk_df       trig v(clk_a) val={0.5*vdd} fall=1 targ v(clk_x) val={0.5*vdd} fall=1
.meas tran clk_tr       trig v(clk_x) val={0.2*vdd} rise=1 targ v(clk_x) val={0.8*vdd} rise=1
.meas tran clk_tf       trig v(clk_x) val={0.8*vdd} fall=1 targ v(clk_x) val={0.2*vdd} fall=1

* Pin capacitances are charge over swing, averaged over both edges.
.meas tran clk_qa_rise  integ i(vclk_a) from=0.5n to=5.5n
.meas tran clk_qa_fall  integ i(vclk_a) from=5.5n to=10.5n
.meas tran clk_qx_rise  integ i(vclk_x) from=0.5n to=5.5n
.meas tran clk_qx_fall  integ i(vclk_x) from=5.5n to=10.5n

* Energy per transition is the energy drawn from the cell's own supply
* over one period, which holds one rise and one fall of its output,
* divided by two. It includes the energy that charges the load.
.meas tran clk_q_supply integ i(vclk_dut) from=0.5n to=10.5n

.meas tran clkdrv_delay_rise_ps param='clk_dr*1e12'
.meas tran clkdrv_delay_fall_ps param='clk_df*1e12'
.meas tran clkdrv_trans_rise_ps param='clk_tr*1e12'
.meas tran clkdrv_trans_fall_ps param='clk_tf*1e12'
.meas tran clkdrv_cin_ff        param='(clk_qa_rise-clk_qa_fall)/(2*vdd)*1e15'
.meas tran clkdrv_cload_ff      param='(clk_qx_rise-clk_qx_fall)/(2*vdd)*1e15'
.meas tran clkdrv_energy_fj     param='-clk_q_supply*vdd/2*1e15'

* ---------------------------------------------------------------------------
* sg13g2_buf_4 figures
* ---------------------------------------------------------------------------
.meas tran buf_dr       trig v(buf_a) val={0.5*vdd_kit} rise=1 targ v(buf_x) val={0.5*vdd_kit} rise=1
.meas tran buf_df       trig v(buf_a) val={0.5*vdd_kit} fall=1 targ v(buf_x) val={0.5*vdd_kit} fall=1
.meas tran buf_tr       trig v(buf_x) val={0.2*vdd_kit} rise=1 targ v(buf_x) val={0.8*vdd_kit} rise=1
.meas tran buf_tf       trig v(buf_x) val={0.8*vdd_kit} fall=1 targ v(buf_x) val={0.2*vdd_kit} fall=1

.meas tran buf_qa_rise  integ i(vbuf_a) from=0.5n to=5.5n
.meas tran buf_qa_fall  integ i(vbuf_a) from=5.5n to=10.5n
.meas tran buf_qx_rise  integ i(vbuf_x) from=0.5n to=5.5n
.meas tran buf_qx_fall  integ i(vbuf_x) from=5.5n to=10.5n
.meas tran buf_q_supply integ i(vbuf_dut) from=0.5n to=10.5n

.meas tran buf4_delay_rise_ps param='buf_dr*1e12'
.meas tran buf4_delay_fall_ps param='buf_df*1e12'
.meas tran buf4_trans_rise_ps param='buf_tr*1e12'
.meas tran buf4_trans_fall_ps param='buf_tf*1e12'
.meas tran buf4_cin_ff        param='(buf_qa_rise-buf_qa_fall)/(2*vdd_kit)*1e15'
.meas tran buf4_cload_ff      param='(buf_qx_rise-buf_qx_fall)/(2*vdd_kit)*1e15'
.meas tran buf4_energy_fj     param='-buf_q_supply*vdd_kit/2*1e15'
.end
