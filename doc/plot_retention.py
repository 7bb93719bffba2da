#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_retention.py -- I(V) plot of ixw_dff_fb's shortest-lived node
# ---------------------------------------------------------------------------
"""Draws doc/retention_iv.png from one run folder of bench retention."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def columns(path):
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 4:
        sys.exit(f"{path}: fewer than three rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        sys.exit(f"{path}: a row is not numbers")
    if rows.shape[1] != len(names):
        sys.exit(f"{path}: rows and names differ")
    order = np.argsort(rows[:, 0])
    return names, rows[order]


def report_row(report, holds, node):
    for line in Path(report).read_text().splitlines():
        words = line.split()
        if len(words) >= 9 and words[0] == holds.split("_")[0] and words[1] == holds[-1] and words[2] == node:
            return float(words[4]), float(words[5]), float(words[6]), float(words[7])
    sys.exit(f"{report}: no row for {node} of the {holds} case")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="run folder of bench retention at one corner and temperature")
    parser.add_argument("--case", default="slave_holds_0")
    parser.add_argument("--node", default="sBL")
    parser.add_argument("--out", default="doc/retention_iv.png")
    options = parser.parse_args()

    folder = Path(options.run) / options.case / options.node.lower()
    _, sweep = columns(folder / "sweep.txt")
    names, restore = columns(folder / "restore" / "restore.txt")
    start, rest, end, micros = report_row(Path(options.run) / "retention.txt", options.case, options.node)

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    upper.plot(sweep[:, 0], sweep[:, 1] * 1e12, color="black")
    upper.axhline(0, color="grey", linewidth=0.5)
    # The forward-biased junction past the supply would hide the pA range that matters
    between = (sweep[:, 0] >= min(start, rest)) & (sweep[:, 0] <= max(start, rest))
    span = 1.5 * np.max(np.abs(sweep[between, 1])) * 1e12
    upper.set_ylim(-span, span)
    upper.axvline(rest, color="grey", linestyle=":", linewidth=0.8)
    upper.set_ylabel("net current into node (pA)")
    for column, name in enumerate(names[1:], start=1):
        lower.semilogy(restore[:, 0], np.abs(restore[:, column]) * 1e9, label=name.replace("i(vpin_", "").rstrip(")"))
    lower.axhline(100, color="grey", linestyle="--", linewidth=0.8)
    lower.set_ylabel("restoring current (nA)")
    lower.set_xlabel(f"{options.node} (V)")
    lower.legend(title="driven node")
    for axis in (upper, lower):
        axis.axvline(start, color="tab:blue", linestyle=":", linewidth=0.8)
        axis.axvline(end, color="tab:red", linestyle=":", linewidth=0.8)
    upper.set_title(f"{options.node}, {options.case.replace('_', ' ')}: start {start:.2f} V, end point {end:.2f} V, {micros:.0f} us")
    figure.tight_layout()
    figure.savefig(options.out, dpi=110)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    main()
