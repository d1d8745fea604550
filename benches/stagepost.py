#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stagepost.py : reconstruction, power and start-up from whole-stage runs
# ------------------------------------------------------------------------------
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

VR = 0.5
LSB = 1.0 / 1024          # 10-bit LSB of a 1 V differential full scale
VCM = 0.6
CM_TOLERANCE = 0.05       # keeps the +/-0.25 V swing a side inside the stage-2 headroom
COLUMNS = ("time", "vin", "held", "clk", "ph2e",
           "therm5", "therm4", "therm3", "therm2", "therm1", "therm0", "power", "vdd", "outcm", "ph2")

INPUT_READ = 3e-9         # before ph2e rises, inside the sampling phase
HELD_LEVEL = 0.9          # ph2 still high: the next stage's inputs are on, its top plates open


def load(path):
    rows = measure.read_columns(path, len(COLUMNS))
    return {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}


def edges(time, values, threshold, rising):
    """Times at which values cross threshold in the given direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < threshold <= after) if rising else (before > threshold >= after):
            fraction = (threshold - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def cycles(data):
    """One record per amplify phase: input sampled, decision, held residue and output common modes.

    The residue is the voltage across the next stage's capacitors once ph2e has
    opened their top plates, read while ph2 still holds the input switches on.
    The output common mode is read at the end of the amplify phase and, for the
    sampling phase before it, where the input is read.
    """
    time = data["time"]
    half = max(data["vdd"]) / 2
    rises = edges(time, data["ph2e"], half, True)
    falls = edges(time, data["ph2e"], half, False)
    ph2_falls = edges(time, data["ph2"], HELD_LEVEL * max(data["vdd"]), False)
    records = []
    for fall in falls:
        earlier = [rise for rise in rises if rise < fall]
        later = [edge for edge in ph2_falls if edge >= fall]
        if not earlier or not later:
            continue
        rise, held_at = earlier[-1], later[0]
        supply = measure.sample(time, data["vdd"], fall)
        code = sum(measure.sample(time, data[f"therm{k}"], fall) > supply / 2 for k in range(6)) - 3
        records.append(dict(
            start=rise, end=fall, code=code,
            vin=measure.sample(time, data["vin"], rise - INPUT_READ),
            residue=measure.sample(time, data["held"], held_at),
            outcm=measure.sample(time, data["outcm"], fall),
            sampling_cm=measure.sample(time, data["outcm"], rise - INPUT_READ),
        ))
    return records


def reconstruction_lsb(record):
    return abs(record["vin"] - (record["code"] * VR + record["residue"]) / 4) / LSB


def gain_error_pct(records):
    """Interstage gain error from the least-squares slope of residue against input.

    Each decision gets its own offset, so the slope comes only from regions
    read at two or more inputs. A single line through residue + D VR would
    not do, because a gain error that scales the whole residue moves both
    terms and the slope hardly changes (0.2% reads as 0.03% on this stimulus).
    """
    groups = {}
    for record in records:
        for value in (record["vin"], record["residue"]):
            if not math.isfinite(value):
                raise measure.MeasureError("stage gain: a value is not finite")
        groups.setdefault(record["code"], []).append((record["vin"], record["residue"]))
    covariance = variance = 0.0
    for points in groups.values():
        mean_in = sum(v for v, _ in points) / len(points)
        mean_out = sum(r for _, r in points) / len(points)
        covariance += sum((v - mean_in) * (r - mean_out) for v, r in points)
        variance += sum((v - mean_in) ** 2 for v, _ in points)
    if variance < 1e-4:
        raise measure.MeasureError("stage gain: no decision region was read at two inputs")
    return abs(covariance / variance / 4.0 - 1.0) * 100.0


def average_power(data, start, stop):
    """Mean of the power column from start to stop, trapezoidal on the simulator's steps."""
    time, power = data["time"], data["power"]
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError("power: window outside the run")
    energy = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        p_left = measure.sample(time[index - 1:index + 1], power[index - 1:index + 1], left)
        p_right = measure.sample(time[index - 1:index + 1], power[index - 1:index + 1], right)
        energy += (p_left + p_right) / 2 * (right - left)
    return energy / (stop - start)


# ---------------------------------------------------------------- figures

def stretch_difference_pct(normal, stretched):
    """Held residue of a normal amplify phase against a stretched one on the same input, in % of the latter."""
    if normal["code"] != stretched["code"] or abs(normal["vin"] - stretched["vin"]) > 1e-3:
        raise measure.MeasureError("stage: the stretched cycle took another input or decision than the one before it")
    if not abs(stretched["residue"]) > 0.05:
        raise measure.MeasureError("stage: the stretched cycle's residue is too small to compare")
    return abs(normal["residue"] - stretched["residue"]) / abs(stretched["residue"]) * 100.0


def stage_figures(data, skip, expected):
    """Figures of the whole-stage run; its last amplify phase is a stretched copy of the one before."""
    records = cycles(data)[skip:]
    if len(records) < expected:
        raise measure.MeasureError(f"stage: {len(records)} amplify phases, expected {expected}")
    errors = [(f"cycle{skip + index}", reconstruction_lsb(record)) for index, record in enumerate(records)]
    worst_name, worst_error = measure.worst(errors)

    # power over whole normal cycles, up to the sampling phase of the stretched one
    half = max(data["vdd"]) / 2
    clock = edges(data["time"], data["clk"], half, True)
    whole = [edge for edge in clock if records[0]["start"] - 60e-9 <= edge < records[-1]["start"] - 40e-9]
    if len(whole) < 2:
        raise measure.MeasureError("stage: fewer than two clock edges for power")
    power = average_power(data, whole[0], whole[-1])
    figures = dict(reconstruction_error_lsb=worst_error, power_mw=power * 1e3,
                   stage_gain_error_pct=gain_error_pct(records[:-1]),
                   stretch_difference_pct=stretch_difference_pct(records[-2], records[-1]))
    return figures, worst_name, records


def startup_cycles(data, ramp_end, expected):
    """Cycles after the supply ramp until every later cycle has right common mode and residue.

    A stage whose last cycle is still wrong has not started within the run,
    and gets one more than the cycles run, a bound below its true count.
    """
    records = [record for record in cycles(data) if record["start"] > ramp_end]
    if len(records) < expected:
        raise measure.MeasureError(f"startup: {len(records)} amplify phases, expected {expected}")
    good = [abs(record["outcm"] - VCM) <= CM_TOLERANCE and reconstruction_lsb(record) <= 1.0
            for record in records]
    for record, right in zip(records, good):
        print(f"{record['start'] * 1e9:8.1f} ns  cm {record['sampling_cm']:.4f} V sampling, "
              f"{record['outcm']:.4f} V amplify  error {reconstruction_lsb(record):8.3f} LSB  "
              f"{'right' if right else 'wrong'}", file=sys.stderr)
    if not good[-1]:
        print(f"not started within {len(good)} cycles", file=sys.stderr)
    first = len(good)
    while first > 0 and good[first - 1]:
        first -= 1
    return first + 1, records


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("figure", choices=["stage", "startup"])
    parser.add_argument("--data", help="wrdata file (default: in $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = load(Path(arguments.data) if arguments.data else folder / f"{arguments.figure}.dat")

    if arguments.figure == "stage":
        figures, worst_name, records = stage_figures(data, skip=3, expected=11)
        for record in records:
            print(f"vin {record['vin'] * 1e3:8.2f} mV  D {record['code']:+d}  residue "
                  f"{record['residue'] * 1e3:8.2f} mV  error {reconstruction_lsb(record):6.3f} LSB  "
                  f"cm {record['sampling_cm']:.4f} V sampling, {record['outcm']:.4f} V amplify",
                  file=sys.stderr)
        print(f"worst {worst_name}", file=sys.stderr)
        print(f"reconstruction_error_lsb = {figures['reconstruction_error_lsb']:.4f}")
        print(f"power_mw = {figures['power_mw']:.4f}")
        print(f"stage_gain_error_pct = {figures['stage_gain_error_pct']:.4f}")
        print(f"stretch_difference_pct = {figures['stretch_difference_pct']:.4f}")
    else:
        count, _ = startup_cycles(data, ramp_end=100e-9, expected=7)
        print(f"startup_cycles = {count}")


if __name__ == "__main__":
    main()
