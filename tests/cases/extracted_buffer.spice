* ixw_case_buffer, extracted by Magic
.subckt ixw_case_buffer A X VDD VSS
X0 VSS A X VSS sg13_hv_nmos w=0.94u l=0.45u pre_layout=0
X1 VDD A X VDD sg13_hv_pmos w=2.26u l=0.4u pre_layout=0
Cw0 A VSS 1e-16
.ends ixw_case_buffer
