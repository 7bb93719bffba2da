* ixw_dff_fb stand-in: qn has a PMOS diffusion and only gates of NMOS
.subckt ixw_dff_fb D CLK Q VDD VSS
X0 qcp sq qn VDD sg13_hv_pmos w=2.26u l=0.4u pre_layout=0
X1 VDD sb qcp VDD sg13_hv_pmos w=2.26u l=0.4u pre_layout=0
X2 Q qn VSS VSS sg13_hv_nmos w=0.94u l=0.45u pre_layout=0
X3 Q qn VDD VDD sg13_hv_pmos w=2.26u l=0.4u pre_layout=0
X4 sb sa VSS VSS sg13_hv_nmos w=0.3u l=0.45u pre_layout=0
X5 sq sc VDD VDD sg13_hv_pmos w=0.5u l=0.4u pre_layout=0
Cw0 qn sa 1e-16
.ends ixw_dff_fb
