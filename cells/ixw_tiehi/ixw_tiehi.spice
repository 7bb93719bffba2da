* ixw_tiehi -- constant 1 from a held PMOS
* ---------------------------------------------------------------------------
* Mhold is diode connected and keeps the shared gate near VSS, so no input
* pin is tied to a rail through a gate oxide alone. Mdrive then sources HI.
* Both devices are small because HI only charges gate capacitance.
* ---------------------------------------------------------------------------
.subckt ixw_tiehi HI VDD VSS
XMhold  held held VSS VSS sg13_hv_nmos w=0.50u l=0.45u ng=1
XMdrive HI   held VDD VDD sg13_hv_pmos w=1.00u l=0.40u ng=1
.ends ixw_tiehi
