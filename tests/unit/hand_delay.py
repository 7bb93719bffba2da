# ---------------------------------------------------------------------------
# hand_delay.py -- ixw_clkdrv_x4's delay against a hand calculation
# ---------------------------------------------------------------------------
# Past the knee of its table, each added picofarad on X costs the output
# stage (V/2) / I of delay, with I the drive of its four unit fingers. The
# drive per micron comes from a second simulation (benches/hv_drive.sp),
# and the delays from the committed typical Liberty. A factor of two in
# the tables falls outside the band. The sizing balances the two edges to
# within 15 percent, so a swap of rise and fall alone would stay inside it;
# the deck tests in test_char cover the edges that each measure triggers on.
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

root = Path(sys.argv[1])
library = (root / "lib/ixw_typ_3p30V_25C.lib").read_text()
cell = library[library.index("cell (ixw_clkdrv_x4)"):]


def table(kind):
    body = re.search(kind + r" \(delay_template\) \{(.*?)\}", cell, re.S)[1]
    loads = [float(value) for value in re.search(r'index_2 \("([^"]+)"\)', body)[1].split(",")]
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([\d., e+-]+)"', body.split("values")[1])]
    return loads, rows


pdk = os.environ["PDK_ROOT"]
with tempfile.TemporaryDirectory() as folder:
    deck = (root / "benches/hv_drive.sp").read_text().replace("$PDK_ROOT", pdk)
    Path(folder, "hv_drive.sp").write_text(deck)
    Path(folder, ".spiceinit").write_text("set num_threads=1\n" + Path(pdk, "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
    run = subprocess.run(["ngspice", "-b", "hv_drive.sp"], cwd=folder, capture_output=True, text=True, env=os.environ | {"PDK": "ihp-sg13g2"})
found = dict(re.findall(r"^(\w+_ma_per_um) = ([-\d.e+]+)", run.stdout, re.M))
if run.returncode or len(found) != 2:
    sys.exit(f"hv_drive.sp did not run:\n{run.stdout}{run.stderr}")

vdd, failures = 3.3, 0
for kind, device, width in (("cell_fall", "nmos", 4 * 0.94), ("cell_rise", "pmos", 4 * 2.26)):
    loads, rows = table(kind)
    slope = (rows[0][-1] - rows[0][-2]) / (loads[-1] - loads[-2])
    hand = (vdd / 2) / (float(found[f"{device}_ma_per_um"]) * width)
    ratio = slope / hand
    good = 0.75 <= ratio <= 1.4
    failures += not good
    print(f"{'ok  ' if good else 'FAIL'} {kind}: {slope:.3f} ns/pF in Liberty, {hand:.3f} ns/pF from the hand figure "
          f"{float(found[device + '_ma_per_um']):.3f} mA/um x {width:.2f} um, ratio {ratio:.2f} (0.75 to 1.4 allowed)")
sys.exit(1 if failures else 0)
