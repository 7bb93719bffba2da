* clkdrv_transient -- one transient of the extracted ixw_clkdrv_x4, for timing
* ---------------------------------------------------------------------------
* Run by 'make transient' from build/transient with the kit's .spiceinit,
* on one thread.
* ---------------------------------------------------------------------------
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include ../extracted/ixw_clkdrv_x4.spice
.param vdd=3.3
.temp 25

vdd  vdd 0 {vdd}
vss  vss 0 0
vin  a   0 pulse(0 {vdd} 1n 200p 200p 4.8n 10n)
xdut a x vdd vss ixw_clkdrv_x4
cload x 0 100f

.tran 2p 40n

.meas tran delay_rise trig v(a) val={0.5*vdd} rise=1 targ v(x) val={0.5*vdd} rise=1
.meas tran delay_fall trig v(a) val={0.5*vdd} fall=1 targ v(x) val={0.5*vdd} fall=1
.end
