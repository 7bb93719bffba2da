* ixw_probe_dantenna -- antenna diode under a ThickGateOx opening
.subckt ixw_probe_dantenna A VSS
XD1 VSS A dantenna w=0.78u l=0.78u
.ends ixw_probe_dantenna
