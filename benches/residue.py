#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# residue.py : MDAC residue settling and gain error, with trim search
# ------------------------------------------------------------------------------
import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402
from mdacbench import AMPLIFY, EARLY, Schedule, fixture, warmup  # noqa: E402

STRETCH = 400e-9       # amplify phase for the settling figure
SEARCH_STRETCH = 150e-9
BAND = 1e-3            # 0.1% of final value
FULL_SCALE = 0.5
HELD_READ = 0.1e-9     # before ph2 falls, after ph2e has fallen
OFFSET = 0.05          # either side of D VR/4, so the residue is about 0.2 V


def settling_steps():
    """(name, previous input, target input): both full-scale steps, then two inputs in every D region."""
    steps = [("fs_up", -FULL_SCALE, FULL_SCALE), ("fs_down", FULL_SCALE, -FULL_SCALE)]
    for code in range(-3, 4):
        for side in (-1, 1):
            target = code * 0.5 / 4 + side * OFFSET
            previous = -FULL_SCALE if target > 0 else FULL_SCALE
            steps.append((f"d{code:+d}{'lo' if side < 0 else 'hi'}", previous, target))
    return steps


SAVES = ["v(outp)", "v(outn)", "v(xload.botp)", "v(xload.botn)", "v(xload.topp)", "v(xload.topn)"]
SEARCH_STEPS = [("fs_up", -FULL_SCALE, FULL_SCALE), ("d+0hi", -FULL_SCALE, OFFSET)]


# ---------------------------------------------------------------- decks

def deck(title, header, netlist, code, schedule, saves):
    return f"""* {title}
{header}
.include {netlist}
{fixture(code)}
{schedule.sources()}
.option method=gear reltol=1e-4
.save {' '.join(saves)}
.tran 0.5n {schedule.stop:.4e}
.control
run
let residue = v(outp)-v(outn)
let held = v(xload.botp)-v(xload.topp)-v(xload.botn)+v(xload.topn)
set wr_singlescale
wrdata out.dat residue held
.endc
.end
"""


def settling_job(folder, header, netlist, code, steps, stretch):
    """One run: warm-up cycles, then for each step its previous input and the stretched target."""
    cycles = warmup()
    measured = []
    for _, previous, target in steps:
        cycles.append((previous, AMPLIFY, None))
        cycles.append((target, stretch, None))
        measured.append(len(cycles) - 1)
    schedule = Schedule(cycles)
    text = deck(f"residue settling, code {code}", header, netlist, code, schedule,
                SAVES)
    return (folder, "settle", text), schedule, measured


def waveforms(folder):
    rows = measure.read_columns(Path(folder) / "out.dat", 3)
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


def window(time, values, start, stop):
    """Samples from start to stop, with the end point interpolated."""
    inside = [(start, measure.sample(time, values, start))]
    inside += [(t, v) for t, v in zip(time, values) if start < t < stop]
    inside.append((stop, measure.sample(time, values, stop)))
    return [t for t, _ in inside], [v for _, v in inside]


def settling_figures(folder, schedule, measured, steps):
    time, residue, _ = waveforms(folder)
    figures = {}
    for index, (name, _, _) in zip(measured, steps):
        cycle = schedule.cycles[index]
        stop = cycle["ph2_fall"] - EARLY
        t, v = window(time, residue, cycle["ph2_rise"], stop)
        figures[name] = measure.settling_time(t, v, cycle["ph2_rise"], BAND) * 1e9
    return figures


def gain_job(folder, header, netlist, code):
    cycles = warmup() + [(-0.12, AMPLIFY, 0), (0.12, AMPLIFY, 0)] * 2 + [(-0.12, AMPLIFY, 0)]
    schedule = Schedule(cycles)
    text = deck(f"residue gain, code {code}", header, netlist, code, schedule,
                SAVES)
    return (folder, "gain", text), schedule


def gain_figure(folder, schedule):
    """Gain error from the residue held on the next stage once ph2e has opened its top plates.

    It is read just before its input switches open on ph2, whose charge lands
    on the bottom-plate island and does not change the sampled charge.
    """
    time, _, held = waveforms(folder)
    readings = []
    for cycle in schedule.cycles[-3:-1]:
        readings.append((cycle["vin"], measure.sample(time, held, cycle["ph2_fall"] - HELD_READ)))
    (vin_low, low), (vin_high, high) = readings
    return measure.gain_error_pct(vin_low, low, vin_high, high)


# ---------------------------------------------------------------- search and corner

def search(root, header, netlist):
    """Worst settling over the search steps for every code, at 1.2 V and 27 C."""
    jobs, plans = [], []
    for code in range(8):
        job, schedule, measured = settling_job(root / f"search{code}", header, netlist,
                                               code, SEARCH_STEPS, SEARCH_STRETCH)
        jobs.append(job)
        plans.append((code, schedule, measured))
    ngspice.run_all(jobs)
    return {code: max(settling_figures(job[0], schedule, measured, SEARCH_STEPS).values())
            for job, (code, schedule, measured) in zip(jobs, plans)}


def corner_settling(root, header, netlist, code, steps=None, runs=4):
    """Every settling step at this corner, the steps shared among a few runs."""
    steps = steps or settling_steps()
    jobs, plans = [], []
    for index in range(runs):
        chosen = steps[index::runs]
        job, schedule, measured = settling_job(root / f"steps{index}", header, netlist,
                                               code, chosen, STRETCH)
        jobs.append(job)
        plans.append((schedule, measured, chosen))
    ngspice.run_all(jobs)
    figures = {}
    for job, (schedule, measured, chosen) in zip(jobs, plans):
        figures.update(settling_figures(job[0], schedule, measured, chosen))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", help="write settling against code for every code to this CSV")
    arguments = parser.parse_args()

    env = ngspice.environment()
    root = Path(env["dir"])
    header = Path(env["header"]).read_text()
    netlist = env["netlist"]

    if arguments.sweep:
        sweep(root, header, netlist, Path(arguments.sweep))
        return

    searched = search(root, ngspice.search_header(header), netlist)
    code, _ = measure.worst(searched.items(), key=min)

    figures = corner_settling(root, header, netlist, code)
    worst_name, worst_value = measure.worst(figures)
    job, schedule = gain_job(root / "gain", header, netlist, code)
    ngspice.run(*job)
    gain_error = gain_figure(job[0], schedule)

    for name, value in sorted(figures.items()):
        print(f"step {name}: {value:.2f} ns", file=sys.stderr)
    for candidate, value in sorted(searched.items()):
        print(f"search code {candidate}: {value:.2f} ns", file=sys.stderr)
    print(f"worst step {worst_name}", file=sys.stderr)
    print(f"trim_code = {code}")
    print(f"settling_ns = {worst_value:.3f}")
    print(f"gain_error_pct = {gain_error:.4f}")


def sweep(root, header, netlist, target):
    """Settling against code at this corner, every step, failures recorded."""
    names = [name for name, _, _ in settling_steps()]
    fields = ["code", "settling_ns", "worst_step"] + [f"{name}_ns" for name in names] + ["status"]
    rows = []
    for code in range(8):
        row = {"code": code}
        try:
            figures = corner_settling(root / f"code{code}", header, netlist, code)
            name, value = measure.worst(figures)
            row.update(settling_ns=f"{value:.3f}", worst_step=name, status="ok")
            row.update({f"{step}_ns": f"{figures[step]:.3f}" for step in names})
        except (ngspice.SimulationError, measure.MeasureError) as failure:
            row.update(status=f"failed: {failure}")
        rows.append(row)
    target.parent.mkdir(parents=True, exist_ok=True)
    with open(target, "w", newline="") as handle:
        handle.write("# settling against trim code, made by benches/residue.py --sweep (make trim-sweep)\n")
        writer = csv.DictWriter(handle, fieldnames=fields, restval="")
        writer.writeheader()
        writer.writerows(rows)
    for row in rows:
        print(f"code {row['code']}: {row.get('settling_ns') or row['status']}", file=sys.stderr)
    print(f"sweep_codes = {sum(1 for row in rows if row['status'] == 'ok')}")


if __name__ == "__main__":
    main()
