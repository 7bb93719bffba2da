* ixw_tielo -- constant 0 from a held NMOS
* ---------------------------------------------------------------------------
* Mhold is diode connected and keeps the shared gate near VDD, so that
* Mdrive sinks LO.
* ---------------------------------------------------------------------------
.subckt ixw_tielo LO VDD VSS
XMdrive LO   held VSS VSS sg13_hv_nmos w=1.00u l=0.45u ng=1
XMhold  held held VDD VDD sg13_hv_pmos w=0.50u l=0.40u ng=1
.ends ixw_tielo
