#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# residue.py : MDAC residue settling and gain error, with trim search
# ------------------------------------------------------------------------------
import argparse
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402
from mdacbench import AMPLIFY, EARLY, VR, Schedule, fixture, warmup  # noqa: E402

STRETCH = 80e-9        # amplify phase for the settling figure, 150 ns gave the same within 0.01 ns
SEARCH_STRETCH = 80e-9  # settled to 1e-6 by then at a 4.5 ns closed-loop time constant
BAND = 1e-3            # 0.1% of final value
FULL_SCALE = 0.5
HELD_READ = 0.1e-9     # before ph2 falls, after ph2e has fallen
OFFSET = 0.05          # either side of D VR/4, so the residue is about 0.2 V
GAIN_SPAN = 0.12       # either side of D VR/4, so the residue is about 0.48 V
GAIN_DECISIONS = (-1, 0, 1)
VCM = 0.6


def settling_steps():
    """(name, previous input, target input): both full-scale steps, then two inputs in every D region."""
    steps = [("fs_up", -FULL_SCALE, FULL_SCALE), ("fs_down", FULL_SCALE, -FULL_SCALE)]
    for code in range(-3, 4):
        for side in (-1, 1):
            target = code * 0.5 / 4 + side * OFFSET
            previous = -FULL_SCALE if target > 0 else FULL_SCALE
            steps.append((f"d{code:+d}{'lo' if side < 0 else 'hi'}", previous, target))
    return steps


# The short search runs take the steps that set the worst in the trim sweeps
# of the extracted core: the full-scale step, the entries from the far side
# into both outer regions and the entry into the middle.
SEARCH_NAMES = ("fs_up", "d-3hi", "d+0lo", "d+3lo")
SEARCH_STEPS = [step for step in settling_steps() if step[0] in SEARCH_NAMES]

SETTLING_COLUMNS = {"residue": "v(outp)-v(outn)"}
GAIN_COLUMNS = {
    "held": "v(xload.held)",
    "outcm": "(v(outp)+v(outn))/2",
    "sumcm": "(v(xdut.sump)+v(xdut.sumn))/2",
}


# ---------------------------------------------------------------- decks

def deck(title, header, netlist, code, schedule, columns, extra=""):
    """Residue deck; extra lines go in after the fixture (diagnostic elements of scratch decks)."""
    lets = "\n".join(f"let {name} = {expression}" for name, expression in columns.items())
    probes = sorted(set(re.findall(r"v\([^()]*\)", " ".join(columns.values()))))
    return f"""* {title}
{header}
.include {netlist}
{fixture(code)}
{extra}
{schedule.sources()}
.option method=gear reltol=1e-4
.save {' '.join(probes)}
* The run starts from zero, as at a power-up with the supplies on, and the
* warm-up cycles bring it to its steady state. An operating point of this
* switched circuit fails every Newton, gmin and source stepping and falls
* back on a transient of its own, which cost 40 s a run.
.tran 0.5n {schedule.stop:.4e} uic
.control
run
{lets}
set wr_singlescale
* time steps near a breakpoint can lie closer than the default 8 digits
set numdgt=15
wrdata out.dat {' '.join(columns)}
.endc
.end
"""


def waveforms(folder, columns):
    """Time and each named column of a run's out.dat."""
    rows = measure.read_columns(Path(folder) / "out.dat", 1 + len(columns))
    data = {"time": [row[0] for row in rows]}
    for index, name in enumerate(columns, 1):
        data[name] = [row[index] for row in rows]
    return data


def settling_job(folder, header, netlist, code, steps, stretch, columns=None, extra="", gain=False):
    """One run: warm-up cycles, then for each step its previous input and the stretched target.

    With gain, the gain reads follow the last step in the same run, which
    spares them a warm-up of their own. extra goes into the deck as deck()
    takes it.
    """
    cycles = warmup()
    measured = []
    for _, previous, target in steps:
        cycles.append((previous, AMPLIFY, None))
        cycles.append((target, stretch, None))
        measured.append(len(cycles) - 1)
    reads = gain_cycles(cycles) if gain else {}
    if columns is None:
        columns = {**SETTLING_COLUMNS, **GAIN_COLUMNS} if gain else SETTLING_COLUMNS
    schedule = Schedule(cycles)
    text = deck(f"residue settling, code {code}", header, netlist, code, schedule, columns, extra)
    if gain:
        return (folder, "settle", text), schedule, measured, reads
    return (folder, "settle", text), schedule, measured


def window(time, values, start, stop):
    """Samples from start to stop, with the end point interpolated."""
    inside = [(start, measure.sample(time, values, start))]
    inside += [(t, v) for t, v in zip(time, values) if start < t < stop]
    inside.append((stop, measure.sample(time, values, stop)))
    return [t for t, _ in inside], [v for _, v in inside]


def settling_figures(folder, schedule, measured, steps, columns=SETTLING_COLUMNS):
    data = waveforms(folder, columns)
    time, residue = data["time"], data["residue"]
    figures = {}
    for index, (name, _, _) in zip(measured, steps):
        cycle = schedule.cycles[index]
        stop = cycle["ph2_fall"] - EARLY
        t, v = window(time, residue, cycle["ph2_rise"], stop)
        figures[name] = measure.settling_time(t, v, cycle["ph2_rise"], BAND) * 1e9
    return figures


def start_levels(folder, schedule, measured, steps, columns=SETTLING_COLUMNS):
    """Residue at each ph2 rise, after the outputs ran open loop through the non-overlap gap."""
    data = waveforms(folder, columns)
    return {name: measure.sample(data["time"], data["residue"], schedule.cycles[index]["ph2_rise"])
            for index, (name, _, _) in zip(measured, steps)}


def gain_cycles(cycles):
    """Append one unread pair at D = 0, then a low and a high input in each forced region; the reads by index."""
    cycles += [(-GAIN_SPAN, AMPLIFY, 0), (GAIN_SPAN, AMPLIFY, 0)]
    reads = {}
    for decision in GAIN_DECISIONS:
        for side in (-1, 1):
            cycles.append((decision * VR / 4 + side * GAIN_SPAN, AMPLIFY, decision))
            reads[(decision, side)] = len(cycles) - 1
    return reads


def gain_job(folder, header, netlist, code):
    """Warm-up and the gain cycles alone."""
    cycles = warmup()
    reads = gain_cycles(cycles)
    schedule = Schedule(cycles)
    text = deck(f"residue gain, code {code}", header, netlist, code, schedule, GAIN_COLUMNS)
    return (folder, "gain", text), schedule, reads


def gain_readings(folder, schedule, reads, columns=GAIN_COLUMNS):
    """Input, held residue and both common modes at each read, and the output common mode of its ph1.

    The held residue is read just before the next stage's input switches open
    on ph2, once ph2e has opened its top plates. The switch charge of ph2 lands
    on the bottom-plate island and does not change the sampled charge.
    """
    data = waveforms(folder, columns)
    readings = {}
    for key, index in reads.items():
        cycle = schedule.cycles[index]
        at = cycle["ph2_fall"] - HELD_READ
        readings[key] = dict(vin=cycle["vin"], decision=cycle["code"],
                             sampling_outcm=measure.sample(data["time"], data["outcm"], cycle["ph1_fall"] - EARLY),
                             **{name: measure.sample(data["time"], data[name], at) for name in GAIN_COLUMNS})
    return readings


def outcm_error_mv(readings, level=VCM):
    """Largest distance of the output common mode from vcm over the reads of both phases, in mV."""
    levels = [reading[name] for reading in readings.values() for name in ("outcm", "sampling_outcm")]
    if not levels:
        raise measure.MeasureError("common mode: no reads")
    return max(abs(value - level) for value in levels) * 1e3


def region_gain_errors(readings):
    """Gain error of each forced region from its low and high read."""
    errors = {}
    for decision in sorted({decision for decision, _ in readings}):
        try:
            low, high = readings[(decision, -1)], readings[(decision, 1)]
        except KeyError:
            raise measure.MeasureError(f"gain: region D = {decision:+d} lacks a read") from None
        if low["decision"] != decision or high["decision"] != decision:
            raise measure.MeasureError(f"gain: a read of region D = {decision:+d} ran another decision")
        errors[decision] = measure.gain_error_pct(low["vin"], low["held"], high["vin"], high["held"])
    if not errors:
        raise measure.MeasureError("gain: no reads")
    return errors


# ---------------------------------------------------------------- search and corner

TRIM_CODES = Path(__file__).resolve().parent / "trim_codes.spice"


def recorded_pick(process, text=None):
    """The production code that trim_codes.spice holds for a process; the skewed ones take tt's."""
    text = TRIM_CODES.read_text() if text is None else text
    codes = {name: int(value) for name, value in
             re.findall(r"^\.param\s+trim_(tt|ss|ff)\s*=\s*(\d+)\s*$", text, re.MULTILINE)}
    if sorted(codes) != ["ff", "ss", "tt"] or any(not 0 <= code <= 7 for code in codes.values()):
        raise measure.MeasureError(f"{TRIM_CODES.name}: expected trim_tt, trim_ss and trim_ff from 0 to 7")
    return codes.get(process, codes["tt"])


def search_start(pick):
    """The recorded pick and its neighbours, inside the range."""
    return tuple(code for code in (pick - 1, pick, pick + 1) if 0 <= code <= 7)


def search(root, header, netlist, evaluate=None, start=(2, 3, 4)):
    """Worst settling over the search steps, at 1.2 V and 27 C, for the codes a walk visits.

    The walk runs the middle codes first, then the neighbours of the least
    found, until the least lies between two codes that ran or at an end of
    the range. The recorded sweeps show one minimum at every corner.
    """
    evaluate = evaluate or (lambda codes: search_round(root, header, netlist, codes))
    found = {}
    pending = list(start)
    while pending:
        found.update(evaluate(pending))
        best = min(found, key=found.get)
        pending = [code for code in (best - 1, best + 1) if 0 <= code <= 7 and code not in found]
    return found


def search_round(root, header, netlist, codes):
    jobs, plans = [], []
    for code in codes:
        job, schedule, measured = settling_job(root / f"search{code}", header, netlist,
                                               code, SEARCH_STEPS, SEARCH_STRETCH)
        jobs.append(job)
        plans.append((code, schedule, measured))
    ngspice.run_all(jobs)
    return {code: max(settling_figures(job[0], schedule, measured, SEARCH_STEPS).values())
            for job, (code, schedule, measured) in zip(jobs, plans)}


def corner_settling(root, header, netlist, code, steps=None, runs=2, starts=None, stretch=STRETCH,
                    readings=None):
    """Every settling step at this corner, the steps shared among a few runs.

    Where starts is a dictionary, the residue at each ph2 rise goes into it.
    Where readings is one, the first run also takes the gain reads into it.
    """
    steps = steps or settling_steps()
    jobs, plans = [], []
    for index in range(runs):
        chosen = steps[index::runs]
        gain = readings is not None and index == 0
        made = settling_job(root / f"steps{index}", header, netlist, code, chosen, stretch, gain=gain)
        jobs.append(made[0])
        plans.append((made[1], made[2], chosen, made[3] if gain else None))
    ngspice.run_all(jobs)
    figures = {}
    for job, (schedule, measured, chosen, reads) in zip(jobs, plans):
        columns = {**SETTLING_COLUMNS, **GAIN_COLUMNS} if reads is not None else SETTLING_COLUMNS
        figures.update(settling_figures(job[0], schedule, measured, chosen, columns))
        if starts is not None:
            starts.update(start_levels(job[0], schedule, measured, chosen, columns))
        if reads is not None:
            readings.update(gain_readings(job[0], schedule, reads, columns))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", help="write settling against code to this CSV")
    parser.add_argument("--codes", default="0,1,2,3,4,5,6,7", help="codes of the sweep, with commas")
    parser.add_argument("--resume", action="store_true",
                        help="keep the rows that ended well in the sweep file and run the other codes")
    parser.add_argument("--stretch", type=float, default=STRETCH * 1e9, help="amplify phase of the sweep, ns")
    parser.add_argument("--model", action="store_true",
                        help="take the code from the settling model at 1.2 V and 27 C instead of the search")
    arguments = parser.parse_args()

    env = ngspice.environment()
    root = Path(env["dir"])
    header = Path(env["header"]).read_text()
    netlist = env["netlist"]

    if arguments.sweep:
        if not 60 <= arguments.stretch <= 1000:
            raise SystemExit("--stretch must lie from 60 to 1000 ns")
        sweep(root, header, netlist, Path(arguments.sweep), sweep_codes(arguments.codes), env["corner"],
              arguments.stretch * 1e-9, resume=arguments.resume)
        return

    if arguments.model:
        # imported here because the model bench imports this file
        import model
        code, predicted, _, _ = model.model_pick(root / "model", header, netlist)
        for candidate, value in sorted(predicted.items()):
            print(f"model code {candidate}: {value:.2f} ns at 1.2 V, 27 C", file=sys.stderr)
    else:
        start = search_start(recorded_pick(env["process"]))
        searched = search(root, ngspice.search_header(header), netlist, start=start)
        code, _ = measure.worst(searched.items(), key=min)
        for candidate, value in sorted(searched.items()):
            print(f"search code {candidate}: {value:.2f} ns", file=sys.stderr)

    starts, readings = {}, {}
    figures = corner_settling(root, header, netlist, code, starts=starts, readings=readings)
    start_name, start_level = measure.worst({name: abs(value) for name, value in starts.items()})
    worst_name, worst_value = measure.worst(figures)
    gain_errors = region_gain_errors(readings)
    worst_region, gain_error = measure.worst(gain_errors.items())

    for name, value in sorted(figures.items()):
        print(f"step {name}: {value:.2f} ns", file=sys.stderr)
    for (decision, side), reading in sorted(readings.items()):
        print(f"gain read D {decision:+d} vin {reading['vin']:+.3f} V: held {reading['held']:+.5f} V, "
              f"output cm {reading['outcm']:.4f} V ({reading['sampling_outcm']:.4f} V in ph1), "
              f"summing cm {reading['sumcm']:.4f} V", file=sys.stderr)
    for decision, value in gain_errors.items():
        print(f"gain error D {decision:+d}: {value:.4f} %", file=sys.stderr)
    print(f"worst step {worst_name}, worst gain region D {worst_region:+d}, "
          f"largest residue at ph2 rise {start_name}", file=sys.stderr)
    print(f"trim_code = {code}")
    print(f"settling_ns = {worst_value:.3f}")
    print(f"amplify_start_mv = {start_level * 1e3:.2f}")
    print(f"gain_error_pct = {gain_error:.4f}")
    print(f"outcm_error_mv = {outcm_error_mv(readings):.2f}")
    for decision, value in gain_errors.items():
        print(f"gain_error_{region_name(decision)}_pct = {value:.4f}")


def region_name(decision):
    return f"d{'m' if decision < 0 else 'p' if decision > 0 else ''}{abs(decision)}"


def sweep_codes(text):
    try:
        codes = [int(field) for field in text.split(",")]
    except ValueError:
        raise SystemExit(f"--codes: {text} is not a list of codes") from None
    if not codes or any(not 0 <= code <= 7 for code in codes) or len(set(codes)) != len(codes):
        raise SystemExit(f"--codes: {text} must name distinct codes from 0 to 7")
    return codes


def sweep(root, header, netlist, target, codes, corner, stretch=STRETCH, resume=False):
    """Settling against code at this corner, every step, a row written as each code ends.

    A failed code keeps its row with the reason, so a long sweep that stops
    early still leaves what it found. With resume, the rows that ended well
    in a file made at the same corner and stretch are kept and only the
    other codes run.
    """
    names = [name for name, _, _ in settling_steps()]
    fields = ["code", "settling_ns", "worst_step"] + [f"{name}_ns" for name in names] + ["status"]
    title = (f"# settling against trim code at {corner}, "
             f"made by benches/residue.py --sweep (make trim-sweep), "
             f"amplify phase {stretch * 1e9:.0f} ns")
    kept = earlier_rows(target, title, fields, codes) if resume else {}
    target.parent.mkdir(parents=True, exist_ok=True)
    succeeded = len(kept)
    with open(target, "w", newline="") as handle:
        handle.write(title + "\n")
        writer = csv.DictWriter(handle, fieldnames=fields, restval="")
        writer.writeheader()
        handle.flush()
        for code in codes:
            if code in kept:
                writer.writerow(kept[code])
                handle.flush()
                print(f"code {code}: {kept[code]['settling_ns']} (kept)", file=sys.stderr)
                continue
            row = {"code": code}
            try:
                figures = corner_settling(root / f"code{code}", header, netlist, code, stretch=stretch)
                name, value = measure.worst(figures)
                row.update(settling_ns=f"{value:.3f}", worst_step=name, status="ok")
                row.update({f"{step}_ns": f"{figures[step]:.3f}" for step in names})
                succeeded += 1
            except (ngspice.SimulationError, measure.MeasureError) as failure:
                row.update(status=f"failed: {failure}")
            writer.writerow(row)
            handle.flush()
            print(f"code {code}: {row.get('settling_ns') or row['status']}", file=sys.stderr)
    print(f"sweep_codes = {succeeded}")


def earlier_rows(target, title, fields, codes):
    """Rows that ended well in an earlier sweep file of the same corner and stretch, by code."""
    try:
        lines = Path(target).read_text().splitlines()
    except FileNotFoundError:
        return {}
    if not lines or lines[0] != title:
        raise SystemExit(f"--resume: {target} was made at another corner or stretch")
    rows = list(csv.DictReader(lines[1:]))
    kept = {}
    for row in rows:
        if list(row) != fields or None in row.values():
            raise SystemExit(f"--resume: {target} has a garbled row: {row}")
        if row["status"] == "ok" and int(row["code"]) in codes:
            kept[int(row["code"])] = row
    return kept


if __name__ == "__main__":
    main()
