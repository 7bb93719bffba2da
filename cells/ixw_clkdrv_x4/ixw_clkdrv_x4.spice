* ixw_clkdrv_x4 -- non-inverting clock driver, four times unit drive
* ---------------------------------------------------------------------------
* Unit inverter: Wn 0.94 um, Wp 2.26 um (ratio 2.40). The hv PMOS gives
* about 0.25 mA/um against 0.53 mA/um for the NMOS, and 2.40 rather than
* 2.1 is needed because the PMOS also slows more with a slow input. The
* ratio makes the output rise and fall transitions equal at
* typ_3p30V_25C (benches/clkdrv_balance.sp), so that several drivers
* can share one mesh without a bias towards either edge.
* Wp is the full PMOS row of the template, so no stage is folded in
* height. The output stage is four unit fingers, the first stage one.
* ---------------------------------------------------------------------------
.subckt ixw_clkdrv_x4 A X VDD VSS
XMn1 mid A   VSS VSS sg13_hv_nmos w=0.94u l=0.45u ng=1
XMp1 mid A   VDD VDD sg13_hv_pmos w=2.26u l=0.40u ng=1
XMn2 X   mid VSS VSS sg13_hv_nmos w=3.76u l=0.45u ng=4
XMp2 X   mid VDD VDD sg13_hv_pmos w=9.04u l=0.40u ng=4
.ends ixw_clkdrv_x4
