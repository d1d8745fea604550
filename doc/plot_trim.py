#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_trim.py : settling against trim code, from the recorded sweep
# ------------------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target):
    with open(source) as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    good = [row for row in rows if row["status"] == "ok"]
    if len(good) != len(rows) or not good:
        raise SystemExit(f"{source}: {len(rows) - len(good)} codes failed, nothing plotted")
    codes = [int(row["code"]) for row in good]

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.plot(codes, [float(row["settling_ns"]) for row in good], "o-", label="worst of 16 steps")
    axes.plot(codes, [float(row["fs_up_ns"]) for row in good], "s--", label="full-scale step")
    axes.axhline(40, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code (r_f falls with code)")
    axes.set_ylabel("settling to 0.1% (ns)")
    axes.set_title("MDAC settling, schematic, tt", fontsize=10)
    axes.set_ylim(0, 45)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
