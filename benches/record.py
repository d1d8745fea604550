#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# record.py : figures of signoff sim runs into one CSV of runs/
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


def run_figures(folder):
    """Every 'name = value' printed in one run folder's logs."""
    figures = {}
    for log in sorted(Path(folder).glob("*.log")):
        for name, text in FIGURE.findall(log.read_text()):
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{log}: {name} = {text} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{log}: {name} is not finite")
            figures[name] = value
    return figures


def failure(folder):
    """Why a run folder has no figures: its last error line, else the last line of its logs."""
    lines = [line.strip() for log in sorted(Path(folder).glob("*.log"))
             for line in log.read_text().splitlines() if line.strip()]
    errors = [line for line in lines if "error" in line.lower()]
    chosen = errors[-1] if errors else lines[-1] if lines else \
        "no figure and empty logs (time-out or crash, see the signoff output)"
    return chosen.replace(",", ";")[:160]


def collect(roots):
    """(bench, where, figure, value) for every run under each signoff output folder's spec/.

    A run that printed no figure gives one row, figure 'failed', whose value
    says why (see failure).
    """
    rows = []
    for root in roots:
        for folder in sorted(Path(root).glob("spec/*/*/")):
            bench, where = folder.parent.name, folder.name
            figures = run_figures(folder)
            if not figures:
                rows.append((bench, where, "failed", failure(folder)))
            for name, value in figures.items():
                rows.append((bench, where, name, value))
    if not rows:
        raise ValueError("no figures under " + ", ".join(str(root) for root in roots))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("target")
    parser.add_argument("title")
    parser.add_argument("roots", nargs="+")
    arguments = parser.parse_args()
    try:
        rows = collect(arguments.roots)
    except ValueError as failure:
        raise SystemExit(f"record: {failure}")
    with open(arguments.target, "w", newline="") as handle:
        handle.write(f"# {arguments.title}, made by benches/record.py\n")
        writer = csv.writer(handle)
        writer.writerow(["bench", "where", "figure", "value"])
        writer.writerows((bench, where, name, value if isinstance(value, str) else f"{value:.6g}")
                         for bench, where, name, value in rows)
    print(f"record: {len(rows)} figures in {arguments.target}", file=sys.stderr)


if __name__ == "__main__":
    main()
