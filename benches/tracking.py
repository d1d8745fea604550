#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tracking.py : feedback-switch tracking k = r_f / r_f,opt at a corner
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402
import residue  # noqa: E402

SWITCH = Path(__file__).resolve().parents[1] / "cells" / "trim_switch.spice"
PROBE = 1e-3           # volts across the switch
LEVEL = 0.6            # switch terminal level, the output common mode
CODES = range(8)


# ---------------------------------------------------------------- r_f per code

def resistance_deck(header, netlist=SWITCH):
    """DC runs of the feedback switch alone, one operating point a code.

    The drawn core extracts flat, so the switch comes from its schematic, which
    carries no wire loads.
    """
    supply = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.MULTILINE)
    if not supply:
        raise ngspice.SimulationError("header: no .param vdd line")
    lines = ["* feedback switch resistance against code", header, f".include {netlist}",
             "Vdd  vdd 0 {vdd}",
             f"Va   a   0 {LEVEL + PROBE / 2}",
             f"Vb   b   0 {LEVEL - PROBE / 2}",
             "Ven  en  0 {vdd}", "Venb enb 0 0",
             "Vt2  t2  0 0", "Vt1  t1  0 0", "Vt0  t0  0 0",
             "Xsw  a b en enb t2 t1 t0 vdd 0 trim_switch",
             ".control"]
    for code in CODES:
        lines += [f"alter vt{bit} dc = {supply.group(1) if code >> bit & 1 else 0}" for bit in range(3)]
        lines += ["op", f"let r{code} = {PROBE} / (-i(va))", f'echo "rf{code} = $&r{code}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistances(folder, header, netlist):
    ngspice.run(folder, "rf", resistance_deck(header, netlist))
    return parse_resistances((Path(folder) / "rf.log").read_text())


def parse_resistances(log):
    found = dict(re.findall(r"^rf(\d) = (\S+)$", log, re.MULTILINE))
    values = {}
    for code in CODES:
        if str(code) not in found:
            raise measure.MeasureError(f"r_f: no value for code {code}")
        value = float(found[str(code)])
        if not math.isfinite(value) or value <= 0:
            raise measure.MeasureError(f"r_f: code {code} reads {found[str(code)]}")
        values[code] = value
    return values


# ---------------------------------------------------------------- optimum from the sweep

def read_sweep(path):
    """Worst-step settling of every code that ran, from a trim sweep CSV."""
    with open(path) as handle:
        rows = [line for line in handle if not line.startswith("#")]
    settling = {}
    for row in csv.DictReader(rows):
        if row.get("status") != "ok":
            continue
        try:
            settling[int(row["code"])] = float(row["settling_ns"])
        except (KeyError, ValueError):
            raise measure.MeasureError(f"{path}: unreadable row {row}") from None
    if len(settling) < 3:
        raise measure.MeasureError(f"{path}: fewer than three codes settled")
    return settling


def optimum_resistance(settling, rf):
    """r_f at the least worst-step settling, from a parabola in log r_f through the best code and its neighbours.

    At an end code the optimum lies outside the range and is refused.
    """
    best = min(settling, key=settling.get)
    if best - 1 not in settling or best + 1 not in settling:
        raise measure.MeasureError(f"r_f,opt: the least settling is at code {best}, an end of the range")
    xs = [math.log(rf[code]) for code in (best - 1, best, best + 1)]
    ys = [settling[code] for code in (best - 1, best, best + 1)]
    denominator = (xs[0] - xs[1]) * (xs[0] - xs[2]) * (xs[1] - xs[2])
    a = (xs[2] * (ys[1] - ys[0]) + xs[1] * (ys[0] - ys[2]) + xs[0] * (ys[2] - ys[1])) / denominator
    b = (xs[2] ** 2 * (ys[0] - ys[1]) + xs[1] ** 2 * (ys[2] - ys[0]) + xs[0] ** 2 * (ys[1] - ys[2])) / denominator
    if a <= 0:
        return rf[best], best
    vertex = -b / (2 * a)
    vertex = min(max(vertex, min(xs)), max(xs))
    return math.exp(vertex), best


# ---------------------------------------------------------------- bench

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--frozen", type=int, required=True, help="production code picked at tt")
    parser.add_argument("--sweep", required=True, help="trim sweep CSV of this corner")
    arguments = parser.parse_args()
    if not 0 <= arguments.frozen <= 7:
        raise SystemExit("--frozen must be a code from 0 to 7")

    env = ngspice.environment()
    root = Path(env["dir"])
    header = Path(env["header"]).read_text()
    netlist = env["netlist"]

    rf = resistances(root / "rf", header, SWITCH)
    settling = read_sweep(arguments.sweep)
    rf_opt, best = optimum_resistance(settling, rf)
    searched = residue.search(root, ngspice.search_header(header), netlist)
    own, _ = measure.worst(searched.items(), key=min)

    for code in CODES:
        print(f"code {code}: r_f {rf[code] / 1e3:.3f} kohm, settling "
              f"{settling.get(code, float('nan')):.2f} ns", file=sys.stderr)
    print(f"frozen_code = {arguments.frozen}")
    print(f"own_code = {own}")
    print(f"best_code = {best}")
    print(f"rf_frozen_kohm = {rf[arguments.frozen] / 1e3:.3f}")
    print(f"rf_own_kohm = {rf[own] / 1e3:.3f}")
    print(f"rf_opt_kohm = {rf_opt / 1e3:.3f}")
    print(f"k_frozen = {rf[arguments.frozen] / rf_opt:.3f}")
    print(f"k_own = {rf[own] / rf_opt:.3f}")


if __name__ == "__main__":
    main()
