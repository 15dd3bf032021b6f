#!/usr/bin/env python3
"""Coulisse residue gain plot from the gain bench runs"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

POINTS = [
    ("tt", "tt, 1.8 V, 27 C"),
    ("slow_cold", "ss, 1.62 V, -40 C"),
    ("fast_hot", "ff, 1.98 V, 125 C"),
    ("slow_cold_vdd_1.98", "ss, 1.98 V, -40 C"),
    ("fast_hot_vdd_1.62", "ff, 1.62 V, 125 C"),
]
LINE = re.compile(r"^conversion \d+: r = (\S+) LSB, overall gain (\S+),")


def read_gains(path):
    rows = []
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if match:
            rows.append((float(match.group(1)), float(match.group(2))))
    if len(rows) != 4:
        sys.exit(f"gain_plot: {path}: expected four residues, found {len(rows)}")
    return sorted(rows)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: gain_plot.py GAIN_RUNS TARGET_PNG")
    runs, target = Path(arguments[0]), Path(arguments[1])

    fig, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.grid(True, linewidth=0.3)
    for folder, label in POINTS:
        log = runs / folder / "run.log"
        if not log.is_file():
            sys.exit(f"gain_plot: no run log {log}")
        rows = read_gains(log)
        print(f"gain_plot: {folder}: " + ", ".join(f"{r:+.1f} -> {g:.3f}" for r, g in rows))
        axes.plot([r for r, _ in rows], [g for _, g in rows], "o-", markersize=3, label=label)

    # Window of the gain rows
    axes.axhspan(3.88, 4.12, color="0.9", zorder=0)
    axes.set_xlabel("residue r (LSB)")
    axes.set_ylabel("overall gain at fine decision")
    axes.set_ylim(3.8, 4.2)
    axes.legend(fontsize=7, ncol=2)
    axes.set_title("Residue gain alpha x A, gain bench, schematic, ladder_dac extracted", fontsize=9)
    fig.tight_layout()
    fig.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1:])
