# ---------------------------------------------------------------------------
# strike_hand.py -- ixw-strike's least charge against a hand estimate
# ---------------------------------------------------------------------------
# usage: strike_hand.py IXW_STRIKE SOURCE_DIR NETLIST WORK_DIR
#
# A struck node of the slave flips once it reaches the latch's trip point
# while the strike current still exceeds the current that restores it. The
# charge then splits into the node's own, the restoring current drained
# before the trip, and the strike's tail after it:
#
#   Q      = C (V_trip - V_held) + I_mid t_trip + I_trip tau_fall
#   t_trip = tau_fall ln(Q / ((tau_fall - tau_rise) I_trip))
#
# V_trip is where the struck pair, swept together in DC, draws no current.
# I_trip is a node's restoring current there with the latch's other nodes
# held at their levels, and I_mid and C (from an AC run) are taken the same
# way at mid-swing. The tail after the trip is the double
# exponential's, tau_fall times its current. Without the middle term the
# estimate falls about 1.6 times short on this row, because the node reaches
# its trip point only about one tau_fall after the strike. That term was
# added after the two-term estimate had been compared with this row's
# figure. The pair flips when both nodes do, so the larger of the two
# estimates is compared.
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# ---------------------------------------------------------------------------
# Corner and limits
# ---------------------------------------------------------------------------
CORNER  = "typ_3p30V_25C"
PROCESS = "tt"
VDD     = 3.3
TEMP    = 25
KIT_LIBS = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
            ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"))
SWEEP_STEP   = 0.005  # V
AC_FREQUENCY = 1e8    # Hz
ITERATIONS   = 50
# A figure twice or half the search's (ratio 2.2 or 0.54 here) must fail
RATIO_LOW    = 0.6
RATIO_HIGH   = 1.6


def fail(message):
    sys.exit(f"strike_hand: {message}")


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        fail(f"cannot read {what} {path} ({error.strerror})")


def words_of(text):
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if words:
            yield number, words


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{where}: '{text}' is not a finite number")
    return value


# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------
def read_strikes(path):
    # Lines other than the taus and the rows are left to ixw-strike, which
    # refuses what it cannot read
    figures, rows = {}, []
    for line, words in words_of(read(path, "the strikes file")):
        where = f"{path}:{line}"
        if words[0] in ("held", "clock"):
            fail(f"{where}: the hand model takes a plain strike row, not a {words[0]} row")
        if words[0] == "strike":
            if len(words) not in (5, 6):
                fail(f"{where}: expected 'strike NAME CELL NODE BIT [NODE2]'")
            rows.append({"name": words[1], "cell": words[2], "nodes": [word.lower() for word in words[3:4] + words[5:]], "bit": words[4]})
        elif words[0] in ("tau_rise_ps", "tau_fall_ps"):
            if len(words) != 2:
                fail(f"{where}: expected '{words[0]} NUMBER'")
            figures[words[0]] = number(words[1], where) * 1e-12
    if len(rows) != 1:
        fail(f"{path} holds {len(rows)} strike rows, not exactly one")
    row = rows[0]
    if row["bit"] not in ("0", "1"):
        fail(f"{path}: the bit of {row['name']} is '{row['bit']}', not 0 or 1")
    row["bit"] = int(row["bit"])
    if len(row["nodes"]) != 2:
        fail(f"{path}: {row['name']} strikes one node, and the hand model takes a pair")
    for key in ("tau_rise_ps", "tau_fall_ps"):
        if key not in figures:
            fail(f"{path}: no {key}")
    row["tau_rise"], row["tau_fall"] = figures["tau_rise_ps"], figures["tau_fall_ps"]
    if not 0 < row["tau_rise"] < row["tau_fall"]:
        fail(f"{path}: tau_rise_ps must be positive and shorter than tau_fall_ps")
    return row


def read_cell(path, name):
    cell = {"keep": {}, "slave": None, "flop": None}
    inside = False
    for line, words in words_of(read(path, "the cell table")):
        if words[0] == "cell":
            inside = words[1:] == [name]
        elif inside and words[0] == "keep" and len(words) == 3:
            cell["keep"][words[1].lower()] = words[2]
        elif inside and words[0] == "written" and words[1:2] == ["high"]:
            cell["slave"] = [word.lower() for word in words[2:]]
        elif inside and words[0] == "flop" and len(words) == 4:
            cell["flop"] = {"data": words[2].lower(), "clock": words[3].lower()}
    if not cell["slave"] or not cell["flop"]:
        fail(f"{path} has no flop and slave lines of {name}")
    return cell


def level(cell, node, bit):
    keep = cell["keep"].get(node)
    if keep not in ("q", "!q"):
        fail(f"node {node} is kept as '{keep}', not as q or !q of the slave")
    return bit if keep == "q" else 1 - bit


def read_netlist(path, name):
    text = read(path, "the netlist")
    found = re.search(rf"^\.subckt {name} ([^\n]*)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        fail(f"{path} holds no whole subcircuit {name}")
    ports, devices, wires = found[1].lower().split(), [], []
    for line in found[2].splitlines():
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("x") and len(words) >= 6:
            devices.append({"name": line.split()[0], "drain": words[1], "gate": words[2], "source": words[3], "model": words[5]})
        elif words[0].startswith("c") and len(words) == 4:
            wires.append((words[1], words[2], number(words[3], f"{path}, {words[0]}")))
        else:
            fail(f"{path}: cannot read the line '{line.strip()}'")
    return ports, devices, wires


# ---------------------------------------------------------------------------
# ixw-strike
# ---------------------------------------------------------------------------
def write_header(path, pdk_root):
    models = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/models"
    for library in [name for name, _ in KIT_LIBS] + ["sg13g2_bondpad.lib"]:
        if not (models / library).is_file():
            fail(f"the kit has no {models / library}")
    lines = [f"* {CORNER}"] + [f".lib {models / name} {section}" for name, section in KIT_LIBS]
    lines += [f".include {models / 'sg13g2_bondpad.lib'}", ".option seed=1", f".temp {TEMP}", f".param vdd={VDD}"]
    Path(path).write_text("\n".join(lines) + "\n")


def run_strike(program, root, strikes, cell, netlist, header, folder, pdk_root):
    environment = os.environ | {
        "PDK": "ihp-sg13g2", "PDK_ROOT": pdk_root, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": CORNER, "SIGNOFF_PROCESS": PROCESS, "SIGNOFF_VDD": str(VDD),
        "SIGNOFF_TEMP": str(TEMP), "SIGNOFF_SEED": "1"}
    command = [program, "--table", str(root / "cells/ixw_char.txt"), "--strikes", str(strikes), "--cell", cell, "-j", "1"]
    run = subprocess.run(command, capture_output=True, text=True, env=environment)
    if run.returncode:
        fail(f"ixw-strike exited {run.returncode}:\n{run.stdout}{run.stderr}")
    figures = {}
    for line in run.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        if not found:
            fail(f"ixw-strike printed a garbled line '{line}'")
        figures[found[1]] = number(found[2], f"ixw-strike's {found[1]}")
    return figures


def stated_polarity(report_path, nodes):
    stated = {}
    for line in read(report_path, "ixw-strike's report").splitlines():
        found = re.fullmatch(r"  node (\w+) (low|high), \w+ through an? (PMOS|NMOS) drain .*", line)
        if found and found[1] in nodes:
            stated[found[1]] = (found[2], found[3])
    missing = [node for node in nodes if node not in stated]
    if missing:
        fail(f"{report_path} states no polarity of {', '.join(missing)}")
    return stated


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------
def spice(folder, name, deck, pdk_root):
    Path(folder, name).write_text(deck)
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                         env=os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": pdk_root})
    Path(folder, name).with_suffix(".log").write_text(run.stdout + run.stderr)
    if run.returncode or re.search(r"^Error", run.stdout + run.stderr, re.M):
        fail(f"ngspice failed on {folder}/{name}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def bench(header, netlist, ports, cell, row, levels, held):
    first, second = row["nodes"]
    lines = [f"* strike_hand: {row['name']} of {row['cell']}", f'.include "{header}"', f'.include "{netlist}"',
             f"xdut {' '.join(ports)} {row['cell']}",
             f"vvdd vdd 0 {VDD}", "vvss vss 0 0",
             f"v{cell['flop']['clock']} {cell['flop']['clock']} 0 0",
             f"v{cell['flop']['data']} {cell['flop']['data']} 0 {(1 - row['bit']) * VDD}",
             f"vfirst xdut.{first} 0 dc {levels[first] * VDD} ac 1",
             f"vsecond xdut.{second} follow 0",
             f"efollow follow 0 xdut.{first} 0 1"]
    for node in held:
        lines.append(f"vheld_{node} xdut.{node} 0 {levels[node] * VDD}")
    return "\n".join(lines) + "\n"


def measures(text, names):
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"ngspice gave no {', '.join(missing)}")
    return {name: number(found[name], f"ngspice's {name}") for name in names}


def trip_point(folder, deck, level, pdk_root):
    # Pair swept together
    target = (1 - level) * VDD
    step = SWEEP_STEP if level == 0 else -SWEEP_STEP
    control = [".control", f"dc vfirst {level * VDD} {target} {step}", "set wr_singlescale", "set wr_vecnames",
               "wrdata sweep.dat i(vfirst) i(vsecond)", ".endc", ".end"]
    spice(folder, "sweep.sp", deck + "\n".join(control) + "\n", pdk_root)
    rows = read(Path(folder, "sweep.dat"), "the sweep").split("\n")[1:]
    # Restoring current, positive towards the held level
    sign = -1 if level == 0 else 1
    points = []
    for line in filter(str.strip, rows):
        values = [number(word, f"{folder}/sweep.dat") for word in line.split()]
        if len(values) != 3:
            fail(f"{folder}/sweep.dat: cannot read the line '{line}'")
        points.append((values[0], sign * (values[1] + values[2])))
    if len(points) < 3:
        fail(f"{folder}/sweep.dat holds {len(points)} points")

    # First zero crossing away from the held level
    if points[1][1] <= 0:
        fail(f"the netlist pulls the pair away from its held level {level * VDD} V, so the stated polarity is the opposite one")
    for (v0, i0), (v1, i1) in zip(points[1:], points[2:]):
        if i1 <= 0:
            return v0 + (v1 - v0) * i0 / (i0 - i1)
    fail("the restoring current of the pair never changes sign, so the latch has no trip point")


def open_points(folder, deck, row, levels, trip, pdk_root):
    first, second = row["nodes"]
    held = levels[first] * VDD
    middle = (held + trip) / 2
    sign = -1 if levels[first] == 0 else 1
    omega = 2 * math.pi * AC_FREQUENCY
    control = [".control",
               f"alter vfirst dc = {trip}", "op",
               f"let trip_{first} = {sign} * i(vfirst)", f"let trip_{second} = {sign} * i(vsecond)",
               f"echo trip_{first} = $&trip_{first}", f"echo trip_{second} = $&trip_{second}",
               f"alter vfirst dc = {middle}", "op",
               f"let middle_{first} = {sign} * i(vfirst)", f"let middle_{second} = {sign} * i(vsecond)",
               f"echo middle_{first} = $&middle_{first}", f"echo middle_{second} = $&middle_{second}",
               f"ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}",
               f"let capacitance_{first} = -imag(i(vfirst)) / {omega}", f"let capacitance_{second} = -imag(i(vsecond)) / {omega}",
               f"echo capacitance_{first} = $&capacitance_{first}", f"echo capacitance_{second} = $&capacitance_{second}",
               ".endc", ".end"]
    out = spice(folder, "points.sp", deck + "\n".join(control) + "\n", pdk_root)
    names = [f"{kind}_{node}" for kind in ("trip", "middle", "capacitance") for node in (first, second)]
    return measures(out, names)


# ---------------------------------------------------------------------------
# Hand estimate
# ---------------------------------------------------------------------------
def estimate(capacitance, swing, trip_current, middle_current, tau_rise, tau_fall):
    charge, time = capacitance * swing + trip_current * tau_fall, 0.0
    for _ in range(ITERATIONS):
        time = tau_fall * math.log(max(charge / ((tau_fall - tau_rise) * trip_current), 1.0))
        charge = capacitance * swing + middle_current * time + trip_current * tau_fall
    return charge, time


def main():
    if len(sys.argv) != 5:
        fail("usage: strike_hand.py IXW_STRIKE SOURCE_DIR NETLIST WORK_DIR")
    program, root, netlist, work = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3]), Path(sys.argv[4])
    if not netlist.is_file():
        fail(f"cannot read the netlist {netlist}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        fail("PDK_ROOT is not set")
    for tool in (program, "ngspice"):
        if not shutil.which(tool):
            fail(f"cannot find {tool}")

    # Row, levels and netlist
    strikes = root / "tests/cases/strike_hand.txt"
    row = read_strikes(strikes)
    cell = read_cell(root / "cells/ixw_char.txt", row["cell"])
    ports, devices, wires = read_netlist(netlist, row["cell"])
    first, second = row["nodes"]
    if not set(row["nodes"]) <= set(cell["slave"]):
        fail(f"{row['name']} strikes outside the slave's nodes {' '.join(cell['slave'])}")
    held = [node for node in cell["slave"] if node not in row["nodes"]]
    levels = {node: level(cell, node, row["bit"]) for node in cell["slave"]}
    if levels[first] != levels[second]:
        fail(f"{first} and {second} hold unlike levels, so {row['name']} is no same-well pair")

    # Polarity from the netlist
    wanted = "pmos" if levels[first] == 0 else "nmos"
    print(f"{row['name']} of {row['cell']} at {CORNER}, bit {row['bit']}")
    for node in row["nodes"]:
        drains = [d["name"] for d in devices if wanted in d["model"] and node in (d["drain"], d["source"])]
        opposite = [d["name"] for d in devices if wanted not in d["model"] and node in (d["drain"], d["source"])]
        direction = "raised through a PMOS drain (current into the node)" if wanted == "pmos" else "lowered through an NMOS drain (current out of the node)"
        if not drains:
            fail(f"{node} stores {levels[node]} but the netlist gives it no {wanted.upper()} drain, only {', '.join(opposite) or 'none'}, "
                 f"so its polarity is the opposite one")
        print(f"polarity: {node} stores {levels[node]}, {direction}, drains {' '.join(drains)}")

    # ixw-strike's figure
    if work.exists():
        shutil.rmtree(work)
    (work / "hand").mkdir(parents=True)
    kit_init = Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    Path(work, "hand/.spiceinit").write_text("set num_threads=1\n" + read(kit_init, "the kit's"))
    header = work / f"{CORNER}.spice"
    write_header(header, pdk_root)
    figures = run_strike(program, root, strikes, row["cell"], netlist, header, work / "strike", pdk_root)
    for key in ("physical", "fc", "upset", "converged"):
        if f"{row['name']}_{key}" not in figures:
            fail(f"ixw-strike printed no {row['name']}_{key}")
    if figures[f"{row['name']}_physical"] != 1 or figures[f"{row['name']}_upset"] != 1:
        fail(f"ixw-strike finds {row['name']} not physical or kept at the ceiling, so it gives no least charge")
    if figures[f"{row['name']}_converged"] != 1:
        fail(f"some trials of {row['name']} lost their time step")
    reported = figures[f"{row['name']}_fc"] * 1e-15
    stated = stated_polarity(work / "strike/strike.txt", row["nodes"])
    for node in row["nodes"]:
        if stated[node] != (("low", "PMOS") if levels[node] == 0 else ("high", "NMOS")):
            fail(f"ixw-strike takes {node} as {stated[node][0]}, struck through its {stated[node][1]} drains, unlike the netlist")

    # Trip point and the open-loop points
    deck = bench(header, netlist, ports, cell, row, levels, [])
    trip = trip_point(work / "hand", deck, levels[first], pdk_root)
    points = open_points(work / "hand", bench(header, netlist, ports, cell, row, levels, held), row, levels, trip, pdk_root)
    print(f"trip point {trip:.3f} V, where the pair swept together draws no current; "
          f"{' and '.join(held)} held at {VDD * levels[held[0]]:g} V for the other figures")

    # Estimate per node
    print(f"{'node':<6}{'wires_fF':>10}{'C_fF':>8}{'swing_V':>9}{'CdV_fC':>8}{'I_mid_uA':>10}{'t_trip_ps':>11}"
          f"{'I_trip_uA':>11}{'tau_ps':>8}{'Itau_fC':>9}{'Q_fC':>8}")
    estimates = []
    for node, partner in ((first, second), (second, first)):
        wired = sum(value for a, b, value in wires if node in (a, b) and partner not in (a, b))
        capacitance, middle, restoring = points[f"capacitance_{node}"], points[f"middle_{node}"], points[f"trip_{node}"]
        if capacitance < wired:
            fail(f"{node}'s capacitance {capacitance * 1e15:.2f} fF is below its extracted wiring {wired * 1e15:.2f} fF")
        if middle <= 0 or restoring <= 0:
            fail(f"{node} is not restored towards its level {levels[node]} with {' and '.join(held)} held")
        swing = abs(trip - levels[node] * VDD)
        charge, time = estimate(capacitance, swing, restoring, middle, row["tau_rise"], row["tau_fall"])
        estimates.append(charge)
        print(f"{node:<6}{wired * 1e15:>10.2f}{capacitance * 1e15:>8.2f}{swing:>9.3f}{capacitance * swing * 1e15:>8.1f}"
              f"{middle * 1e6:>10.1f}{time * 1e12:>11.1f}{restoring * 1e6:>11.1f}{row['tau_fall'] * 1e12:>8.0f}"
              f"{restoring * row['tau_fall'] * 1e15:>9.1f}{charge * 1e15:>8.1f}")

    # Comparison
    hand = max(estimates)
    ratio = reported / hand
    good = RATIO_LOW <= ratio <= RATIO_HIGH
    print(f"{'ok  ' if good else 'FAIL'} {row['name']}: {reported * 1e15:.2f} fC from ixw-strike, {hand * 1e15:.2f} fC from the estimate, "
          f"ratio {ratio:.2f} ({RATIO_LOW} to {RATIO_HIGH} allowed)")
    sys.exit(0 if good else 1)


if __name__ == "__main__":
    main()
