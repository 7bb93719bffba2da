* ixw_fill_1 -- filler of 1 site, wells, implants and rails only
.subckt ixw_fill_1 VDD VSS
.ends ixw_fill_1
