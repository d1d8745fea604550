#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# waves.py : residue step response and loop gain for the datasheet
# ------------------------------------------------------------------------------
import argparse
import cmath
import inspect
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import acbench  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
import residue  # noqa: E402
from mdacbench import EARLY  # noqa: E402

STEPS   = ("fs_up", "fs_down", "d-3hi")
STRETCH = 150e-9       # amplify phase, as in the trim sweeps
SPAN    = 60e-9        # kept from ph2 rise
PITCH   = 0.1e-9       # thinned to this

# The loop runs take the selects of acbench's default decision, read here so
# that the record names the one that ran.
DECISION = inspect.signature(acbench.ac_deck).parameters["decision"].default


# ---------------------------------------------------------------- thinning

def thinned(time, values, start, stop, pitch):
    """(t, v) at start, start + pitch, ... up to stop, linearly interpolated in one pass."""
    count = round((stop - start) / pitch)
    if count < 1 or abs(start + count * pitch - stop) > 1e-6 * pitch:
        raise measure.MeasureError("thinning: the span is not a whole number of pitches")

    # sample checks the series and that both ends lie inside it
    measure.sample(time, values, start)
    measure.sample(time, values, stop)

    grid = [start + k * pitch for k in range(count)] + [stop]
    points = []
    index = 1
    for at in grid:
        while time[index] < at:
            index += 1
        t0, t1 = time[index - 1], time[index]
        v0, v1 = values[index - 1], values[index]
        points.append((at, v0 + (v1 - v0) * (at - t0) / (t1 - t0)))
    return points


def unwrapped_degrees(values):
    """Phase of complex values in degrees, continuous from the first."""
    phases = [math.degrees(cmath.phase(values[0]))]
    for value in values[1:]:
        step = math.degrees(cmath.phase(value)) - phases[-1]
        phases.append(phases[-1] + step - 360.0 * round(step / 360.0))
    return phases


# ---------------------------------------------------------------- runs

def chosen_steps():
    steps = [step for step in residue.settling_steps() if step[0] in STEPS]
    if [name for name, _, _ in steps] != list(STEPS):
        raise measure.MeasureError("steps: the residue bench no longer has " + ", ".join(STEPS))
    return steps


def step_plans(root, header, netlist, code):
    """Two transient runs, so that the two cores work side by side."""
    steps = chosen_steps()
    plans = []
    for index, chosen in enumerate((steps[0::2], steps[1::2])):
        job, schedule, measured = residue.settling_job(root / f"steps{index}", header, netlist,
                                                       code, chosen, STRETCH)
        plans.append((job, schedule, measured, chosen))
    return plans


def responses(plans):
    """Thinned residue from ph2 rise, final value and settling time of every step."""
    found = {}
    for job, schedule, measured, chosen in plans:
        folder = job[0]
        settling = residue.settling_figures(folder, schedule, measured, chosen)
        data = residue.waveforms(folder, residue.SETTLING_COLUMNS)
        for index, (name, _, _) in zip(measured, chosen):
            cycle = schedule.cycles[index]
            rise, stop = cycle["ph2_rise"], cycle["ph2_fall"] - EARLY
            points = thinned(data["time"], data["residue"], rise, rise + SPAN, PITCH)
            found[name] = dict(points=[(t - rise, v) for t, v in points],
                               end=stop - rise,
                               final=measure.sample(data["time"], data["residue"], stop),
                               settling_ns=settling[name])
    missing = [name for name in STEPS if name not in found]
    if missing:
        raise measure.MeasureError("steps: no waveform for " + ", ".join(missing))
    return {name: found[name] for name in STEPS}


def loop_response(root, header, netlist, code):
    freq, loop, ota, _ = acbench.differential_loop(root, header, Path(netlist).read_text(), code)
    margin, crossover = measure.phase_margin(freq, loop)
    return dict(freq=freq, loop=loop, ota=ota, margin=margin, crossover=crossover)


# ---------------------------------------------------------------- records

def netlist_kind(path):
    """Extracted or schematic, from the label line that signoff puts above the mdac subcircuit."""
    found = re.search(r"^\* mdac(, extracted by \w+)?\s*$", Path(path).read_text(), re.MULTILINE)
    if not found:
        raise measure.MeasureError(f"{path}: no label line of the mdac subcircuit")
    return "extracted MDAC" if found.group(1) else "MDAC schematic"


def origin(corner, code, kind):
    return f"{corner}, trim code {code}, {kind}, made by benches/waves.py (make waves CORNER={corner} CODE={code})"


def step_lines(found, corner, code, kind):
    lines = [f"# residue step response from ph2 rise at {origin(corner, code, kind)}, "
             f"amplify phase {STRETCH * 1e9:.0f} ns"]
    for name, step in found.items():
        lines.append(f"# {name}: final {step['final']:.7f} V, "
                     f"settling to {residue.BAND * 100:g}% in {step['settling_ns']:.3f} ns")
    lines.append(",".join(["time_ns"] + [f"{name}_v" for name in found]))

    steps = list(found.values())
    count = len(steps[0]["points"])
    if any(len(step["points"]) != count for step in steps):
        raise measure.MeasureError("steps: waveforms of unequal length")
    for row in range(count):
        at = steps[0]["points"][row][0]
        lines.append(",".join([f"{at * 1e9:.2f}"] + [f"{step['points'][row][1]:.7f}" for step in steps]))
    ends = {round(step["end"] * 1e9, 2) for step in steps}
    if len(ends) != 1:
        raise measure.MeasureError("steps: amplify phases of unequal length")
    lines.append(",".join([f"{ends.pop():.2f}"] + [f"{step['final']:.7f}" for step in steps]))
    return lines


def loop_lines(response, corner, code, kind):
    lines = [f"# differential loop gain in amplify with the D = {DECISION:+d} selects at "
             f"{origin(corner, code, kind)}",
             f"# phase margin {response['margin']:.2f} deg at a crossover of {response['crossover'] / 1e6:.2f} MHz",
             "freq_hz,loop_db,loop_deg,ota_db,ota_deg"]
    loop_phase = unwrapped_degrees(response["loop"])
    ota_phase = unwrapped_degrees(response["ota"])
    for f, t, a, t_deg, a_deg in zip(response["freq"], response["loop"], response["ota"], loop_phase, ota_phase):
        lines.append(f"{f:.6g},{measure.gain_db(t):.3f},{t_deg:.2f},{measure.gain_db(a):.3f},{a_deg:.2f}")
    return lines


def write(target, lines):
    """Whole file or none: a failed run leaves the earlier record in place."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".part")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, target)


def figure_name(step):
    return step.replace("-", "m").replace("+", "p")


# ---------------------------------------------------------------- bench

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, required=True, help="trim code, 0 to 7")
    parser.add_argument("--steps", required=True, help="step response CSV to write")
    parser.add_argument("--loop", required=True, help="loop gain CSV to write")
    arguments = parser.parse_args()
    if not 0 <= arguments.code <= 7:
        raise SystemExit("--code must be a code from 0 to 7")

    env = ngspice.environment()
    root = Path(env["dir"])
    header = Path(env["header"]).read_text()
    kind = netlist_kind(env["netlist"])

    plans = step_plans(root, header, env["netlist"], arguments.code)
    ngspice.run_all([plan[0] for plan in plans])
    found = responses(plans)
    response = loop_response(root, header, env["netlist"], arguments.code)

    write(arguments.steps, step_lines(found, env["corner"], arguments.code, kind))
    write(arguments.loop, loop_lines(response, env["corner"], arguments.code, kind))

    for name, step in found.items():
        print(f"step {name}: final {step['final']:+.6f} V", file=sys.stderr)
    print(f"netlist: {kind}", file=sys.stderr)
    for name, step in found.items():
        print(f"settling_{figure_name(name)}_ns = {step['settling_ns']:.3f}")
    print(f"phase_margin_deg = {response['margin']:.2f}")
    print(f"crossover_mhz = {response['crossover'] / 1e6:.2f}")


if __name__ == "__main__":
    main()
