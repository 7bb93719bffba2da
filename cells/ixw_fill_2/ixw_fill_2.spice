* ixw_fill_2 -- filler of 2 sites, wells, implants and rails only
.subckt ixw_fill_2 VDD VSS
.ends ixw_fill_2
