* powerup -- output of both flip-flops after a supply ramp with B and Q apart
* ---------------------------------------------------------------------------
* The supply ramps from 0 V in 10 us with D low and CLK held low (slave
* holding) or following the supply (slave open). During the ramp the
* slave's B and Q are held at opposite rails through 100 ohm, so the
* C-element's inner node qn floats as the ramp leaves it. The hold is let
* go over 10 ns at 11 us, and the output is read 1 us later. B high and Q
* low, and the reverse, in each cell at each clock level.
* ---------------------------------------------------------------------------
.param release=11u
.param read=12u

vsup  sup 0 pwl(0 0 10u {vdd})
vlow  low 0 0

* ixw_dff_fb: B over Q and Q over B, CLK low then high
xf1   low low fq1 sup 0 ixw_dff_fb
xf2   low low fq2 sup 0 ixw_dff_fb
xf3   low sup fq3 sup 0 ixw_dff_fb
xf4   low sup fq4 sup 0 ixw_dff_fb

* ixw_dff_dice, the same four
xd1   low low dq1 sup 0 ixw_dff_dice
xd2   low low dq2 sup 0 ixw_dff_dice
xd3   low sup dq3 sup 0 ixw_dff_dice
xd4   low sup dq4 sup 0 ixw_dff_dice

* Holds of B and Q, a conductance that fades to zero at the release
.func held() {0.01 * max(0, min(1, (release + 10n - time) / 10n))}
bf1b  xf1.sb 0 i = held() * (v(xf1.sb) - v(sup))
bf1q  xf1.sq 0 i = held() * v(xf1.sq)
bf2b  xf2.sb 0 i = held() * v(xf2.sb)
bf2q  xf2.sq 0 i = held() * (v(xf2.sq) - v(sup))
bf3b  xf3.sb 0 i = held() * (v(xf3.sb) - v(sup))
bf3q  xf3.sq 0 i = held() * v(xf3.sq)
bf4b  xf4.sb 0 i = held() * v(xf4.sb)
bf4q  xf4.sq 0 i = held() * (v(xf4.sq) - v(sup))
bd1b  xd1.sb 0 i = held() * (v(xd1.sb) - v(sup))
bd1q  xd1.sq 0 i = held() * v(xd1.sq)
bd2b  xd2.sb 0 i = held() * v(xd2.sb)
bd2q  xd2.sq 0 i = held() * (v(xd2.sq) - v(sup))
bd3b  xd3.sb 0 i = held() * (v(xd3.sb) - v(sup))
bd3q  xd3.sq 0 i = held() * v(xd3.sq)
bd4b  xd4.sb 0 i = held() * v(xd4.sb)
bd4q  xd4.sq 0 i = held() * (v(xd4.sq) - v(sup))

* Gear integration: trapezoidal steps lost the time step mid-ramp at ff
.option method=gear reltol=1e-4
.tran 10n 12u 0 20n

* Inner node before the release, output and B - Q after it
.meas tran fqn1 find v(xf1.qn) at=release
.meas tran fqn2 find v(xf2.qn) at=release
.meas tran dqn1 find v(xd1.qn) at=release
.meas tran dqn2 find v(xd2.qn) at=release
.meas tran fo1 find v(fq1) at=read
.meas tran fo2 find v(fq2) at=read
.meas tran fo3 find v(fq3) at=read
.meas tran fo4 find v(fq4) at=read
.meas tran do1 find v(dq1) at=read
.meas tran do2 find v(dq2) at=read
.meas tran do3 find v(dq3) at=read
.meas tran do4 find v(dq4) at=read
.meas tran fs1 find par('abs(v(xf1.sb) - v(xf1.sq))') at=read
.meas tran fs2 find par('abs(v(xf2.sb) - v(xf2.sq))') at=read
.meas tran fs3 find par('abs(v(xf3.sb) - v(xf3.sq))') at=read
.meas tran fs4 find par('abs(v(xf4.sb) - v(xf4.sq))') at=read
.meas tran ds1 find par('abs(v(xd1.sb) - v(xd1.sq))') at=read
.meas tran ds2 find par('abs(v(xd2.sb) - v(xd2.sq))') at=read
.meas tran ds3 find par('abs(v(xd3.sb) - v(xd3.sq))') at=read
.meas tran ds4 find par('abs(v(xd4.sb) - v(xd4.sq))') at=read

* Distance of each output from its nearer rail, and the worst, in % of VDD
.meas tran fr1 param='min(fo1, vdd - fo1) / vdd * 100'
.meas tran fr2 param='min(fo2, vdd - fo2) / vdd * 100'
.meas tran fr3 param='min(fo3, vdd - fo3) / vdd * 100'
.meas tran fr4 param='min(fo4, vdd - fo4) / vdd * 100'
.meas tran dr1 param='min(do1, vdd - do1) / vdd * 100'
.meas tran dr2 param='min(do2, vdd - do2) / vdd * 100'
.meas tran dr3 param='min(do3, vdd - do3) / vdd * 100'
.meas tran dr4 param='min(do4, vdd - do4) / vdd * 100'
.meas tran fb_rail_pct   param='max(max(fr1, fr2), max(fr3, fr4))'
.meas tran dice_rail_pct param='max(max(dr1, dr2), max(dr3, dr4))'
.meas tran fb_split_pct   param='max(max(fs1, fs2), max(fs3, fs4)) / vdd * 100'
.meas tran dice_split_pct param='max(max(ds1, ds2), max(ds3, ds4)) / vdd * 100'
.meas tran fb_held_qn_pct   param='max(fqn1, fqn2) / vdd * 100'
.meas tran dice_held_qn_pct param='max(dqn1, dqn2) / vdd * 100'
.end
