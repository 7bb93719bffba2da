# ---------------------------------------------------------------------------
# pin_access.py -- a via stack over every signal pin
# ---------------------------------------------------------------------------
# usage: pin_access.py DIR [CELL ...]     cells whose DIR/CELL.gds and .lef exist
#        pin_access.py --self-test
# Over each signal pin a Via1, a Metal2 pad in Metal2's preferred (vertical)
# direction, a Via2 and a Metal3 pad along Metal3 must land on the pin's
# Metal1, clear of the cell's own Metal2 and Metal3 and of the abstract's
# obstructions by the layers' spacing.
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as db

# SG13G2 rules in nm: V1.a, V1.c and V1.c1, M2.a with M2.d, M2.b, M3.b
VIA = 190
VIA_SIDE = 10
VIA_END = 50
PAD_WIDTH = 200
PAD_LENGTH = 720
METAL2_SPACE = 210
METAL3_SPACE = 210
STEP = 5


class Garbled(Exception):
    pass


def boxes(text, where):
    found = []
    for line in re.findall(r"^\s*RECT\b(.*?);", text, re.M):
        words = line.split()
        if len(words) != 4:
            raise Garbled(f"{where}: RECT with {len(words)} numbers")
        try:
            found.append(db.Box(*[int(round(float(word) * 1000)) for word in words]))
        except ValueError:
            raise Garbled(f"{where}: RECT '{line.strip()}' is not numbers")
    return found


def read_lef(path):
    text = Path(path).read_text()
    if not re.search(r"^\s*MACRO\s+\w+", text, re.M):
        raise Garbled(f"{path}: no MACRO")
    pins = {}
    for name, body in re.findall(r"^\s*PIN\s+(\w+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        use = re.search(r"USE\s+(\w+)", body)
        if use and use.group(1) in ("POWER", "GROUND"):
            continue
        pins[name] = boxes(body, f"{path}: PIN {name}")
    if len(re.findall(r"^\s*PIN\s+\w+", text, re.M)) != len(re.findall(r"^\s*PIN\s+(\w+)(?:.*?)^\s*END\s+\1\b", text, re.M | re.S)):
        raise Garbled(f"{path}: a PIN without its END")
    obstructions = {}
    block = re.search(r"^\s*OBS\b(.*?)^\s*END\b", text, re.M | re.S)
    if block:
        for layer, body in re.findall(r"LAYER\s+(\w+)\s*;(.*?)(?=LAYER|\Z)", block.group(1), re.S):
            obstructions.setdefault(layer, []).extend(boxes(body, f"{path}: OBS {layer}"))
    return pins, obstructions


def region(items):
    result = db.Region()
    for item in items:
        result.insert(item)
    return result


def landing(pin, metal2, metal3):
    """The first point of the pin's Metal1 where the stack lands, or None."""
    pin.merge()
    for polygon in pin.each():
        box = polygon.bbox()
        for x in range(box.left, box.right + 1, STEP):
            for y in range(box.bottom, box.top + 1, STEP):
                cut = db.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
                covered = any((region([cut.enlarged(dx, dy)]) - pin).is_empty() for dx, dy in ((VIA_SIDE, VIA_END), (VIA_END, VIA_SIDE)))
                if not covered:
                    continue
                pad2 = db.Box(x - PAD_WIDTH // 2, y - PAD_LENGTH // 2, x + PAD_WIDTH // 2, y + PAD_LENGTH // 2)
                if not (region([pad2.enlarged(METAL2_SPACE, METAL2_SPACE)]) & metal2).is_empty():
                    continue
                pad3 = db.Box(x - PAD_LENGTH // 2, y - PAD_WIDTH // 2, x + PAD_LENGTH // 2, y + PAD_WIDTH // 2)
                if not (region([pad3.enlarged(METAL3_SPACE, METAL3_SPACE)]) & metal3).is_empty():
                    continue
                return x, y
    return None


def check_cell(gds, lef):
    if not Path(gds).is_file() or not Path(lef).is_file():
        raise FileNotFoundError(f"{gds} or {lef} is missing")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        raise Garbled(f"{gds}: no top cell")
    pins, obstructions = read_lef(lef)
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(10, 0))) + region(obstructions.get("Metal2", []))
    metal3 = db.Region(top.begin_shapes_rec(layout.layer(30, 0))) + region(obstructions.get("Metal3", []))
    return {name: landing(region(shapes), metal2, metal3) for name, shapes in pins.items()}


def report(folder, cells):
    blocked = 0
    for cell in cells:
        found = check_cell(Path(folder) / f"{cell}.gds", Path(folder) / f"{cell}.lef")
        for pin, point in sorted(found.items()):
            if point is None:
                blocked += 1
                print(f"{cell} {pin}: no stack lands")
            else:
                print(f"{cell} {pin}: stack at ({point[0] / 1000:.3f}, {point[1] / 1000:.3f}) um")
    return blocked


# ---------------------------------------------------------------------------
# Self-test on drawn cases
# ---------------------------------------------------------------------------
def write_case(folder, name, wire_gap, obstruction_gap=None, lef_text=None):
    """A pin strip 0.26 um wide and 1.2 um tall at x = 1 um, with a Metal2 wire
    to its right whose edge lies wire_gap beyond the clearance a pad needs."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(8, 0)).insert(db.Box(870, 400, 1130, 1600))
    edge = 1000 + PAD_WIDTH // 2 + METAL2_SPACE
    if wire_gap is not None:
        top.shapes(layout.layer(10, 0)).insert(db.Box(edge + wire_gap, 0, edge + wire_gap + 200, 2000))
    layout.write(str(Path(folder) / f"{name}.gds"))
    obstruction = ""
    if obstruction_gap is not None:
        left = (edge + obstruction_gap) / 1000
        obstruction = f"  OBS\n    LAYER Metal2 ;\n      RECT {left:.3f} 0 {left + 0.2:.3f} 2 ;\n  END\n"
    text = lef_text or (f"MACRO {name}\n  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Metal1 ;\n"
                        f"        RECT 0.87 0.4 1.13 1.6 ;\n    END\n  END A\n{obstruction}END {name}\n")
    (Path(folder) / f"{name}.lef").write_text(text)


def self_test():
    failures = []

    def expect(label, condition):
        print(f"{'ok  ' if condition else 'FAIL'}  {label}")
        if not condition:
            failures.append(label)

    def expect_error(label, error, name):
        try:
            check_cell(f"{folder}/{name}.gds", f"{folder}/{name}.lef")
            expect(label, False)
        except error:
            expect(label, True)

    with tempfile.TemporaryDirectory() as folder:
        write_case(folder, "clear", None)
        expect("a pin with no metal near lands", check_cell(f"{folder}/clear.gds", f"{folder}/clear.lef")["A"] is not None)

        # The pin is 0.26 um wide and Via1 needs 0.01 um of it on each side, so
        # the stack can shift 0.025 um left of the pin's centre
        write_case(folder, "at_limit", -25)
        write_case(folder, "past_limit", -30)
        expect("Metal2 at exactly the spacing leaves the pin reachable",
               check_cell(f"{folder}/at_limit.gds", f"{folder}/at_limit.lef")["A"] is not None)
        expect("Metal2 one grid step closer blocks the pin",
               check_cell(f"{folder}/past_limit.gds", f"{folder}/past_limit.lef")["A"] is None)

        write_case(folder, "obstructed", None, obstruction_gap=-30)
        expect("an obstruction in the abstract blocks the pin",
               check_cell(f"{folder}/obstructed.gds", f"{folder}/obstructed.lef")["A"] is None)

        write_case(folder, "cut", None, lef_text="MACRO cut\n  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0.87 0.4 1.13 ;\n    END\n  END A\nEND cut\n")
        expect_error("a garbled RECT fails", Garbled, "cut")
        write_case(folder, "open", None, lef_text="MACRO open\n  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0.87 0.4 1.13 1.6 ;\nEND open\n")
        expect_error("a PIN without its END fails", Garbled, "open")
        expect_error("a missing cell fails", FileNotFoundError, "missing")

        # A pin strip 0.20 um wide cannot enclose a Via1
        narrow = "MACRO narrow\n  PIN A\n    PORT\n      LAYER Metal1 ;\n        RECT 0.9 0.4 1.1 1.6 ;\n    END\n  END A\nEND narrow\n"
        write_case(folder, "narrow", None, lef_text=narrow)
        expect("a pin too narrow for a Via1 is blocked", check_cell(f"{folder}/narrow.gds", f"{folder}/narrow.lef")["A"] is None)

    return 1 if failures else 0


if __name__ == "__main__":
    if sys.argv[1:] == ["--self-test"]:
        sys.exit(self_test())
    if len(sys.argv) < 3:
        sys.exit("usage: pin_access.py DIR CELL [CELL ...]")
    try:
        blocked = report(sys.argv[1], sys.argv[2:])
    except (Garbled, FileNotFoundError, OSError) as error:
        sys.exit(f"pin_access: {error}")
    print(f"{blocked} pins with no stack")
    sys.exit(1 if blocked else 0)
