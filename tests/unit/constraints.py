# ---------------------------------------------------------------------------
# constraints.py -- two characterisations' constraints against the bisection
# ---------------------------------------------------------------------------
# usage: constraints.py OLD.lib NEW.lib
#        constraints.py --self-test
# Every setup, hold and minimum pulse entry of the new Liberty must lie
# within the last bisection step of the old characterisation: 2.5 ns over
# 256 for setup and hold, and for a pulse its range from 2.5 ns down to
# 1.05 clock ramps (the 20 to 80 % slew over 0.6) over 256.
import re
import sys
import tempfile
from pathlib import Path

KINDS = ("setup_rising", "hold_rising", "min_pulse_width")
STEPS = 256


class Garbled(Exception):
    pass


def numbers(text, where):
    try:
        return [float(word) for word in text.replace('"', " ").replace(",", " ").split()]
    except ValueError:
        raise Garbled(f"{where}: '{text.strip()}' is not a list of numbers")


def read(path):
    """Constraint tables by cell, pin, related pin, kind and edge: (index_1, rows)"""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Garbled(f"cannot read {path}: {error.strerror}")
    tables = {}
    cell = pin = related = kind = None
    lines = iter(text.splitlines())
    for line in lines:
        found = re.match(r"\s*cell \((\w+)\)", line)
        if found:
            cell, pin = found.group(1), None
            continue
        found = re.match(r"\s*pin \((\w+)\)", line)
        if found:
            pin, related, kind = found.group(1), None, None
            continue
        found = re.match(r'\s*related_pin : "(\w+)"', line)
        if found:
            related = found.group(1)
            continue
        found = re.match(r"\s*timing_type : (\w+)", line)
        if found:
            kind = found.group(1)
            continue
        found = re.match(r"\s*(rise|fall)_constraint \(\w+\) \{", line)
        if not found or kind not in KINDS:
            continue
        where = f"{path}: {cell} {pin} {kind} {found.group(1)}"
        body = ""
        for inner in lines:
            body += inner + "\n"
            if re.match(r"\s*\}", inner):
                break
        index = re.search(r"index_1 \(([^)]*)\)", body)
        values = re.search(r"values \((.*?)\) ;", body, re.S)
        if not index or not values:
            raise Garbled(f"{where}: no index_1 or values")
        rows = [numbers(row, where) for row in re.findall(r'"([^"]*)"', values.group(1))]
        if not rows or any(len(row) != len(rows[0]) for row in rows):
            raise Garbled(f"{where}: rows of unequal length")
        tables[(cell, pin, related, kind, found.group(1))] = (numbers(index.group(1), where), rows)
    if not tables:
        raise Garbled(f"{path}: no setup, hold or pulse table")
    return tables


def tolerance(kind, index, column):
    if kind == "min_pulse_width":
        return (2.5 - 1.05 * index[column] / 0.6) / STEPS
    return 2.5 / STEPS


def compare(old, new):
    """The largest difference of each kind, and every entry past its step"""
    worst, misses = {}, []
    for key in sorted(set(old) | set(new)):
        if key not in old or key not in new:
            raise Garbled(f"{' '.join(map(str, key))} is in only one of the two")
        (index, before), (_, after) = old[key], new[key]
        if len(before) != len(after) or len(before[0]) != len(after[0]):
            raise Garbled(f"{' '.join(map(str, key))} has another size")
        for i, (row, other) in enumerate(zip(before, after)):
            for j, (one, two) in enumerate(zip(row, other)):
                # a pulse table's one row runs over the clock slews
                step = tolerance(key[3], index, j)
                difference = two - one
                if key[3] not in worst or abs(difference) > abs(worst[key[3]][0]):
                    worst[key[3]] = (difference, key, i, j)
                if abs(difference) > step:
                    misses.append((key, i, j, one, two, step))
    return worst, misses


def report(old_path, new_path):
    worst, misses = compare(read(old_path), read(new_path))
    for kind in KINDS:
        if kind in worst:
            difference, key, i, j = worst[kind]
            print(f"{kind}: largest difference {difference * 1000:+.3f} ps ({key[0]} {key[1]} {key[4]} [{i}][{j}])")
    for key, i, j, one, two, step in misses:
        print(f"past the step: {' '.join(key[:2])} {key[3]} {key[4]} [{i}][{j}] {one} -> {two} ns, step {step * 1000:.2f} ps")
    print(f"{len(misses)} entries past the last bisection step")
    return 1 if misses else 0


def library(setup, pulse):
    rows = ", \\\n".join(f'"{", ".join(str(value) for value in row)}"' for row in setup)
    return f"""library (case) {{
  cell (ixw_case) {{
    pin (D) {{
      timing () {{
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {{
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \\
{rows} \\
          ) ;
        }}
      }}
    }}
    pin (CLK) {{
      timing () {{
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {{
          index_1 ("0.05, 0.25, 1") ;
          values ("{", ".join(str(value) for value in pulse)}") ;
        }}
      }}
    }}
  }}
}}
"""


def self_test():
    failures = 0

    def expect(good, what):
        nonlocal failures
        if not good:
            failures += 1
            print(f"FAIL {what}")

    setup = [[0.3, 0.3, 0.3], [0.4, 0.4, 0.4], [0.7, 0.7, 0.7]]
    pulse = [0.2, 0.4375, 1.75]
    step = 2.5 / STEPS
    pulse_step = (2.5 - 1.05 / 0.6) / STEPS
    with tempfile.TemporaryDirectory() as folder:
        def write(name, text):
            path = Path(folder, name)
            path.write_text(text)
            return path

        base = write("base.lib", library(setup, pulse))
        # just inside and just past each step, in both directions
        for sign in (1, -1):
            inside = [row[:] for row in setup]
            inside[1][2] += sign * (step - 1e-6)
            past = [row[:] for row in setup]
            past[1][2] += sign * (step + 1e-6)
            expect(not compare(read(base), read(write("in.lib", library(inside, pulse))))[1], f"setup {sign} just inside passes")
            expect(len(compare(read(base), read(write("out.lib", library(past, pulse))))[1]) == 1, f"setup {sign} just past fails")
            expect(not compare(read(base), read(write("pin.lib", library(setup, pulse[:2] + [1.75 + sign * (pulse_step - 1e-6)]))))[1],
                   f"pulse {sign} just inside passes")
            expect(len(compare(read(base), read(write("pout.lib", library(setup, pulse[:2] + [1.75 + sign * (pulse_step + 1e-6)]))))[1]) == 1,
                   f"pulse {sign} just past fails")
        # the largest difference, whichever entry comes first
        for first, second in ((0.001, 0.004), (0.004, 0.001)):
            moved = [row[:] for row in setup]
            moved[0][0] += first
            moved[2][2] -= second
            worst = compare(read(base), read(write("two.lib", library(moved, pulse))))[0]["setup_rising"]
            expect(abs(abs(worst[0]) - 0.004) < 1e-12, f"largest of {first} and {second} is 0.004")
        # missing and garbled inputs
        for bad, message in ((Path(folder, "none.lib"), "cannot read"),
                             (write("garbled.lib", library(setup, pulse).replace("0.4375", "0.43.75")), "not a list of numbers"),
                             (write("empty.lib", "library (case) {\n}\n"), "no setup, hold or pulse table"),
                             (write("short.lib", library(setup, pulse).replace('"0.7, 0.7, 0.7"', '"0.7, 0.7"')), "unequal length")):
            try:
                read(bad)
                expect(False, f"{bad.name} fails")
            except Garbled as error:
                expect(message in str(error), f"{bad.name} fails with '{message}', not '{error}'")
        lone = write("lone.lib", library(setup, pulse).replace("min_pulse_width", "max_pulse_width"))
        try:
            compare(read(base), read(lone))
            expect(False, "a table in one file only fails")
        except Garbled as error:
            expect("only one of the two" in str(error), f"a table in one file only: {error}")
    print("self-test " + ("passed" if not failures else f"failed {failures} checks"))
    return 1 if failures else 0


if __name__ == "__main__":
    if sys.argv[1:] == ["--self-test"]:
        sys.exit(self_test())
    if len(sys.argv) != 3:
        sys.exit("usage: constraints.py OLD.lib NEW.lib | --self-test")
    try:
        sys.exit(report(sys.argv[1], sys.argv[2]))
    except Garbled as error:
        sys.exit(f"constraints.py: {error}")
