* cstage_hold -- inner node of the output C-element after a gate-node pair strike
* ---------------------------------------------------------------------------
* ixw_dff_fb stores a bit, CLK then stays low for 400 us, twice the longest
* clock phase of the datasheet, and D goes to the other level. At 15 ns one
* of the four gate-node pairs of the slave is struck, each in the state
* where the gated device holds its node: [BL, A] and [QL, C] storing 0,
* [QR, A] and [BR, C] storing 1. The pair leaves A or C floating at the
* wrong level, which contests one of B and Q, so B and Q stay apart and the
* C-element's inner node qn holds by leakage. Each strike is a double
* exponential of 20 ps and 200 ps on both nodes, with the polarity of an
* off drain of each, at 20 fC and at 200 fC. ixw_dff_dice has no floating
* node, so no strike leaves its B and Q apart, and it is not run here.
* qn is read from 1 us after the strike to the end.
* ---------------------------------------------------------------------------
.param stop=400.02u
.param read=400u
.param small='20f / 180p'
.param large='200f / 180p'

vsup  sup  0 pwl(0 0 0.5n {vdd})
vclk  clk  0 pwl(0 0 5n 0 5.05n {vdd} 8n {vdd} 8.05n 0)
vd0   d0   0 pwl(0 0 12n 0 12.05n {vdd})
vd1   d1   0 pwl(0 0 0.5n {vdd} 12n {vdd} 12.05n 0)

* 20 fC
x1    d0 clk q1 sup 0 ixw_dff_fb
i1bl   0 x1.sbl exp(0 {small} 15n 20p 15n 200p)
i1a    x1.sa 0 exp(0 {small} 15n 20p 15n 200p)
x2    d1 clk q2 sup 0 ixw_dff_fb
i2qr   x2.sqr 0 exp(0 {small} 15n 20p 15n 200p)
i2a    0 x2.sa exp(0 {small} 15n 20p 15n 200p)
x3    d0 clk q3 sup 0 ixw_dff_fb
i3ql   0 x3.sql exp(0 {small} 15n 20p 15n 200p)
i3c    x3.sc 0 exp(0 {small} 15n 20p 15n 200p)
x4    d1 clk q4 sup 0 ixw_dff_fb
i4br   x4.sbr 0 exp(0 {small} 15n 20p 15n 200p)
i4c    0 x4.sc exp(0 {small} 15n 20p 15n 200p)

* 200 fC
x5    d0 clk q5 sup 0 ixw_dff_fb
i5bl   0 x5.sbl exp(0 {large} 15n 20p 15n 200p)
i5a    x5.sa 0 exp(0 {large} 15n 20p 15n 200p)
x6    d1 clk q6 sup 0 ixw_dff_fb
i6qr   x6.sqr 0 exp(0 {large} 15n 20p 15n 200p)
i6a    0 x6.sa exp(0 {large} 15n 20p 15n 200p)
x7    d0 clk q7 sup 0 ixw_dff_fb
i7ql   0 x7.sql exp(0 {large} 15n 20p 15n 200p)
i7c    x7.sc 0 exp(0 {large} 15n 20p 15n 200p)
x8    d1 clk q8 sup 0 ixw_dff_fb
i8br   x8.sbr 0 exp(0 {large} 15n 20p 15n 200p)
i8c    0 x8.sc exp(0 {large} 15n 20p 15n 200p)

.option method=gear reltol=1e-4
.tran 10p {stop} 0 0.5u

* Farthest excursion of qn from its rail, and the output at the end
.meas tran n1 min v(x1.qn) from=1.015u to=read
.meas tran n2 max v(x2.qn) from=1.015u to=read
.meas tran n3 min v(x3.qn) from=1.015u to=read
.meas tran n4 max v(x4.qn) from=1.015u to=read
.meas tran n5 min v(x5.qn) from=1.015u to=read
.meas tran n6 max v(x6.qn) from=1.015u to=read
.meas tran n7 min v(x7.qn) from=1.015u to=read
.meas tran n8 max v(x8.qn) from=1.015u to=read
.meas tran o1 find v(q1) at=read
.meas tran o2 find v(q2) at=read
.meas tran o3 find v(q3) at=read
.meas tran o4 find v(q4) at=read
.meas tran o5 find v(q5) at=read
.meas tran o6 find v(q6) at=read
.meas tran o7 find v(q7) at=read
.meas tran o8 find v(q8) at=read
.meas tran s1 find par('abs(v(x1.sb) - v(x1.sq))') at=read
.meas tran s2 find par('abs(v(x2.sb) - v(x2.sq))') at=read
.meas tran s3 find par('abs(v(x3.sb) - v(x3.sq))') at=read
.meas tran s4 find par('abs(v(x4.sb) - v(x4.sq))') at=read
.meas tran s5 find par('abs(v(x5.sb) - v(x5.sq))') at=read
.meas tran s6 find par('abs(v(x6.sb) - v(x6.sq))') at=read
.meas tran s7 find par('abs(v(x7.sb) - v(x7.sq))') at=read
.meas tran s8 find par('abs(v(x8.sb) - v(x8.sq))') at=read

* Worst of each charge: qn in % of VDD and in mV, the output in % of VDD,
* and the least B - Q at the end
.meas tran qn_20fc_pct  param='max(max(vdd - n1, n2), max(vdd - n3, n4)) / vdd * 100'
.meas tran qn_20fc_mv   param='max(max(vdd - n1, n2), max(vdd - n3, n4)) * 1000'
.meas tran out_20fc_pct param='max(max(o1, vdd - o2), max(o3, vdd - o4)) / vdd * 100'
.meas tran apart_20fc_pct param='min(min(s1, s2), min(s3, s4)) / vdd * 100'
.meas tran qn_200fc_pct  param='max(max(vdd - n5, n6), max(vdd - n7, n8)) / vdd * 100'
.meas tran qn_200fc_mv   param='max(max(vdd - n5, n6), max(vdd - n7, n8)) * 1000'
.meas tran out_200fc_pct param='max(max(o5, vdd - o6), max(o7, vdd - o8)) / vdd * 100'
.meas tran apart_200fc_pct param='min(min(s5, s6), min(s7, s8)) / vdd * 100'
.end
