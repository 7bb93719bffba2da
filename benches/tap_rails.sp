* tap_rails -- current between the rails through ixw_tap
* ---------------------------------------------------------------------------
* The tap ties NWell to VDD and the substrate to VSS and holds no device,
* so a healthy tap draws no current between its rails at any corner.
* ---------------------------------------------------------------------------
vdd vdd 0 {vdd}
vss vss 0 0
xtap vdd vss ixw_tap

.control
op
let tap_current_pa = abs(i(vdd)) * 1e12
echo "tap_current_pa = $&tap_current_pa"
.endc
.end
