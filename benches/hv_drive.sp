* hv_drive -- saturation current of the hv devices per micron of width
* ---------------------------------------------------------------------------
* Gate and drain at the supply, source and bulk at their rail, 1 um wide,
* at the template's gate lengths. Run by the hand-calculation test.
* ---------------------------------------------------------------------------
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib" mos_tt
.temp 25

vn  dn 0 3.3
xn  dn dn 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
vp  dp 0 0
vps sp 0 3.3
xp  dp 0 sp sp sg13_hv_pmos w=1u l=0.40u ng=1

.control
op
let nmos_ma_per_um = -i(vn) * 1e3
let pmos_ma_per_um = i(vp) * 1e3
echo "nmos_ma_per_um = $&nmos_ma_per_um"
echo "pmos_ma_per_um = $&pmos_ma_per_um"
.endc
.end
