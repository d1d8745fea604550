#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py : settling model against the transistors, and its trim pick
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import measure  # noqa: E402
import modelblocks  # noqa: E402
import ngspice  # noqa: E402
import residue  # noqa: E402
import mdac_model  # noqa: E402
from mdacbench import DECISION, EDGE, NEXT_STAGE, VR  # noqa: E402

FULL_SCALE_STEPS = [step for step in residue.settling_steps() if step[0] in ("fs_up", "fs_down")]
CODES = range(8)
STRETCH = residue.STRETCH


def model_settling(base, r_f, steps):
    """Settling (ns, from ph2 rise) of every step for every code.

    The model's time starts as the trim switch closes, half an edge after
    ph2 starts to rise.
    """
    found = {}
    for code in CODES:
        mdac = base.with_trim(r_f[code])
        figures = mdac_model.stage_settling(mdac, [(name, target) for name, _, target in steps], VR, STRETCH)
        found[code] = {name: (value + EDGE / 2) * 1e9 for name, value in figures.items()}
    return found


def model_parameters(root, header, netlist):
    return modelblocks.parameters(root, header, netlist, NEXT_STAGE.read_text(), DECISION)


def model_pick(root, header, netlist):
    """Production code from the model, with the blocks at the corner's process, 1.2 V and 27 C."""
    base, r_f = model_parameters(root, ngspice.search_header(header), netlist)
    settling = model_settling(base, r_f, residue.settling_steps())
    code, worst = mdac_model.pick_code(settling)
    return code, worst, base, r_f


def transistor_full_scale(root, header, netlist):
    """Worst of the two full-scale steps at every code, by the residue bench's own measurement."""
    jobs, plans = [], []
    for code in CODES:
        job, schedule, measured = residue.settling_job(root / f"fs{code}", header, netlist, code,
                                                       FULL_SCALE_STEPS, STRETCH)
        jobs.append(job)
        plans.append((code, schedule, measured))
    ngspice.run_all(jobs)
    return {code: residue.settling_figures(job[0], schedule, measured, FULL_SCALE_STEPS)
            for job, (code, schedule, measured) in zip(jobs, plans)}


def static_figures(base, r_f, temperature):
    """Loop margin (worst code), OTA gain, static gain error and sampling kT/C of the model."""
    margins = [mdac_model.phase_margin(base.with_trim(r_f[code]))[0] for code in CODES]
    gain = mdac_model.dc_gain(base)
    return {"phase_margin_deg": min(margins), "dc_gain_db": 20 * math.log10(gain),
            "gain_error_pct": abs(mdac_model.gain_error_pct(base, gain)),
            "ktc_uvrms": mdac_model.ktc_noise(base, temperature) * 1e6}


def agreement(model, transistors):
    """Worst |model - transistor| / transistor in percent over the codes, and its code."""
    errors = {}
    for code in transistors:
        if code not in model:
            raise measure.MeasureError(f"agreement: the model has no code {code}")
        measured = max(transistors[code].values())
        errors[code] = 100 * abs(max(model[code].values()) - measured) / measured
    if not errors:
        raise measure.MeasureError("agreement: no codes")
    return measure.worst(errors)


def describe(base, r_f):
    ota = base.ota
    rows = [("gm1", ota.gm1 * 1e3, "mS"), ("g1", ota.g1 * 1e6, "uS"), ("c1", ota.c1 * 1e15, "fF"),
            ("i1", ota.i1 * 1e6, "uA"), ("cc", ota.cc * 1e15, "fF"), ("rz", ota.rz / 1e3, "kohm"),
            ("c_bridge", ota.c_bridge * 1e15, "fF"), ("gm2", ota.gm2 * 1e3, "mS"),
            ("g2", ota.g2 * 1e6, "uS"), ("c_out", ota.c_out * 1e15, "fF"), ("i2", ota.i2 * 1e6, "uA"),
            ("gm_cascode", ota.gm_cascode * 1e3, "mS"), ("c_cascode", ota.c_cascode * 1e15, "fF"),
            ("c_z", ota.c_z * 1e15, "fF"),
            ("c_unit", base.c_unit * 1e15, "fF"), ("c_f", base.c_f * 1e15, "fF"),
            ("c_x", base.c_x * 1e15, "fF"), ("c_plate", base.c_plate * 1e15, "fF"),
            ("c_fplate", base.c_fplate * 1e15, "fF"), ("c_sense", base.c_sense * 1e15, "fF"),
            ("r_load", base.r_load / 1e3, "kohm"), ("c_load", base.c_load * 1e15, "fF")]
    rows += [(f"r_dac{k}", r / 1e3, "kohm") for k, r in enumerate(base.r_dac)]
    rows += [(f"r_zero{k}", r / 1e3, "kohm") for k, r in enumerate(base.notes["r_zero"])]
    rows += [(f"r_f{code}", r_f[code] / 1e3, "kohm") for code in CODES]
    rows += [(f"dq_{row}/dv_{column}", value * 1e15, "fF") for row, column, value in base.couplings]
    for name, value, unit in rows:
        print(f"model {name:9s} {value:10.3f} {unit}", file=sys.stderr)


# ---------------------------------------------------------------- recorded sweeps and picks

SWEEP_FIELDS = ["code", "r_f_kohm", "model_settling_ns", "model_worst_step", "transistor_settling_ns",
                "transistor_worst_step", "model_fs_ns", "transistor_fs_ns", "status"]
PICK_FIELDS = ["corner", "model_code", "search_code", "model_pick_settling_ns", "search_pick_settling_ns",
               "difference_pct", "status"]


def transistor_sweep(path):
    """Rows of a trim sweep CSV by code, all eight codes, each ok or failed."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise measure.MeasureError(f"{path}: no transistor sweep") from None
    if not lines or not lines[0].startswith("# settling against trim code"):
        raise measure.MeasureError(f"{path}: not a trim sweep")
    rows = {}
    for row in csv.DictReader(lines[1:]):
        try:
            code = int(row["code"])
            if row["status"] == "ok":
                float(row["settling_ns"]), float(row["fs_up_ns"]), float(row["fs_down_ns"])
        except (KeyError, TypeError, ValueError):
            raise measure.MeasureError(f"{path}: garbled row {row}") from None
        rows[code] = row
    if sorted(rows) != list(CODES):
        raise measure.MeasureError(f"{path}: codes {sorted(rows)}, expected 0 to 7")
    return rows


def sweep_rows(model, r_f, transistors):
    """One row a code: model and transistor worst step, and both full-scale figures."""
    rows = []
    for code in CODES:
        name, value = measure.worst(model[code])
        fs = max(model[code]["fs_up"], model[code]["fs_down"])
        row = dict(code=code, r_f_kohm=f"{r_f[code] / 1e3:.3f}", model_settling_ns=f"{value:.3f}",
                   model_worst_step=name, model_fs_ns=f"{fs:.3f}")
        measured = transistors[code]
        if measured["status"] == "ok":
            row.update(transistor_settling_ns=measured["settling_ns"], transistor_worst_step=measured["worst_step"],
                       transistor_fs_ns=f"{max(float(measured['fs_up_ns']), float(measured['fs_down_ns'])):.3f}",
                       status="ok")
        else:
            row.update(status=measured["status"])
        rows.append(row)
    return rows


def write_csv(path, title, fields, rows, notes=()):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(title + "\n")
        for note in notes:
            handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=fields, restval="")
        writer.writeheader()
        writer.writerows(rows)


def pick_row(corner, model_code, search_code, transistors):
    """The two picks and their settling at the corner, from the recorded transistor sweep."""
    row = dict(corner=corner, model_code=model_code, search_code=search_code)
    chosen = [transistors[model_code], transistors[search_code]]
    if any(entry["status"] != "ok" for entry in chosen):
        row["status"] = "failed: a picked code has no transistor figure in the sweep"
        return row
    model_value, search_value = (float(entry["settling_ns"]) for entry in chosen)
    difference = 100 * (model_value - search_value) / search_value
    row.update(model_pick_settling_ns=f"{model_value:.3f}", search_pick_settling_ns=f"{search_value:.3f}",
               difference_pct=f"{difference:.2f}", status="ok")
    return row


def merge_picks(target, parts):
    rows = []
    for part in parts:
        lines = Path(part).read_text().splitlines()
        found = list(csv.DictReader(lines[1:]))
        if len(found) != 1 or list(found[0]) != PICK_FIELDS:
            raise measure.MeasureError(f"{part}: expected one pick row")
        rows.append(found[0])
    order = {"tt": 0, "ss_cold": 1, "ss_hot": 2, "ff_hot": 3}
    rows.sort(key=lambda row: order.get(row["corner"], 9))
    write_csv(target, "# trim code picked by the model and by the transistor search at each corner's process, "
              "1.2 V and 27 C, settling of each at the corner from runs/trim_sweep_<corner>.csv (extracted MDAC), "
              "made by benches/model.py --pick (make picks)", PICK_FIELDS, rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-transistors", action="store_true", help="model only, for quick looks")
    parser.add_argument("--sweep", help="write model and transistor settling against code to this CSV")
    parser.add_argument("--pick", help="write the model's and the search's pick at this corner to this CSV")
    parser.add_argument("--transistors", help="the corner's recorded trim sweep CSV, for --sweep and --pick")
    parser.add_argument("--merge-picks", nargs="+", metavar=("TARGET", "PART"), help="join pick rows into one CSV")
    arguments = parser.parse_args()
    if arguments.merge_picks:
        merge_picks(arguments.merge_picks[0], arguments.merge_picks[1:])
        return
    env = ngspice.environment()
    root = Path(env["dir"])
    header = Path(env["header"]).read_text()
    netlist = env["netlist"]

    if arguments.pick:
        recorded = transistor_sweep(arguments.transistors)
        model_code, predicted, _, _ = model_pick(root / "pick", header, netlist)
        searched = residue.search(root / "search", ngspice.search_header(header), netlist)
        search_code, _ = measure.worst(searched.items(), key=min)
        for code, value in sorted(predicted.items()):
            print(f"model code {code}: {value:.2f} ns at 1.2 V, 27 C", file=sys.stderr)
        for code, value in sorted(searched.items()):
            print(f"search code {code}: {value:.2f} ns at 1.2 V, 27 C", file=sys.stderr)
        row = pick_row(env["corner"], model_code, search_code, recorded)
        write_csv(arguments.pick, "# one corner's picks, made by benches/model.py --pick", PICK_FIELDS, [row])
        print(f"model_code = {model_code}")
        print(f"search_code = {search_code}")
        return

    base, r_f = model_parameters(root / "blocks", header, netlist)
    if arguments.sweep:
        recorded = transistor_sweep(arguments.transistors)
        settling = model_settling(base, r_f, residue.settling_steps())
        summary = static_figures(base, r_f, float(env["temp"]))
        write_csv(arguments.sweep, f"# settling against trim code at {env['corner']}, model (block runs at the "
                  f"corner) and extracted MDAC transistors ({arguments.transistors}), made by "
                  f"benches/model.py --sweep (make sweeps)", SWEEP_FIELDS, sweep_rows(settling, r_f, recorded),
                  notes=[f"model {name} = {value:.4g}" for name, value in summary.items()])
        print(f"sweep_codes = {len(CODES)}")
        return
    describe(base, r_f)
    for code in CODES:
        margin, crossing = mdac_model.phase_margin(base.with_trim(r_f[code]))
        print(f"model code {code}: loop phase margin {margin:.1f} deg at {crossing / 1e6:.1f} MHz", file=sys.stderr)
    for name, value in static_figures(base, r_f, float(env["temp"])).items():
        print(f"model_{name} = {value:.4g}")
    model = model_settling(base, r_f, FULL_SCALE_STEPS)
    for code in CODES:
        print(f"model code {code}: " + ", ".join(f"{n} {v:.2f} ns" for n, v in model[code].items()),
              file=sys.stderr)
    if arguments.no_transistors:
        return
    transistors = transistor_full_scale(root / "transistors", header, netlist)
    for code in CODES:
        print(f"transistors code {code}: "
              + ", ".join(f"{n} {v:.2f} ns" for n, v in transistors[code].items()), file=sys.stderr)
    worst_code, error = agreement(model, transistors)
    print(f"worst agreement at code {worst_code}", file=sys.stderr)
    print(f"model_error_pct = {error:.2f}")


if __name__ == "__main__":
    main()
