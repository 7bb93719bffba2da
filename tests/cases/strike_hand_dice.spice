* ixw_dff_dice, extracted by Magic
* From signoff extract of the committed layout (commit 1f4af3f), for strike_hand, which runs without the sign-off
.subckt ixw_dff_dice D CLK Q VDD VSS
X0 mq clkn dn VSS sg13_hv_nmos ad=0.2061p pd=1.45u as=0.3807p ps=2.69u w=0.94u l=0.45u pre_layout=0
X1 VDD clkn clkp VDD sg13_hv_pmos ad=0.9718p pd=5.38u as=0.6328p ps=2.82u w=2.26u l=0.4u pre_layout=0
X2 sc sq VDD VDD sg13_hv_pmos ad=0.215p pd=1.86u as=0.14p ps=1.06u w=0.5u l=0.4u pre_layout=0
X3 wb mb VSS VSS sg13_hv_nmos ad=0.3807p pd=2.69u as=0.2397p ps=1.45u w=0.94u l=0.45u pre_layout=0
X4 clkn CLK VSS VSS sg13_hv_nmos ad=0.2397p pd=1.45u as=0.3807p ps=2.69u w=0.94u l=0.45u pre_layout=0
X5 VSS clkn clkp VSS sg13_hv_nmos ad=0.3807p pd=2.69u as=0.2397p ps=1.45u w=0.94u l=0.45u pre_layout=0
X6 sb clkp wb VSS sg13_hv_nmos ad=0.2061p pd=1.45u as=0.3807p ps=2.69u w=0.94u l=0.45u pre_layout=0
X7 Q qn VSS VSS sg13_hv_nmos ad=0.3807p pd=2.69u as=0.2397p ps=1.45u w=0.94u l=0.45u pre_layout=0
X8 sb clkn wb VDD sg13_hv_pmos ad=0.5184p pd=2.82u as=0.9718p ps=5.38u w=2.26u l=0.4u pre_layout=0
X9 VDD sa sb VDD sg13_hv_pmos ad=0.14p pd=1.06u as=0.5184p ps=2.82u w=0.5u l=0.4u pre_layout=0
X10 sc sb VSS VSS sg13_hv_nmos ad=0.1215p pd=1.41u as=76.5f ps=0.81u w=0.3u l=0.45u pre_layout=0
X11 wb mb VDD VDD sg13_hv_pmos ad=0.9718p pd=5.38u as=0.6328p ps=2.82u w=2.26u l=0.4u pre_layout=0
X12 clkp clkn VDD VDD sg13_hv_pmos ad=0.6328p pd=2.82u as=0.6328p ps=2.82u w=2.26u l=0.4u pre_layout=0
X13 clkn CLK VDD VDD sg13_hv_pmos ad=0.6328p pd=2.82u as=0.9718p ps=5.38u w=2.26u l=0.4u pre_layout=0
X14 VDD CLK clkn VDD sg13_hv_pmos ad=0.6328p pd=2.82u as=0.6328p ps=2.82u w=2.26u l=0.4u pre_layout=0
X15 VSS CLK clkn VSS sg13_hv_nmos ad=0.2397p pd=1.45u as=0.2397p ps=1.45u w=0.94u l=0.45u pre_layout=0
X16 sq clkp wq VSS sg13_hv_nmos ad=0.2061p pd=1.45u as=0.3807p ps=2.69u w=0.94u l=0.45u pre_layout=0
X17 VSS sb qcn VSS sg13_hv_nmos ad=0.2397p pd=1.45u as=0.2397p ps=1.45u w=0.94u l=0.45u pre_layout=0
X18 VDD sb qcp VDD sg13_hv_pmos ad=0.6328p pd=2.82u as=0.6328p ps=2.82u w=2.26u l=0.4u pre_layout=0
X19 Q qn VDD VDD sg13_hv_pmos ad=0.9718p pd=5.38u as=0.6328p ps=2.82u w=2.26u l=0.4u pre_layout=0
X20 dn D VSS VSS sg13_hv_nmos ad=0.2397p pd=1.45u as=0.3807p ps=2.69u w=0.94u l=0.45u pre_layout=0
X21 VSS sc sb VSS sg13_hv_nmos ad=76.5f pd=0.81u as=0.2061p ps=1.45u w=0.3u l=0.45u pre_layout=0
X22 VDD mq wq VDD sg13_hv_pmos ad=0.6328p pd=2.82u as=0.9718p ps=5.38u w=2.26u l=0.4u pre_layout=0
X23 ma mb VDD VDD sg13_hv_pmos ad=0.215p pd=1.86u as=0.14p ps=1.06u w=0.5u l=0.4u pre_layout=0
X24 VSS mq wq VSS sg13_hv_nmos ad=0.2397p pd=1.45u as=0.3807p ps=2.69u w=0.94u l=0.45u pre_layout=0
X25 clkp clkn VSS VSS sg13_hv_nmos ad=0.2397p pd=1.45u as=0.2397p ps=1.45u w=0.94u l=0.45u pre_layout=0
X26 sq clkn wq VDD sg13_hv_pmos ad=0.5184p pd=2.82u as=0.9718p ps=5.38u w=2.26u l=0.4u pre_layout=0
X27 VDD sc sq VDD sg13_hv_pmos ad=0.14p pd=1.06u as=0.5184p ps=2.82u w=0.5u l=0.4u pre_layout=0
X28 qcp sq qn VDD sg13_hv_pmos ad=0.6328p pd=2.82u as=0.9718p ps=5.38u w=2.26u l=0.4u pre_layout=0
X29 dn D VDD VDD sg13_hv_pmos ad=0.6328p pd=2.82u as=0.9718p ps=5.38u w=2.26u l=0.4u pre_layout=0
X30 sa sb VDD VDD sg13_hv_pmos ad=0.215p pd=1.86u as=0.14p ps=1.06u w=0.5u l=0.4u pre_layout=0
X31 mb clkp dn VDD sg13_hv_pmos ad=0.5184p pd=2.82u as=0.6328p ps=2.82u w=2.26u l=0.4u pre_layout=0
X32 VDD ma mb VDD sg13_hv_pmos ad=0.14p pd=1.06u as=0.5184p ps=2.82u w=0.5u l=0.4u pre_layout=0
X33 mb clkn dn VSS sg13_hv_nmos ad=0.2061p pd=1.45u as=0.2397p ps=1.45u w=0.94u l=0.45u pre_layout=0
X34 mc mq VDD VDD sg13_hv_pmos ad=0.215p pd=1.86u as=0.14p ps=1.06u w=0.5u l=0.4u pre_layout=0
X35 mq clkp dn VDD sg13_hv_pmos ad=0.5184p pd=2.82u as=0.9718p ps=5.38u w=2.26u l=0.4u pre_layout=0
X36 VDD mc mq VDD sg13_hv_pmos ad=0.14p pd=1.06u as=0.5184p ps=2.82u w=0.5u l=0.4u pre_layout=0
X37 ma mq VSS VSS sg13_hv_nmos ad=0.1215p pd=1.41u as=76.5f ps=0.81u w=0.3u l=0.45u pre_layout=0
X38 qcn sq qn VSS sg13_hv_nmos ad=0.2397p pd=1.45u as=0.3807p ps=2.69u w=0.94u l=0.45u pre_layout=0
X39 VSS ma mq VSS sg13_hv_nmos ad=76.5f pd=0.81u as=0.2061p ps=1.45u w=0.3u l=0.45u pre_layout=0
X40 VSS sa sq VSS sg13_hv_nmos ad=76.5f pd=0.81u as=0.2061p ps=1.45u w=0.3u l=0.45u pre_layout=0
X41 sa sq VSS VSS sg13_hv_nmos ad=0.1215p pd=1.41u as=76.5f ps=0.81u w=0.3u l=0.45u pre_layout=0
X42 VSS mc mb VSS sg13_hv_nmos ad=76.5f pd=0.81u as=0.2061p ps=1.45u w=0.3u l=0.45u pre_layout=0
X43 mc mb VSS VSS sg13_hv_nmos ad=0.1215p pd=1.41u as=76.5f ps=0.81u w=0.3u l=0.45u pre_layout=0
Cw0 CLK VDD 1.1623e-16
Cw1 CLK VDD 3.3863e-16
Cw2 CLK VSS 2.9328e-16
Cw3 CLK VSS 3.9612e-16
Cw4 CLK clkn 8.8504e-16
Cw5 CLK clkp 3.3223e-16
Cw6 CLK mb 1.788e-17
Cw7 CLK wb 3.241e-16
Cw8 CLK wq 2.138e-17
Cw9 D VDD 5.603e-17
Cw10 D VDD 1.5427e-16
Cw11 D VSS 1.8507e-16
Cw12 D VSS 1.9732e-16
Cw13 D clkn 1.43e-17
Cw14 D clkp 1.972e-17
Cw15 D dn 2.5403e-16
Cw16 D mb 1.76e-18
Cw17 Q VDD 2.998e-17
Cw18 Q VDD 1.2571e-16
Cw19 Q VSS 8.836e-17
Cw20 Q VSS 1.6084e-16
Cw21 Q qcp 5.07e-18
Cw22 Q qn 1.2788e-16
Cw23 Q sb 1.454e-17
Cw24 Q sq 1.1e-18
Cw25 VDD VSS 1.1284e-16
Cw26 VDD VSS 1.5617e-16
Cw27 VDD VSS 1.50085e-15
Cw28 VDD clkn 4.0257e-16
Cw29 VDD clkn 7.0324e-16
Cw30 VDD clkp 2.8692e-16
Cw31 VDD clkp 3.8796e-16
Cw32 VDD dn 1.0358e-16
Cw33 VDD dn 2.0173e-16
Cw34 VDD ma 2.1144e-16
Cw35 VDD ma 2.291e-16
Cw36 VDD mb 1.9312e-16
Cw37 VDD mb 3.6235e-16
Cw38 VDD mc 1.9599e-16
Cw39 VDD mc 1.9816e-16
Cw40 VDD mq 3.3595e-16
Cw41 VDD mq 3.4452e-16
Cw42 VDD qcn 1.13e-18
Cw43 VDD qcp 9.69e-18
Cw44 VDD qcp 1.2905e-16
Cw45 VDD qn 8.524e-17
Cw46 VDD qn 2.0451e-16
Cw47 VDD sa 2.1792e-16
Cw48 VDD sa 2.2882e-16
Cw49 VDD sb 1.7289e-16
Cw50 VDD sb 3.4268e-16
Cw51 VDD sc 1.9586e-16
Cw52 VDD sc 1.9891e-16
Cw53 VDD sq 3.0864e-16
Cw54 VDD sq 3.3549e-16
Cw55 VDD wb 1.142e-16
Cw56 VDD wb 4.0419e-16
Cw57 VDD wq 1.6954e-16
Cw58 VDD wq 3.6479e-16
Cw59 VSS clkn 5.5359e-16
Cw60 VSS clkn 8.9364e-16
Cw61 VSS clkp 3.4966e-16
Cw62 VSS clkp 5.4989e-16
Cw63 VSS dn 9.51e-17
Cw64 VSS dn 1.6399e-16
Cw65 VSS ma 2.3437e-16
Cw66 VSS ma 2.7924e-16
Cw67 VSS mb 2.4245e-16
Cw68 VSS mb 2.9892e-16
Cw69 VSS mc 8.761e-17
Cw70 VSS mc 1.643e-16
Cw71 VSS mq 2.8364e-16
Cw72 VSS mq 3.6119e-16
Cw73 VSS qcn 3.22e-18
Cw74 VSS qcn 8.952e-17
Cw75 VSS qcp 1.53e-18
Cw76 VSS qcp 2.15e-18
Cw77 VSS qn 1.1144e-16
Cw78 VSS qn 2.7053e-16
Cw79 VSS sa 2.3576e-16
Cw80 VSS sa 2.7867e-16
Cw81 VSS sb 2.4481e-16
Cw82 VSS sb 3.4553e-16
Cw83 VSS sc 8.761e-17
Cw84 VSS sc 1.6222e-16
Cw85 VSS sq 1.994e-16
Cw86 VSS sq 3.696e-16
Cw87 VSS wb 5.287e-17
Cw88 VSS wb 2.1324e-16
Cw89 VSS wq 1.1315e-16
Cw90 VSS wq 3.3482e-16
Cw91 clkn clkp 2.54188e-15
Cw92 clkn dn 4.3158e-16
Cw93 clkn ma 4.995e-17
Cw94 clkn mb 6.1921e-16
Cw95 clkn mc 6.374e-17
Cw96 clkn mq 7.3861e-16
Cw97 clkn sa 7.2028e-16
Cw98 clkn sb 9.7444e-16
Cw99 clkn sc 3.722e-17
Cw100 clkn sq 1.8086e-16
Cw101 clkn wb 6.5002e-16
Cw102 clkn wq 2.6924e-16
Cw103 clkp dn 2.4198e-16
Cw104 clkp ma 4.74e-17
Cw105 clkp mb 2.00175e-15
Cw106 clkp mc 3.3027e-16
Cw107 clkp mq 1.4472e-16
Cw108 clkp sa 2.186e-17
Cw109 clkp sb 6.5853e-16
Cw110 clkp sc 5.668e-17
Cw111 clkp sq 2.098e-16
Cw112 clkp wb 4.6338e-16
Cw113 clkp wq 2.7024e-16
Cw114 dn ma 5.676e-17
Cw115 dn mb 1.8728e-16
Cw116 dn mc 2.1828e-16
Cw117 dn mq 5.241e-16
Cw118 dn wq 2.41e-18
Cw119 ma mb 1.55358e-15
Cw120 ma mc 7.8032e-16
Cw121 ma mq 8.9584e-16
Cw122 ma wb 3.62e-18
Cw123 ma wq 1.8884e-16
Cw124 mb mc 5.1113e-16
Cw125 mb mq 2.8296e-16
Cw126 mb wb 2.5276e-16
Cw127 mb wq 1.0878e-16
Cw128 mc mq 1.06889e-15
Cw129 mq wb 2.41e-18
Cw130 mq wq 2.2327e-16
Cw131 qcn qcp 7.37e-18
Cw132 qcn qn 3.065e-17
Cw133 qcn sb 1.545e-17
Cw134 qcn sq 8.13e-17
Cw135 qcp qn 1.1878e-16
Cw136 qcp sb 5.143e-17
Cw137 qcp sq 3.722e-17
Cw138 qn sa 1.8982e-16
Cw139 qn sb 4.0303e-16
Cw140 qn sc 2.36e-18
Cw141 qn sq 3.3033e-16
Cw142 sa sb 4.7627e-16
Cw143 sa sc 7.9394e-16
Cw144 sa sq 9.0464e-16
Cw145 sa wb 7.65e-18
Cw146 sa wq 5.574e-17
Cw147 sb sc 7.8417e-16
Cw148 sb sq 4.4555e-16
Cw149 sb wb 1.1669e-16
Cw150 sb wq 4.741e-17
Cw151 sc sq 1.06976e-15
Cw152 sc wq 2.1736e-16
Cw153 sq wq 5.0834e-16
Cw154 wb wq 2.9256e-16
.ends ixw_dff_dice
