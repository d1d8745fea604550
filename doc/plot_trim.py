#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_trim.py : settling against trim code at every corner, from the sweeps
# ------------------------------------------------------------------------------
import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    good = [row for row in rows if row["status"] == "ok"]
    if not good:
        raise SystemExit(f"{path}: no code settled, nothing plotted")
    return good, len(rows) - len(good)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("target")
    parser.add_argument("sweeps", nargs="+", help="CORNER=runs/trim_sweep_CORNER.csv, with the picked code as CORNER:CODE=...")
    parser.add_argument("--title", default="MDAC settling against trim code")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    for item in arguments.sweeps:
        label, path = item.split("=", 1)
        corner, _, picked = label.partition(":")
        rows, failed = read(path)
        codes = [int(row["code"]) for row in rows]
        worst = [float(row["settling_ns"]) for row in rows]
        line, = axes.plot(codes, worst, "o-", label=corner + (f" ({failed} failed)" if failed else ""))
        if picked:
            code = int(picked)
            if code in codes:
                axes.plot([code], [worst[codes.index(code)]], "*", markersize=14, color=line.get_color())
    axes.axhline(40, color="grey", linewidth=0.8)
    axes.set_xlabel("trim code (r_f falls with code)")
    axes.set_ylabel("worst-step settling to 0.1% (ns)")
    axes.set_title(arguments.title, fontsize=9)
    axes.set_ylim(0, 45)
    axes.legend(fontsize=8, loc="lower right", title="star: picked code", title_fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.target)


if __name__ == "__main__":
    main()
