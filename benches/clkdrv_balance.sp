* clkdrv_balance -- output transitions of ixw_clkdrv_x4 into a fixed load
* ---------------------------------------------------------------------------
* 100 fF is about a short mesh segment with a few clock pins. Transitions
* are timed from 20 % to 80 % of the supply.
* ---------------------------------------------------------------------------
vdd  vdd 0 {vdd}
vss  vss 0 0
vin  a   0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
xdut a x vdd vss ixw_clkdrv_x4
cload x 0 100f

.tran 2p 12n

.meas tran trise trig v(x) val={0.2*vdd} rise=1 targ v(x) val={0.8*vdd} rise=1
.meas tran tfall trig v(x) val={0.8*vdd} fall=1 targ v(x) val={0.2*vdd} fall=1
.meas tran rise_ps param='trise*1e12'
.meas tran fall_ps param='tfall*1e12'
.meas tran skew_pct param='200*abs(trise-tfall)/(trise+tfall)'
.end
