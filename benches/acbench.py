#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# acbench.py : MDAC loop stability and amplify-phase noise
# ------------------------------------------------------------------------------
# The loops are broken inside a copy of the netlist, never in the cells: a
# voltage source and a current source at the OTA inputs (differential loop)
# and at the stage-2 drains (every common-mode loop), combined by
# Middlebrook's double injection. Summing and CMFB nodes are charge-held and
# have no DC path in a static phase. Each gets a 1 GH inductor, a short at
# the operating point and an open above a few hundred Hz: the summing nodes to
# vcmi, and the CMFB node to a servo that puts the output common mode on vcm.
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402
from mdacbench import NEXT_STAGE, fixture  # noqa: E402

SERVO_LEVEL = 0.35        # CMFB node near vcmi, where its refresh caps put it
CONTROLS = ("cmfb",)
FREQUENCIES = "dec 40 100k 20g"
BOLTZMANN = 1.380649e-23
CAP_UNIT = 125e-15


# ---------------------------------------------------------------- netlist surgery

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt_span(lines, name):
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise ngspice.SimulationError(f"netlist: no subcircuit {name}")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return start, end


def nodes_and_model(line):
    tokens = [token for token in line.split() if "=" not in token]
    return tokens[1:-1], tokens[-1].lower()


def break_ota_inputs(lines, mode):
    """Break the OTA inputs inside mdac: 'voltage' or 'current' injection, or a 'dc' offset."""
    start, end = subckt_span(lines, "mdac")
    for index in range(start + 1, end):
        nodes, model = nodes_and_model(lines[index])
        if lines[index].lower().startswith("x") and model == "ota":
            sum_n, sum_p = nodes[2], nodes[3]
            lines[index] = lines[index].replace(f" {sum_n} {sum_p} ", " brkxn brkxp ", 1)
            break
    else:
        raise ngspice.SimulationError("netlist: no ota instance in mdac")
    if mode == "voltage":
        added = [f"Vinjp brkxp {sum_p} dc 0 ac 0.5", f"Vinjn brkxn {sum_n} dc 0 ac -0.5"]
    elif mode == "dc":
        added = [f"Vinj brkxp {sum_p} dc 0", f"Einj brkxn {sum_n} brkxp {sum_p} -1"]
    else:
        added = ["Vbxp brkmp brkxp 0", f"Vbyp brkmp {sum_p} 0", "Iinjp 0 brkmp dc 0 ac 0.5",
                 "Vbxn brkmn brkxn 0", f"Vbyn brkmn {sum_n} 0", "Iinjn 0 brkmn dc 0 ac -0.5"]
    lines[end:end] = added
    return sum_p, sum_n


def break_outputs(lines, mode):
    """Break both OTA outputs at the stage-2 drains, injecting in common mode."""
    start, end = subckt_span(lines, "ota")
    moved = 0
    for index in range(start + 1, end):
        nodes, model = nodes_and_model(lines[index])
        if (model.startswith("sg13_lv_") and len(nodes) == 4 and nodes[0] in ("outp", "outn")
                and nodes[2] in ("vdd", "vss")):
            tokens = lines[index].split()
            tokens[1] = f"drv{nodes[0]}"
            lines[index] = " ".join(tokens)
            moved += 1
    if moved < 4:
        raise ngspice.SimulationError(f"netlist: {moved} output devices found in ota, expected 4")
    added = []
    for side in ("outp", "outn"):
        if mode == "voltage":
            added.append(f"Vinj{side} {side} drv{side} dc 0 ac 1")
        else:
            added += [f"Vbx{side} brkm{side} {side} 0", f"Vby{side} brkm{side} drv{side} 0",
                      f"Iinj{side} 0 brkm{side} dc 0 ac 1"]
    lines[end:end] = added


HOLD_HENRY = 1e9
SERVO_GAIN = 10


def hold_summing_nodes(lines, nodes):
    start, end = subckt_span(lines, "mdac")
    lines[end:end] = [f"Lhold_{node} {node} vcmi {HOLD_HENRY:g}" for node in nodes]


def hold_controls(lines):
    """DC-only output common-mode servo on each CMFB node; a rising control lowers the output."""
    start, end = subckt_span(lines, "ota")
    added = []
    for control in CONTROLS:
        added += [f"Lhold_{control} {control} hold_{control} {HOLD_HENRY:g}",
                  f"Ehold_{control} hold_{control} 0 vol='{SERVO_LEVEL} + {SERVO_GAIN}"
                  f" * ((v(outp) + v(outn)) / 2 - v(vcm))'"]
    lines[end:end] = added


# ---------------------------------------------------------------- static phases

STATIC = {
    "amplify": dict(ph1=0, ph1e=0, ph2=1, ph2e=1),
    "sampling": dict(ph1=1, ph1e=1, ph2=0, ph2e=0),
}


def static_sources(config):
    lines = []
    for name, level in STATIC[config].items():
        lines.append(f"V{name} {name} 0 {'{vdd}' if level else 0}")
        lines.append(f"V{name}b {name}b 0 {0 if level else '{vdd}'}")
    amplify = config == "amplify"
    for index in range(3):
        lines.append(f"Vselp{index} selp{index} 0 {'{vdd}' if amplify else 0}")
        lines.append(f"Vseln{index} seln{index} 0 0")
        lines.append(f"Vselz{index} selz{index} 0 0")
    lines += ["Vinp inp vcm_in 0", "Vinn inn vcm_in 0"]
    return "\n".join(lines)


# ---------------------------------------------------------------- runs

def held_next_stage(folder):
    """The next stage with its plates held, for the sampling phase, where it is disconnected."""
    text = NEXT_STAGE.read_text()
    holds = "".join(f"Lhold_{node} {node} {level} {HOLD_HENRY:g}\n"
                    for node, level in (("topp", "vcmi"), ("topn", "vcmi"), ("botp", "topp"), ("botn", "topn")))
    path = Path(folder) / "next_stage_held.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.replace(".ends next_stage", holds + ".ends next_stage"))
    return path


def ac_deck(title, header, lines, code, config, extra="", folder=None):
    load = NEXT_STAGE if config == "amplify" else held_next_stage(folder)
    return f"""* {title}
{header}
{chr(10).join(lines)}
{fixture(code, load)}
{static_sources(config)}
* 1 Tohm on every node helps the operating point converge; it is far below
* every impedance of the loop above 100 kHz
.option method=gear reltol=1e-4 rshunt=1e12
.ac {FREQUENCIES}
.control
run
{extra}
.endc
.end
"""


def complex_columns(path, count):
    rows = measure.read_columns(path, 1 + 2 * count)
    freq = [row[0] for row in rows]
    return freq, [[complex(row[1 + 2 * k], row[2 + 2 * k]) for row in rows] for k in range(count)]


def netlist_with(netlist_text, config, breaker):
    lines = logical_lines(netlist_text)
    breaker(lines)
    if config == "amplify":
        hold_summing_nodes(lines, ("sump", "sumn"))
    hold_controls(lines)
    return lines


def differential_loop(root, header, netlist_text, code):
    """Loop gain T(f) and OTA gain A(f) of the amplify phase for one trim code."""
    jobs = []
    for mode in ("voltage", "current"):
        lines = netlist_with(netlist_text, "amplify", lambda l, m=mode: break_ota_inputs(l, m))
        if mode == "voltage":
            extra = ("let vx = v(xdut.brkxp)-v(xdut.brkxn)\nlet vy = v(xdut.sump)-v(xdut.sumn)\n"
                     "let vo = v(outp)-v(outn)\nlet ix = -(i(v.xdut.vinjp)-i(v.xdut.vinjn))\n"
                     "set wr_singlescale\nwrdata ac.dat vx vy vo ix")
        else:
            extra = ("let ix = i(v.xdut.vbxp)-i(v.xdut.vbxn)\nlet iy = i(v.xdut.vbyp)-i(v.xdut.vbyn)\n"
                     "set wr_singlescale\nwrdata ac.dat ix iy")
        deck = ac_deck(f"differential loop, {mode} injection, code {code}", header, lines, code,
                       "amplify", extra)
        jobs.append((root / f"dm{code}_{mode}", "ac", deck))
    ngspice.run_all(jobs, workers=2)
    freq, (vx, vy, vo, ix) = complex_columns(jobs[0][0] / "ac.dat", 4)
    _, (ixc, iyc) = complex_columns(jobs[1][0] / "ac.dat", 2)
    loop = [measure.middlebrook(-y / x, b / a) for x, y, a, b in zip(vx, vy, ixc, iyc)]
    ota = [o / x for o, x in zip(vo, vx)]
    input_cap = [(i / x).imag / (2 * math.pi * f) for f, i, x in zip(freq, ix, vx)]
    return freq, loop, ota, input_cap


def common_mode_loop(root, header, netlist_text, config, code):
    """Common-mode loop gain T(f), every common-mode path closed through the outputs."""
    jobs = []
    for mode in ("voltage", "current"):
        lines = netlist_with(netlist_text, config, lambda l, m=mode: break_outputs(l, m))
        if mode == "voltage":
            extra = ("let vx = (v(outp)+v(outn))/2\n"
                     "let vy = (v(xdut.xota.drvoutp)+v(xdut.xota.drvoutn))/2\n"
                     "set wr_singlescale\nwrdata ac.dat vx vy")
        else:
            extra = ("let ix = i(v.xdut.xota.vbxoutp)+i(v.xdut.xota.vbxoutn)\n"
                     "let iy = i(v.xdut.xota.vbyoutp)+i(v.xdut.xota.vbyoutn)\n"
                     "set wr_singlescale\nwrdata ac.dat ix iy")
        folder = root / f"cm_{config}_{mode}"
        deck = ac_deck(f"common-mode loop, {config}, {mode} injection", header, lines, code,
                       config, extra, folder)
        jobs.append((folder, "ac", deck))
    ngspice.run_all(jobs, workers=2)
    freq, (vx, vy) = complex_columns(jobs[0][0] / "ac.dat", 2)
    _, (ix, iy) = complex_columns(jobs[1][0] / "ac.dat", 2)
    return freq, [measure.middlebrook(-y / x, b / a) for x, y, a, b in zip(vx, vy, ix, iy)]


def dc_sweep(root, name, header, lines, code, sweeps):
    """Differential output against OTA input offset (twice the source value) for each sweep."""
    commands = []
    for index, (low, high, step) in enumerate(sweeps):
        commands += [f"dc v.xdut.vinj {low:.4e} {high:.4e} {step:.4e}",
                     "let vo = v(outp)-v(outn)", "set wr_singlescale", f"wrdata sweep{index}.dat vo"]
    text = ac_deck(f"OTA DC transfer, code {code}", header, lines, code, "amplify", "\n".join(commands))
    folder = ngspice.run(root / name, "dc", text.replace(f".ac {FREQUENCIES}\n", ""))
    results = []
    for index in range(len(sweeps)):
        rows = measure.read_columns(folder / f"sweep{index}.dat", 2)
        results.append(([2 * row[0] for row in rows], [row[1] for row in rows]))
    return results


def slope_at(offsets, output, target):
    index = min(range(1, len(output) - 1), key=lambda k: abs(output[k] - target))
    if abs(output[index] - target) > 0.02:
        raise measure.MeasureError(f"dc gain: output never reaches {target} V differential")
    return abs((output[index + 1] - output[index - 1]) / (offsets[index + 1] - offsets[index - 1]))


def dc_gain(root, header, netlist_text, code):
    """Smallest OTA differential gain at zero and at +/-0.25 V a side of output."""
    lines = netlist_with(netlist_text, "amplify", lambda l: break_ota_inputs(l, "dc"))
    [(offsets, output)] = dc_sweep(root, "dc_coarse", header, lines, code, [(-5e-3, 5e-3, 5e-6)])
    sweeps = []
    for target in (0.0, 0.5, -0.5):
        index = min(range(len(output)), key=lambda k: abs(output[k] - target))
        centre = offsets[index] / 2
        sweeps.append((centre - 10e-6, centre + 10e-6, 0.02e-6))
    fine = dc_sweep(root, "dc_fine", header, lines, code, sweeps)
    gains = [slope_at(offsets, output, target) for (offsets, output), target in zip(fine, (0.0, 0.5, -0.5))]
    return measure.gain_db(min(gains))


# ---------------------------------------------------------------- benches

def loop_bench(root, header, netlist_path):
    netlist_text = Path(netlist_path).read_text()
    margins, crossings = {}, {}
    for code in range(8):
        freq, loop, _, _ = differential_loop(root, header, netlist_text, code)
        margins[f"code{code}"], crossings[code] = measure.phase_margin(freq, loop)
    cm_margins = {}
    for config in ("sampling", "amplify"):
        freq, loop = common_mode_loop(root, header, netlist_text, config, 3)
        cm_margins[config], _ = measure.phase_margin(freq, loop)
    worst_code, worst_margin = measure.worst(margins, key=min)
    worst_cm, worst_cm_margin = measure.worst(cm_margins, key=min)
    gain = dc_gain(root, header, netlist_text, 3)
    for name, value in margins.items():
        print(f"{name}: {value:.1f} deg at {crossings[int(name[4:])] / 1e6:.1f} MHz", file=sys.stderr)
    for name, value in cm_margins.items():
        print(f"{name}: {value:.1f} deg", file=sys.stderr)
    print(f"worst {worst_code}, {worst_cm}", file=sys.stderr)
    print(f"phase_margin_deg = {worst_margin:.2f}")
    print(f"cm_phase_margin_deg = {worst_cm_margin:.2f}")
    print(f"dc_gain_db = {gain:.2f}")
    print(f"unity_mhz = {crossings[int(worst_code[4:])] / 1e6:.1f}")


def summing_wire(netlist_text):
    lines = logical_lines(netlist_text)
    start, end = subckt_span(lines, "mdac")
    total = 0.0
    for line in lines[start + 1:end]:
        nodes, model = nodes_and_model(line)
        match = re.search(r"\bc=([0-9.]+)f", line)
        if model == "cparasitic" and "sump" in nodes and match:
            total += float(match.group(1)) * 1e-15
    return total


def noise_bench(root, header, netlist_path, temperature):
    netlist_text = Path(netlist_path).read_text()
    lines = netlist_with(netlist_text, "amplify", lambda l: None)
    extra = """setplot noise2
echo "noise total $&onoise_total"
"""
    deck = ac_deck("amplify-phase output noise", header, lines, 3, "amplify", extra)
    deck = deck.replace(f".ac {FREQUENCIES}", ".noise v(outp,outn) vrefp dec 20 1k 10g")
    deck = deck.replace("Vrefp  refp_s  0  0.85", "Vrefp  refp_s  0  0.85 ac 1")
    folder = ngspice.run(root / "noise", "noise", deck)
    found = re.search(r"noise total (\S+)", (folder / "noise.log").read_text())
    if not found:
        raise measure.MeasureError("noise: no onoise_total in the log")
    amplify = float(found.group(1)) / 4

    freq, _, _, input_cap = differential_loop(root, header, netlist_text, 3)
    at = min(range(len(freq)), key=lambda k: abs(freq[k] - 1e6))
    parasitic = input_cap[at] + summing_wire(netlist_text)
    sampled = 4 * CAP_UNIT
    kelvin = temperature + 273.15
    ktc = math.sqrt(2 * BOLTZMANN * kelvin * (sampled + parasitic)) / sampled
    total = math.sqrt(amplify ** 2 + ktc ** 2)
    print(f"summing node parasitic {parasitic * 1e15:.1f} fF, kT/C {ktc * 1e6:.1f} uV, "
          f"amplify {amplify * 1e6:.1f} uV", file=sys.stderr)
    print(f"ktc_uvrms = {ktc * 1e6:.2f}")
    print(f"amplify_uvrms = {amplify * 1e6:.2f}")
    print(f"noise_uvrms = {total * 1e6:.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["loop", "noise"])
    arguments = parser.parse_args()
    env = ngspice.environment()
    root = Path(env["dir"])
    header = Path(env["header"]).read_text()
    if arguments.bench == "loop":
        loop_bench(root, header, env["netlist"])
    else:
        noise_bench(root, header, env["netlist"], float(env["temp"]))


if __name__ == "__main__":
    main()
