#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cm_tail.py : residue tail against an ideal output-CM servo
# ------------------------------------------------------------------------------
import argparse
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402
import residue  # noqa: E402
import waves  # noqa: E402
from mdacbench import EARLY, EDGE  # noqa: E402

STEPS    = ("fs_up", "fs_down")
ENDS     = (0, 7)          # trim codes run beside the corner's pick
STRETCH  = 150e-9          # amplify phase of the tail records, before and after
AFTER    = 15e-9           # tail read from here after ph2 rise
BAR      = 0.01            # % of final value
PITCH    = 0.5e-9          # output CM record
CORNERS  = ("tt", "ss_cold", "ss_hot", "ff_hot")

COLUMNS = {"residue": "v(outp)-v(outn)", "outcm": "(v(outp)+v(outn))/2"}

# Scratch deck only: an ideal servo that holds the output common mode at the
# level the product run settles to, in the measured amplify phases alone.
# Each source sinks 50 mS x (cm - level) from its output, a pure common-mode
# current. It is off through the warm-up and the other cycles, where it
# would train the SC CMFB to a level that runs the outputs into a rail in
# ph1, and it carries no current once settled.
SERVO = """* ideal output-CM servo in the measured amplify phases, diagnostic only
Vservo servo 0 {enable}
Bcmp outp 0 i = {gm} * ((v(outp) + v(outn)) / 2 - {level:.5f}) * v(servo)
Bcmn outn 0 i = {gm} * ((v(outp) + v(outn)) / 2 - {level:.5f}) * v(servo)"""
SERVO_GM = 0.05

FIELDS = ["corner", "code", "step", "settling_ns", "servo_settling_ns", "tail_pct", "tail_at_ns",
          "final_shift_pct", "servo_level_v", "result", "status"]
OUTCM_FIELDS = ["corner", "code", "step", "time_ns", "outcm_v"]


# ---------------------------------------------------------------- measurement

def tail_pct(time, product, servo_time, servo, start, stop, after=AFTER):
    """Largest |product - servo| from start + after to stop, in % of the product's final value.

    Each residue is taken against its own final value (the value at stop), so
    that a shift of the static gain with the servo's common mode does not
    count as tail. Returns (tail in %, its time after start, final shift in %).
    """
    if not start + after < stop:
        raise measure.MeasureError("tail: the window ends before the tail is read")
    begin = start + after
    t, p = residue.window(time, product, begin, stop)
    ts, s = residue.window(servo_time, servo, begin, stop)
    final, servo_final = p[-1], s[-1]
    if final == 0:
        raise measure.MeasureError("tail: final value is zero")
    grid = numpy.union1d(t, ts)
    error = (numpy.interp(grid, t, p) - final) - (numpy.interp(grid, ts, s) - servo_final)
    worst = int(numpy.argmax(numpy.abs(error)))
    scale = 100.0 / abs(final)
    return abs(error[worst]) * scale, grid[worst] - start, (final - servo_final) * scale


def verdict(value, bar=BAR):
    return "pass" if value <= bar else "fail"


# ---------------------------------------------------------------- runs

def corner_pick(text, corner):
    """The pick of this corner from 'tt=2,ss_cold=2,...'."""
    picks = {}
    for field in text.split(","):
        name, _, code = field.partition("=")
        try:
            picks[name.strip()] = int(code)
        except ValueError:
            raise SystemExit(f"--picks: {field} is not corner=code") from None
    if corner not in picks or not 0 <= picks[corner] <= 7:
        raise SystemExit(f"--picks: no code from 0 to 7 for {corner} in {text}")
    return picks[corner]


def chosen_steps():
    steps = [step for step in residue.settling_steps() if step[0] in STEPS]
    if tuple(name for name, _, _ in steps) != STEPS:
        raise measure.MeasureError("steps: the residue bench no longer has " + ", ".join(STEPS))
    return steps


def settled_level(data, schedule, measured):
    """Output common mode at the end of the measured windows, averaged."""
    levels = [measure.sample(data["time"], data["outcm"], schedule.cycles[index]["ph2_fall"] - EARLY)
              for index in measured]
    return sum(levels) / len(levels)


def servo_lines(schedule, measured, level):
    """Servo text, enabled from ph2 rise to ph2 fall of each measured cycle."""
    points = [(0.0, 0)]
    for index in measured:
        cycle = schedule.cycles[index]
        points += [(cycle["ph2_rise"], 0), (cycle["ph2_rise"] + EDGE, 1),
                   (cycle["ph2_fall"], 1), (cycle["ph2_fall"] + EDGE, 0)]
    enable = "pwl(" + " ".join(f"{t:.4e} {v}" for t, v in points) + ")"
    return SERVO.format(enable=enable, gm=SERVO_GM, level=level)


def code_run(root, header, netlist, code, kind, level=None):
    steps = chosen_steps()
    folder = root / f"code{code}_{kind}"
    job, schedule, measured = residue.settling_job(folder, header, netlist, code, steps, STRETCH, COLUMNS)
    if level is not None:
        job, schedule, measured = residue.settling_job(folder, header, netlist, code, steps, STRETCH, COLUMNS,
                                                       servo_lines(schedule, measured, level))
    ngspice.run(*job)
    figures = residue.settling_figures(job[0], schedule, measured, steps, COLUMNS)
    return figures, residue.waveforms(job[0], COLUMNS), schedule, measured


def code_pair(root, header, netlist, code, pool):
    """Product run, then the servo run held at the product's settled level."""
    product = pool.submit(code_run, root, header, netlist, code, "product").result()
    level = settled_level(*product[1:])
    servo = pool.submit(code_run, root, header, netlist, code, "servo", level).result()
    return product, servo, level


def code_rows(corner, code, product, servo, level):
    """Rows and output CM of both steps of one code."""
    figures, data, schedule, measured = product
    servo_figures, servo_data, _, _ = servo
    rows, outcm = [], []
    for index, (name, _, _) in zip(measured, chosen_steps()):
        cycle = schedule.cycles[index]
        start, stop = cycle["ph2_rise"], cycle["ph2_fall"] - EARLY
        value, at, shift = tail_pct(data["time"], data["residue"], servo_data["time"], servo_data["residue"],
                                    start, stop)
        rows.append(dict(corner=corner, code=code, step=name, settling_ns=f"{figures[name]:.3f}",
                         servo_settling_ns=f"{servo_figures[name]:.3f}", tail_pct=f"{value:.4f}",
                         tail_at_ns=f"{at * 1e9:.2f}", final_shift_pct=f"{shift:.4f}",
                         servo_level_v=f"{level:.4f}", result=verdict(value), status="ok"))
        span = int((stop - start) / PITCH + 1e-6) * PITCH
        for t, v in waves.thinned(data["time"], data["outcm"], start, start + span, PITCH):
            outcm.append(dict(corner=corner, code=code, step=name, time_ns=f"{(t - start) * 1e9:.1f}",
                              outcm_v=f"{v:.5f}"))
    return rows, outcm


def write_rows(target, title, fields, rows):
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    with open(target, "w", newline="") as handle:
        handle.write(title + "\n")
        writer = csv.DictWriter(handle, fieldnames=fields, restval="")
        writer.writeheader()
        writer.writerows(rows)


def bench(part, picks):
    env = ngspice.environment()
    root = Path(env["dir"])
    header = Path(env["header"]).read_text()
    netlist = env["netlist"]
    corner = env["corner"]
    kind = waves.netlist_kind(netlist)
    codes = list(dict.fromkeys([ENDS[0], corner_pick(picks, corner), ENDS[1]]))

    # Products first and each servo run as its product ends, so that the
    # six runs fill two cores in three rounds.
    workers = int(os.environ.get("BUDSET_JOBS", "2"))
    with ThreadPoolExecutor(max_workers=workers) as pool, ThreadPoolExecutor(max_workers=len(codes)) as chains:
        pairs = {code: chains.submit(code_pair, root, header, netlist, code, pool) for code in codes}
        outcomes = {}
        for code, pair in pairs.items():
            try:
                outcomes[code] = code_rows(corner, code, *pair.result())
            except (ngspice.SimulationError, measure.MeasureError) as failure:
                outcomes[code] = failure

    rows, outcm, failed = [], [], 0
    for code in codes:
        if isinstance(outcomes[code], Exception):
            failed += 1
            reason = str(outcomes[code]).replace(",", ";")
            found = [dict(corner=corner, code=code, step=name, status=f"failed: {reason}") for name in STEPS]
            levels = []
        else:
            found, levels = outcomes[code]
        rows += found
        outcm += levels
        for row in found:
            print(f"code {row['code']} {row['step']}: tail {row.get('tail_pct') or row['status']}", file=sys.stderr)

    part = Path(part)
    write_rows(part / "rows.csv", f"# {corner}, {kind}", FIELDS, rows)
    write_rows(part / "outcm.csv", f"# {corner}, {kind}", OUTCM_FIELDS, outcm)
    measured = [float(row["tail_pct"]) for row in rows if row["status"] == "ok"]
    if measured:
        print(f"tail_worst_pct = {max(measured):.4f}")
    if failed:
        raise SystemExit(f"cm_tail: {failed} of {len(codes)} codes failed")


# ---------------------------------------------------------------- records

def read_part(path, fields):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise measure.MeasureError(f"{path}: no title line")
    rows = list(csv.DictReader(lines[1:]))
    if not rows or any(list(row) != fields or None in row.values() for row in rows):
        raise measure.MeasureError(f"{path}: garbled or empty")
    return lines[0][2:].split(", ", 1)[1], rows


def merge(rows_target, outcm_target, origin, parts):
    """Join the corners' parts into the two records, corners in the usual order."""
    kinds, rows, outcm = set(), [], []
    for part in parts:
        if not (Path(part) / "rows.csv").exists():
            rows += [dict(corner=Path(part).name, code="", step=name,
                          status="failed: the corner wrote no rows, see its signoff log") for name in STEPS]
            continue
        kind, found = read_part(Path(part) / "rows.csv", FIELDS)
        kinds.add(kind)
        rows += found
        try:
            _, levels = read_part(Path(part) / "outcm.csv", OUTCM_FIELDS)
            outcm += levels
        except measure.MeasureError:
            # a corner whose every code failed has no levels
            pass
    if len(kinds) > 1:
        raise measure.MeasureError("merge: parts of different netlists: " + "; ".join(sorted(kinds)))
    kind = kinds.pop() if kinds else "no netlist ran"
    order = {corner: index for index, corner in enumerate(CORNERS)}
    rows.sort(key=lambda row: order.get(row["corner"], len(order)))
    outcm.sort(key=lambda row: order.get(row["corner"], len(order)))
    write_rows(rows_target, f"# residue tail against an ideal output-CM servo, {kind}, fs_up and fs_down, "
               f"tail = largest |product - servo| from {AFTER * 1e9:.0f} ns after ph2 rise, each against its "
               f"own final value, in % of final, bar {BAR}%, made by benches/cm_tail.py ({origin})",
               FIELDS, rows)
    write_rows(outcm_target, f"# output common mode from ph2 rise without the servo, {kind}, every "
               f"{PITCH * 1e9:.1f} ns, made by benches/cm_tail.py ({origin})", OUTCM_FIELDS, outcm)
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--part", help="folder for this corner's rows, run by signoff")
    parser.add_argument("--picks", default="tt=3,ss_cold=2,ss_hot=2,ff_hot=5", help="corner=code, with commas")
    parser.add_argument("--merge", nargs="+", metavar=("ROWS OUTCM ORIGIN", "PART"),
                        help="join the corners' parts into the two CSVs")
    arguments = parser.parse_args()
    if arguments.merge:
        if len(arguments.merge) < 4:
            raise SystemExit("--merge: ROWS OUTCM ORIGIN and at least one part")
        try:
            rows = merge(*arguments.merge[:3], arguments.merge[3:])
        except (OSError, measure.MeasureError) as failure:
            raise SystemExit(f"cm_tail: {failure}")
        if any(row["status"] != "ok" for row in rows):
            raise SystemExit("cm_tail: a run failed, see its row")
        return
    if not arguments.part:
        raise SystemExit("--part or --merge is needed")
    bench(arguments.part, arguments.picks)


if __name__ == "__main__":
    main()
