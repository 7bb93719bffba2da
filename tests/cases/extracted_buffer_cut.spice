* ixw_case_buffer, extracted by Magic
.subckt ixw_case_buffer A X VDD VSS
X0 VSS A X VSS sg13_hv_nmos w=0.94u l=0.45u pre_layout=0
