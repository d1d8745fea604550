#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py : datasheet plots from the recorded CSVs
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import re
import textwrap
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "budset.limits.toml"
SCRIPT = "doc/plot_datasheet.py"
SIZE   = (8.0, 5.0)    # inches at 100 dpi
DPI    = 100

STEP_FIGURES = re.compile(r"^(\S+): final (\S+) V, settling to (\S+)% in (\S+) ns$")
LOOP_FIGURES = re.compile(r"^phase margin (\S+) deg at a crossover of (\S+) MHz$")
RUN = re.compile(r" at (\w+), trim code (\d)\b")
LOOP_COLUMNS = ("freq_hz", "loop_db", "loop_deg", "ota_db", "ota_deg")
SWEEP_COLUMNS = ("code", "r_f_kohm", "model_settling_ns", "model_worst_step", "transistor_settling_ns",
                 "transistor_worst_step", "model_fs_ns", "transistor_fs_ns", "status")
SWEEP_NUMBERS = ("r_f_kohm", "model_settling_ns", "transistor_settling_ns", "model_fs_ns", "transistor_fs_ns")
PICK_COLUMNS = ("corner", "model_code", "search_code", "model_pick_settling_ns", "search_pick_settling_ns",
                "status")
CODES = range(8)


class DataError(ValueError):
    pass


# ---------------------------------------------------------------- reading

def record(path, columns=None):
    """Title (first line), other comment lines and rows of a recorded CSV."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DataError(f"{path}: {error.strerror or error}") from None
    if not lines or not lines[0].startswith("# "):
        raise DataError(f"{path}: the first line must be a comment naming the command that made it")
    comments = [line[2:].strip() for line in lines[1:] if line.startswith("#")]
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if len(body) < 2:
        raise DataError(f"{path}: no rows")

    reader = csv.DictReader(body)
    missing = [name for name in columns or () if name not in reader.fieldnames]
    if missing:
        raise DataError(f"{path}: no column " + ", ".join(missing))
    rows = []
    for number, row in enumerate(reader, 2):
        if None in row or None in row.values():
            raise DataError(f"{path}: row {number} does not match the header")
        rows.append(row)
    return lines[0][2:].strip(), comments, rows


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"{where}: '{text}' is not finite")
    return value


def code_of(text, where):
    value = number(text, where)
    if value != int(value) or int(value) not in CODES:
        raise DataError(f"{where}: '{text}' is not a trim code")
    return int(value)


def data_kind(title, path):
    """Where the transistor figures come from, as the generator's line says."""
    text = title.lower()
    if "extracted" in text:
        return "extracted layout"
    if "schematic" in text:
        return "schematic"
    raise DataError(f"{path}: the first line does not say whether the schematic or the extracted layout ran")


def run_of(title, path):
    found = RUN.search(title)
    if not found:
        raise DataError(f"{path}: the first line names no corner and trim code")
    return f"at {found.group(1)}, trim code {found.group(2)}"


def read_steps(path):
    title, comments, rows = record(path, ["time_ns"])
    names = [name[:-2] for name in rows[0] if name.endswith("_v")]
    if not names:
        raise DataError(f"{path}: no step columns")
    figures, bands = {}, set()
    for line in comments:
        found = STEP_FIGURES.match(line)
        if found:
            figures[found.group(1)] = (number(found.group(2), path), number(found.group(4), path))
            bands.add(number(found.group(3), path))
    missing = [name for name in names if name not in figures]
    if missing:
        raise DataError(f"{path}: no final value and settling time for " + ", ".join(missing))
    if len(bands) != 1:
        raise DataError(f"{path}: the steps were measured to different bands")

    time = [number(row["time_ns"], f"{path}: time") for row in rows]
    if any(right <= left for left, right in zip(time, time[1:])):
        raise DataError(f"{path}: time does not increase")
    steps = {}
    for name in names:
        values = [number(row[f"{name}_v"], f"{path}: {name}") for row in rows]
        final, settling = figures[name]
        if abs(values[-1] - final) > 1e-6:
            raise DataError(f"{path}: {name} ends at {values[-1]} V, its final value is {final} V")
        if final == 0:
            raise DataError(f"{path}: {name} has a final value of zero")
        steps[name] = dict(time=time[:-1], residue=values[:-1], final=final, settling_ns=settling)
    return dict(title=title, kind=data_kind(title, path), run=run_of(title, path), band_pct=bands.pop(),
                steps=steps)


def read_loop(path):
    title, comments, rows = record(path, LOOP_COLUMNS)
    found = next((LOOP_FIGURES.match(line) for line in comments if LOOP_FIGURES.match(line)), None)
    if not found:
        raise DataError(f"{path}: no phase margin line")
    loop = {name: [number(row[name], f"{path}: {name}") for row in rows] for name in LOOP_COLUMNS}
    if any(right <= left for left, right in zip(loop["freq_hz"], loop["freq_hz"][1:])):
        raise DataError(f"{path}: frequency does not increase")
    return dict(title=title, kind=data_kind(title, path), run=run_of(title, path),
                margin=number(found.group(1), path),
                crossover=number(found.group(2), path) * 1e6, **loop)


def read_sweep(path):
    """Settling against code; a figure that is missing or of a failed code reads None, a gap."""
    title, _, rows = record(path, SWEEP_COLUMNS)
    codes = {}
    for number_, row in enumerate(rows, 2):
        where = f"{path}: row {number_}"
        code = code_of(row["code"], where)
        if code in codes:
            raise DataError(f"{where}: code {code} again")
        status = row["status"].strip()
        if status != "ok" and not status.startswith("failed"):
            raise DataError(f"{where}: status '{status}' is neither ok nor failed")
        figures = {name: number(row[name], f"{where}: {name}") if row[name].strip() else None
                   for name in SWEEP_NUMBERS}
        if status == "ok" and None in (figures["model_settling_ns"], figures["transistor_settling_ns"]):
            raise DataError(f"{where}: status ok without both settling times")
        codes[code] = dict(status=status, **figures)
    missing = [code for code in CODES if code not in codes]
    if missing:
        raise DataError(f"{path}: no row for code " + ", ".join(map(str, missing)))
    return dict(title=title, kind=data_kind(title, path), codes=codes)


def read_picks(path):
    title, _, rows = record(path, PICK_COLUMNS)
    picks = {}
    for number_, row in enumerate(rows, 2):
        where = f"{path}: row {number_}"
        corner = row["corner"].strip()
        if not corner or corner in picks:
            raise DataError(f"{where}: corner '{corner}' empty or again")
        picks[corner] = {name: code_of(row[name], f"{where}: {name}") if row[name].strip() else None
                         for name in ("model_code", "search_code")}
    return dict(title=title, picks=picks)


def limit(row, bound):
    """A bound of a row of the locked limits, read so that it is given only once."""
    try:
        specs = tomllib.loads(LIMITS.read_text())["spec"]
        return float(next(spec for spec in specs if spec["name"] == row)[bound])
    except (OSError, KeyError, StopIteration, tomllib.TOMLDecodeError, ValueError):
        raise DataError(f"{LIMITS}: no {bound} of row {row}") from None


# ---------------------------------------------------------------- drawing

def none_or(code):
    return "none" if code is None else code


def pyplot():
    # matplotlib is imported only to draw, so that the reader tests run where
    # only pytest is installed, as in CI
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def sign(figure, sources, lines):
    """Name the script, the CSVs and the run in small print at the bottom."""
    named = ", ".join(dict.fromkeys(map(str, sources)))
    text = [f"drawn by {SCRIPT} from {named}"] + lines
    wrapped = [part for line in text for part in textwrap.wrap(line, 190)]
    figure.text(0.01, 0.012, "\n".join(wrapped), fontsize=6, color="dimgrey", va="bottom")


def draw_steps(target, path):
    data = read_steps(path)
    band = data["band_pct"]
    settling_limit = limit("settling", "max")
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)

    for name, step in data["steps"].items():
        error = [abs(v - step["final"]) / abs(step["final"]) * 100 for v in step["residue"]]
        error = [value if value > 0 else math.nan for value in error]
        line, = axes.semilogy(step["time"], error, linewidth=1.1,
                              label=f"{name}, final {step['final']:+.4f} V, settles in {step['settling_ns']:.1f} ns")
        axes.plot([step["settling_ns"]], [band], "o", color=line.get_color(), markersize=5)

    axes.axhline(band, color="black", linewidth=0.8, linestyle="--")
    axes.text(1, band * 1.25, f"{band:g}% band", fontsize=8)
    axes.axvline(settling_limit, color="tab:red", linewidth=0.9)
    axes.text(settling_limit + 0.5, 100, f"limit {settling_limit:g} ns", fontsize=8, color="tab:red")
    axes.set_xlim(0, max(max(step["time"]) for step in data["steps"].values()))
    axes.set_ylim(1e-4, 300)
    axes.set_xlabel("time from ph2 rise (ns)")
    axes.set_ylabel("|residue - final| / |final| (%)")
    axes.set_title(f"Residue settling {data['run']}, differential output, {data['kind']}", fontsize=10)
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    sign(figure, [path], [data["title"]])
    figure.savefig(target)


def draw_loop(target, path):
    data = read_loop(path)
    margin_limit = limit("phase_margin", "min")
    plt = pyplot()
    figure, (gain, phase) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    crossover = data["crossover"]

    gain.semilogx(data["freq_hz"], data["loop_db"], label="loop gain T")
    gain.semilogx(data["freq_hz"], data["ota_db"], color="grey", linewidth=0.9, linestyle=":",
                  label="OTA gain A")
    gain.axhline(0, color="black", linewidth=0.8)
    gain.set_ylabel("magnitude (dB)")
    gain.legend(fontsize=8, loc="upper right")

    phase.semilogx(data["freq_hz"], data["loop_deg"], label="loop gain T")
    phase.semilogx(data["freq_hz"], data["ota_deg"], color="grey", linewidth=0.9, linestyle=":",
                   label="OTA gain A")
    phase.axhline(-180, color="black", linewidth=0.8)
    at_crossover = data["margin"] - 180
    phase.annotate("", xy=(crossover, at_crossover), xytext=(crossover, -180),
                   arrowprops=dict(arrowstyle="<->", color="tab:red"))
    phase.text(crossover / 1.15, -250, f"phase margin {data['margin']:.1f} deg (at least {margin_limit:g})",
               fontsize=8, color="tab:red", ha="right")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_yticks(range(-540, 181, 90))

    for axes in (gain, phase):
        axes.axvline(crossover, color="tab:red", linewidth=0.8, linestyle="--")
        axes.grid(alpha=0.3, which="both")
    gain.text(crossover / 1.15, -40, f"crossover {crossover / 1e6:.0f} MHz", fontsize=8, color="tab:red",
              ha="right")
    gain.set_title(f"Differential loop gain in amplify {data['run']}, {data['kind']}", fontsize=10)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    sign(figure, [path], [data["title"]])
    figure.savefig(target)


def draw_sweeps(target, sweeps, picks_path):
    """One panel a corner, model dashed and transistors solid, picks starred, failed codes crossed."""
    data = {corner: read_sweep(path) for corner, path in sweeps}
    picks = read_picks(picks_path)
    kinds = {entry["kind"] for entry in data.values()}
    if len(kinds) != 1:
        raise DataError("the sweeps mix the schematic and the extracted layout")
    settling_limit = limit("settling", "max")
    plt = pyplot()
    rows = math.ceil(len(data) / 2)
    figure, grid = plt.subplots(rows, 2, figsize=SIZE, dpi=DPI, sharex=True, sharey=True, squeeze=False)
    highest = max([settling_limit] + [value for entry in data.values() for row in entry["codes"].values()
                                      for value in (row["model_settling_ns"], row["transistor_settling_ns"])
                                      if value is not None])

    for axes, (corner, entry) in zip(grid.flat, data.items()):
        codes = list(CODES)
        curves = {}
        for source, style, colour in (("model", "--", "tab:blue"), ("transistor", "-", "tab:orange")):
            values = [entry["codes"][code][f"{source}_settling_ns"] for code in codes]
            curves[source] = values
            axes.plot(codes, [math.nan if value is None else value for value in values], style, marker="o",
                      markersize=3, color=colour, label="model" if source == "model" else "transistors")
            chosen = picks["picks"].get(corner, {}).get(f"{'model' if source == 'model' else 'search'}_code")
            if chosen is not None and values[chosen] is not None:
                axes.plot([chosen], [values[chosen]], "*", markersize=12, color=colour)
        failed = [code for code in codes if entry["codes"][code]["status"] != "ok"
                  or None in (curves["model"][code], curves["transistor"][code])]
        for code in failed:
            axes.plot([code], [highest * 0.04], "x", color="tab:red", markersize=7)
            axes.text(code, highest * 0.09, "failed", fontsize=6, color="tab:red", ha="center")
        axes.axhline(settling_limit, color="grey", linewidth=0.8)
        pick = picks["picks"].get(corner)
        chosen = "no pick" if pick is None else \
            f"picked: model {none_or(pick['model_code'])}, search {none_or(pick['search_code'])}"
        axes.set_title(f"{corner} ({chosen})", fontsize=9)
        axes.grid(alpha=0.3)
    for axes in grid.flat[len(data):]:
        axes.set_visible(False)

    for axes in grid[-1]:
        axes.set_xlabel("trim code (r_f falls with code)")
        axes.set_xticks(list(CODES))
    for axes in grid[:, 0]:
        axes.set_ylabel("worst settling (ns)")
    grid.flat[0].set_ylim(0, highest * 1.1)
    grid.flat[0].legend(fontsize=7, loc="lower left", title=f"star: pick, grey: {settling_limit:g} ns limit",
                        title_fontsize=7)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    sign(figure, [path for _, path in sweeps] + [picks_path],
         [f"model, and transistors on the {kinds.pop()}; {next(iter(data.values()))['title']}"])
    figure.savefig(target)


# ---------------------------------------------------------------- command

def corner_path(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=CSV")
    return corner, path


def main():
    parser = argparse.ArgumentParser()
    plots = parser.add_subparsers(dest="plot", required=True)
    step = plots.add_parser("step", help="residue error against time")
    step.add_argument("target")
    step.add_argument("csv", help="runs/step_response_CORNER.csv")
    loop = plots.add_parser("loop", help="loop gain magnitude and phase")
    loop.add_argument("target")
    loop.add_argument("csv", help="runs/loop_gain_CORNER.csv")
    sweep = plots.add_parser("sweep", help="settling against trim code, one panel a corner")
    sweep.add_argument("target")
    sweep.add_argument("sweeps", nargs="+", type=corner_path, help="CORNER=runs/sweep_CORNER.csv")
    sweep.add_argument("--picks", required=True, help="runs/picks.csv")
    arguments = parser.parse_args()

    try:
        if arguments.plot == "step":
            draw_steps(arguments.target, arguments.csv)
        elif arguments.plot == "loop":
            draw_loop(arguments.target, arguments.csv)
        else:
            draw_sweeps(arguments.target, arguments.sweeps, arguments.picks)
    except DataError as failure:
        raise SystemExit(f"plot_datasheet: {failure}")


if __name__ == "__main__":
    main()
