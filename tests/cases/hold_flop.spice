* ixw_dff_fb, extracted by Magic
.subckt ixw_dff_fb D CLK Q VDD VSS
X0 sa sbl VDD VDD sg13_hv_pmos w=0.5u l=0.4u pre_layout=0
X1 sb clkn sbl VDD sg13_hv_pmos w=0.5u l=0.4u pre_layout=0
Cw0 sa sbl 1.5e-16
.ends
