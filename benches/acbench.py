#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# acbench.py : MDAC loop stability and amplify-phase noise
# ------------------------------------------------------------------------------
# The loops are broken inside a copy of the netlist, never in the cells. The
# mdac subcircuit is first flattened, so the schematic reads like the
# extracted netlist (x1/n as x1_n) and one set of breaks serves both. The
# differential loop is broken at the gates on the summing nodes and every
# common-mode loop at the stage-2 drains, with Middlebrook's double
# injection. Summing and CMFB nodes hold charge and have no DC path in a
# static phase. Each gets a 1 GH inductor, a short at the operating point and
# an open above a few hundred Hz: the summing nodes to vcmi, and the CMFB
# node to a servo that puts the output common mode on vcm.
import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice  # noqa: E402
from mdacbench import NEXT_STAGE, fixture, selects  # noqa: E402

SERVO_LEVEL = 0.35        # CMFB node near vcmi, where its refresh caps put it
SERVO_TARGET = 0.6        # output common mode, vcm
CONTROL = "xota_cmfb"
SUMMING = ("sump", "sumn")
OUTPUTS = ("outp", "outn")
RAILS = ("vdd", "vss")
FREQUENCIES = "dec 40 100k 20g"
BOLTZMANN = 1.380649e-23
CAP_UNIT = 125e-15
HOLD_HENRY = 1e9
SERVO_GAIN = 10
CM_CODE = 3               # trim code of the common-mode loop runs


# ---------------------------------------------------------------- netlist reading

def logical_lines(text):
    """Lines with continuations joined and inline comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s\$.*$", "", line).rstrip()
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
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise ngspice.SimulationError(f"netlist: subcircuit {name} has no .ends")
    return start, end


NODE_COUNT = {"c": 2, "r": 2, "l": 2, "d": 2, "m": 4}


def element(line):
    """(tokens, node positions, model) of a device line, or None for comments and controls."""
    tokens = line.split()
    if not tokens or tokens[0][0] in "*.+":
        return None
    kind = tokens[0][0].lower()
    if kind == "x":
        plain = [k for k, token in enumerate(tokens) if "=" not in token]
        return tokens, plain[1:-1], tokens[plain[-1]].lower()
    if kind in NODE_COUNT:
        count = NODE_COUNT[kind]
        model = tokens[count + 1].lower() if kind in "dm" else kind
        return tokens, list(range(1, count + 1)), model
    return tokens, [], kind


def nodes_and_model(line):
    parsed = element(line)
    if parsed is None:
        return [], ""
    tokens, positions, model = parsed
    return [tokens[k].lower() for k in positions], model


def mos_terminals(parsed):
    """Drain, gate and source positions of a MOS device line, or None."""
    tokens, positions, model = parsed
    kind = tokens[0][0].lower()
    if kind == "m" or (kind == "x" and re.fullmatch(r"sg13_(lv|hv)_[np]mos", model)):
        return positions[0], positions[1], positions[2]
    return None


# ---------------------------------------------------------------- flattening

def subcircuits(lines):
    """Ports, body and whether it takes parameters, for every subcircuit in the netlist."""
    found = {}
    for index, line in enumerate(lines):
        tokens = line.lower().split()
        if tokens[:1] == [".subckt"] and len(tokens) > 1:
            _, end = subckt_span(lines, tokens[1])
            ports = [token for token in tokens[2:] if "=" not in token]
            found[tokens[1]] = (ports, lines[index + 1:end], len(ports) < len(tokens) - 2)
    return found


def expand(body, definitions, prefix, mapping, depth=0):
    """Device lines of body with every instance of a defined subcircuit expanded in place."""
    if depth > 10:
        raise ngspice.SimulationError("netlist: subcircuits nested too deep")
    flat = []
    for line in body:
        parsed = element(line)
        if parsed is None:
            if depth == 0:
                flat.append(line)
            elif line.strip().startswith("."):
                raise ngspice.SimulationError(f"netlist: cannot flatten '{line.strip()}'")
            continue
        tokens, positions, model = parsed
        kind = tokens[0][0].lower()
        if kind == "x" and model in definitions:
            ports, child, parameters = definitions[model]
            if parameters or any("=" in token for token in tokens):
                raise ngspice.SimulationError(f"netlist: {tokens[0]} ({model}) has parameters")
            nodes = [mapping(tokens[k]) for k in positions]
            if len(nodes) != len(ports):
                raise ngspice.SimulationError(f"netlist: {tokens[0]} has {len(nodes)} nodes, "
                                              f"{model} {len(ports)} ports")
            inner = Renaming(prefix + tokens[0].lower() + "_", dict(zip(ports, nodes)))
            flat += expand(child, definitions, inner.prefix, inner, depth + 1)
            continue
        if depth == 0:
            flat.append(line)
            continue
        if kind not in "xcrlm" or not positions:
            raise ngspice.SimulationError(f"netlist: cannot flatten element {tokens[0]}")
        renamed = list(tokens)
        renamed[0] = tokens[0][0] + prefix + tokens[0]
        for k in positions:
            renamed[k] = mapping(tokens[k])
        flat.append(" ".join(renamed))
    return flat


class Renaming:
    """Node names inside one instance: ports take the parent's nodes, the rest get its prefix."""

    def __init__(self, prefix, ports):
        self.prefix = prefix
        self.ports = ports

    def __call__(self, node):
        node = node.lower()
        if node in self.ports:
            return self.ports[node]
        return node if node == "0" else self.prefix + node


def flat_lines(netlist_text, top="mdac"):
    """The netlist with the top subcircuit flattened; other definitions are kept unused."""
    lines = logical_lines(netlist_text)
    start, end = subckt_span(lines, top)
    definitions = subcircuits(lines)
    lines[start + 1:end] = expand(lines[start + 1:end], definitions, "", lambda node: node)
    return lines


def mdac_nodes(lines):
    start, end = subckt_span(lines, "mdac")
    present = set(lines[start].lower().split()[2:])
    for line in lines[start + 1:end]:
        present.update(nodes_and_model(line)[0])
    return present


def require_nodes(lines, names):
    missing = [name for name in names if name not in mdac_nodes(lines)]
    if missing:
        raise ngspice.SimulationError("netlist: mdac has no node " + ", ".join(missing))


# ---------------------------------------------------------------- loop breaks

def break_summing_gates(lines, mode):
    """Move every MOS gate on a summing node to its break node.

    mode is 'voltage' or 'current' injection, or 'dc' for an input offset.
    """
    start, end = subckt_span(lines, "mdac")
    moved = {node: 0 for node in SUMMING}
    for index in range(start + 1, end):
        parsed = element(lines[index])
        if parsed is None:
            continue
        terminals = mos_terminals(parsed)
        if terminals is None:
            continue
        tokens, gate_at = list(parsed[0]), terminals[1]
        gate = tokens[gate_at].lower()
        if gate in moved:
            tokens[gate_at] = "brkxp" if gate == "sump" else "brkxn"
            lines[index] = " ".join(tokens)
            moved[gate] += 1
    absent = [node for node, count in moved.items() if count == 0]
    if absent:
        raise ngspice.SimulationError("netlist: no MOS gate on " + ", ".join(absent))
    sum_p, sum_n = SUMMING
    if mode == "voltage":
        added = [f"Vinjp brkxp {sum_p} dc 0 ac 0.5", f"Vinjn brkxn {sum_n} dc 0 ac -0.5"]
    elif mode == "dc":
        added = [f"Vinj brkxp {sum_p} dc 0", f"Einj brkxn {sum_n} brkxp {sum_p} -1"]
    elif mode == "current":
        added = ["Vbxp brkmp brkxp 0", f"Vbyp brkmp {sum_p} 0", "Iinjp 0 brkmp dc 0 ac 0.5",
                 "Vbxn brkmn brkxn 0", f"Vbyn brkmn {sum_n} 0", "Iinjn 0 brkmn dc 0 ac -0.5"]
    else:
        raise ValueError(mode)
    lines[end:end] = added
    return moved


def break_outputs(lines, mode):
    """Move the channel end on each output of every MOS that ties an output to a rail.

    The injection is common mode. Extracted devices may list drain and source
    either way round, so both ends are looked at.
    """
    start, end = subckt_span(lines, "mdac")
    found = {(side, rail): 0 for side in OUTPUTS for rail in RAILS}
    for index in range(start + 1, end):
        parsed = element(lines[index])
        if parsed is None:
            continue
        terminals = mos_terminals(parsed)
        if terminals is None:
            continue
        tokens = list(parsed[0])
        drain, _, source = terminals
        for here, there in ((drain, source), (source, drain)):
            side, rail = tokens[here].lower(), tokens[there].lower()
            if (side, rail) in found:
                tokens[here] = f"drv{side}"
                lines[index] = " ".join(tokens)
                found[(side, rail)] += 1
                break
    absent = [f"{side} to {rail}" for (side, rail), count in found.items() if count == 0]
    if absent:
        raise ngspice.SimulationError("netlist: no output device from " + ", ".join(absent))
    added = []
    for side in OUTPUTS:
        if mode == "voltage":
            added.append(f"Vinj{side} {side} drv{side} dc 0 ac 1")
        elif mode == "current":
            added += [f"Vbx{side} brkm{side} {side} 0", f"Vby{side} brkm{side} drv{side} 0",
                      f"Iinj{side} 0 brkm{side} dc 0 ac 1"]
        else:
            raise ValueError(mode)
    lines[end:end] = added
    return found


def hold_summing_nodes(lines):
    require_nodes(lines, SUMMING)
    _, end = subckt_span(lines, "mdac")
    lines[end:end] = [f"Lhold_{node} {node} vcmi {HOLD_HENRY:g}" for node in SUMMING]


def hold_control(lines):
    """DC-only output common-mode servo on the CMFB node; a rising control lowers the output."""
    require_nodes(lines, (CONTROL,))
    _, end = subckt_span(lines, "mdac")
    lines[end:end] = [f"Lhold_cmfb {CONTROL} hold_cmfb {HOLD_HENRY:g}",
                      f"Ehold_cmfb hold_cmfb 0 vol='{SERVO_LEVEL} + {SERVO_GAIN}"
                      f" * ((v(outp) + v(outn)) / 2 - v(vcm))'"]


def netlist_with(netlist_text, config, breaker):
    lines = flat_lines(netlist_text)
    breaker(lines)
    if config != "sampling":
        hold_summing_nodes(lines)
    hold_control(lines)
    return lines


# ---------------------------------------------------------------- static phases

PHASES = {
    "amplify": dict(ph1=0, ph1e=0, ph2=1, ph2e=1),
    "sampling": dict(ph1=1, ph1e=1, ph2=0, ph2e=0),
}


def static_sources(config, decision=3):
    """Static phases and selects; the selects are those of decision D in amplify, all off in sampling."""
    lines = []
    for name, level in PHASES[config].items():
        lines.append(f"V{name} {name} 0 {'{vdd}' if level else 0}")
        lines.append(f"V{name}b {name}b 0 {0 if level else '{vdd}'}")
    chosen = selects(decision) if config == "amplify" else ([False] * 3,) * 3
    for kind, levels in zip("pnz", chosen):
        for index, level in enumerate(levels):
            lines.append(f"Vsel{kind}{index} sel{kind}{index} 0 {'{vdd}' if level else 0}")
    lines += ["Vnxpos nxpos 0 0", "Vnxposb nxposb 0 {vdd}", "Vnxneg nxneg 0 0", "Vnxnegb nxnegb 0 {vdd}"]
    lines += ["Vinp inp vcm_in 0", "Vinn inn vcm_in 0"]
    return "\n".join(lines)


def held_next_stage():
    """The next stage with its plates held, for the sampling phase, where it is disconnected."""
    holds = "".join(f"Lhold_{node} {node} {level} {HOLD_HENRY:g}\n"
                    for node, level in (("topp", "vcmi"), ("topn", "vcmi"),
                                        ("botp", "topp"), ("botn", "topn")))
    text = NEXT_STAGE.read_text()
    if ".ends next_stage" not in text:
        raise ngspice.SimulationError(f"{NEXT_STAGE}: no .ends next_stage")
    return text.replace(".ends next_stage", holds + ".ends next_stage")


def ac_deck(title, header, lines, code, config, extra="", decision=3, analysis=True):
    """The deck of one static phase; without analysis, extra runs its own analyses."""
    load = held_next_stage() if config == "sampling" else None
    run = f".ac {FREQUENCIES}\n.control\nrun" if analysis else ".control"
    return f"""* {title}
{header}
{chr(10).join(lines)}
{fixture(code, load)}
{static_sources(config, decision)}
* 1 Tohm on every node helps the operating point converge; it is far below
* every impedance of the loop above 100 kHz
.option method=gear reltol=1e-4 rshunt=1e12
* The servo also holds with both outputs at vdd and the CMFB node above the
* rail, so the operating point starts from the intended levels
.nodeset v(outp)={SERVO_TARGET} v(outn)={SERVO_TARGET} v(xdut.{CONTROL})={SERVO_LEVEL}
.csparam vdd_level = {{vdd}}
{run}
{extra}
.endc
.end
"""


# ---------------------------------------------------------------- runs

def complex_columns(path, count):
    rows = measure.read_columns(path, 1 + 2 * count)
    freq = [row[0] for row in rows]
    return freq, [[complex(row[1 + 2 * k], row[2 + 2 * k]) for row in rows] for k in range(count)]


def trim_alters(code):
    """Control lines that set the trim pins to code."""
    return [f"alter vtrim{bit} dc = {'$&vdd_level' if code >> bit & 1 else 0}" for bit in range(3)]


def select_alters(decision):
    """Control lines that set the DAC selects to those of decision D."""
    return [f"alter vsel{kind}{index} dc = {'$&vdd_level' if level else 0}"
            for kind, levels in zip("pnz", selects(decision)) for index, level in enumerate(levels)]


def batched(steps, writes, columns):
    """Control text: for each (alters, data file) an ac run whose columns go to its own file.

    One ngspice run takes every step, because loading the kit's models costs
    about three times one ac run of the extracted core.
    """
    text = ["let vdd_level = vdd_level"]
    for alters, target in steps:
        text += alters + [f"ac {FREQUENCIES}"] + writes + [f"wrdata {target} {columns}"]
    return "\n".join(text)


def differential_loops(root, header, netlist_text, codes):
    """Loop gain T(f), OTA gain A(f) and input capacitance of the amplify phase for each trim code."""
    jobs = []
    for mode in ("voltage", "current"):
        lines = netlist_with(netlist_text, "amplify", lambda l, m=mode: break_summing_gates(l, m))
        if mode == "voltage":
            writes = ["let vx = v(xdut.brkxp)-v(xdut.brkxn)", "let vy = v(xdut.sump)-v(xdut.sumn)",
                      "let vo = v(outp)-v(outn)", "let ix = -(i(v.xdut.vinjp)-i(v.xdut.vinjn))",
                      "set wr_singlescale"]
            columns = "vx vy vo ix"
        else:
            writes = ["let ix = i(v.xdut.vbxp)-i(v.xdut.vbxn)", "let iy = i(v.xdut.vbyp)-i(v.xdut.vbyn)",
                      "set wr_singlescale"]
            columns = "ix iy"
        steps = [(trim_alters(code), f"ac{code}.dat") for code in codes]
        extra = batched(steps, writes, columns)
        deck = ac_deck(f"differential loop, {mode} injection, codes {codes}", header, lines, codes[0],
                       "amplify", extra, analysis=False)
        jobs.append((root / f"dm_{mode}", "ac", deck))
    ngspice.run_all(jobs)
    results = {}
    for code in codes:
        freq, (vx, vy, vo, ix) = complex_columns(jobs[0][0] / f"ac{code}.dat", 4)
        _, (ixc, iyc) = complex_columns(jobs[1][0] / f"ac{code}.dat", 2)
        loop = [measure.middlebrook(-y / x, b / a) for x, y, a, b in zip(vx, vy, ixc, iyc)]
        ota = [o / x for o, x in zip(vo, vx)]
        input_cap = [(i / x).imag / (2 * math.pi * f) for f, i, x in zip(freq, ix, vx)]
        results[code] = (freq, loop, ota, input_cap)
    return results


def differential_loop(root, header, netlist_text, code):
    """Loop gain T(f), OTA gain A(f) and input capacitance of the amplify phase for one trim code."""
    return differential_loops(root, header, netlist_text, [code])[code]


def cm_configurations():
    """(name, phase, decision): every decision in amplify, then sampling."""
    configs = [(f"amplify_d{decision:+d}", "amplify", decision) for decision in range(-3, 4)]
    return configs + [("sampling", "sampling", 0)]


def common_mode_loops(root, header, netlist_text):
    """Common-mode loop gain T(f) of every configuration, every common-mode path closed through the outputs.

    The amplify configurations share one run a mode, the decision set by its
    selects; sampling has a netlist of its own.
    """
    configs = cm_configurations()
    jobs, plans = [], []
    for phase in ("amplify", "sampling"):
        chosen = [(name, decision) for name, config, decision in configs if config == phase]
        for mode in ("voltage", "current"):
            lines = netlist_with(netlist_text, phase, lambda l, m=mode: break_outputs(l, m))
            if mode == "voltage":
                writes = ["let vx = (v(outp)+v(outn))/2", "let vy = (v(xdut.drvoutp)+v(xdut.drvoutn))/2",
                          "set wr_singlescale"]
                columns = "vx vy"
            else:
                writes = ["let ix = i(v.xdut.vbxoutp)+i(v.xdut.vbxoutn)",
                          "let iy = i(v.xdut.vbyoutp)+i(v.xdut.vbyoutn)", "set wr_singlescale"]
                columns = "ix iy"
            steps = [(select_alters(decision) if phase == "amplify" else [], f"{name}.dat")
                     for name, decision in chosen]
            extra = batched(steps, writes, columns)
            deck = ac_deck(f"common-mode loop, {phase}, {mode} injection", header, lines, CM_CODE,
                           phase, extra, chosen[0][1], analysis=False)
            jobs.append((root / f"cm_{phase}_{mode}", "ac", deck))
        plans.append((chosen, len(jobs) - 2))
    ngspice.run_all(jobs)
    loops = {}
    for chosen, first in plans:
        voltage, current = jobs[first][0], jobs[first + 1][0]
        for name, _ in chosen:
            freq, (vx, vy) = complex_columns(voltage / f"{name}.dat", 2)
            _, (ix, iy) = complex_columns(current / f"{name}.dat", 2)
            loops[name] = (freq, [measure.middlebrook(-y / x, b / a) for x, y, a, b in zip(vx, vy, ix, iy)])
    return loops


def dc_sweep(root, name, header, lines, code, sweeps):
    """Differential output against OTA input offset (twice the source value) for each sweep.

    Each sweep is a run of its own. A sweep that starts from where the last
    one ended can land on the servo's second operating point, with both
    outputs at vdd.
    """
    jobs = []
    for index, (low, high, step) in enumerate(sweeps):
        commands = [f"dc v.xdut.vinj {low:.4e} {high:.4e} {step:.4e}",
                    "let vo = v(outp)-v(outn)", "set wr_singlescale", "wrdata sweep.dat vo"]
        text = ac_deck(f"OTA DC transfer, code {code}", header, lines, code, "amplify", "\n".join(commands))
        jobs.append((root / name / f"sweep{index}", "dc", text.replace(f".ac {FREQUENCIES}\n", "")))
    results = []
    for folder in ngspice.run_all(jobs, workers=min(3, len(jobs))):
        rows = measure.read_columns(folder / "sweep.dat", 2)
        results.append(([2 * row[0] for row in rows], [row[1] for row in rows]))
    return results


def slope_at(offsets, output, target):
    index = min(range(1, len(output) - 1), key=lambda k: abs(output[k] - target))
    if abs(output[index] - target) > 0.02:
        raise measure.MeasureError(f"dc gain: output never reaches {target} V differential")
    return abs((output[index + 1] - output[index - 1]) / (offsets[index + 1] - offsets[index - 1]))


def crossing(offsets, output, target):
    """Offset at which output first passes target, by linear interpolation between samples."""
    for k in range(len(output) - 1):
        low, high = output[k], output[k + 1]
        if (low - target) * (high - target) <= 0 and low != high:
            return offsets[k] + (target - low) / (high - low) * (offsets[k + 1] - offsets[k])
    raise measure.MeasureError(f"dc gain: output never reaches {target} V differential")


def dc_gain(root, header, netlist_text, code):
    """Smallest OTA differential gain at zero and at +/-0.25 V a side of output.

    A coarse sweep brackets each level, and a fine one of +/-15 uV about it
    gives the slope there.
    """
    lines = netlist_with(netlist_text, "amplify", lambda l: break_summing_gates(l, "dc"))
    [(offsets, output)] = dc_sweep(root, "dc_coarse", header, lines, code, [(-5e-3, 5e-3, 20e-6)])
    sweeps = []
    for target in (0.0, 0.5, -0.5):
        centre = crossing(offsets, output, target) / 2
        sweeps.append((centre - 15e-6, centre + 15e-6, 0.1e-6))
    fine = dc_sweep(root, "dc_fine", header, lines, code, sweeps)
    gains = [slope_at(offsets, output, target) for (offsets, output), target in zip(fine, (0.0, 0.5, -0.5))]
    return measure.gain_db(min(gains))


# ---------------------------------------------------------------- benches

def loop_bench(root, header, netlist_path, differential_only=False):
    netlist_text = Path(netlist_path).read_text()
    margins, crossings = {}, {}
    for code, (freq, loop, _, _) in differential_loops(root, header, netlist_text, list(range(8))).items():
        margins[f"code{code}"], crossings[code] = measure.phase_margin(freq, loop)
    worst_code, worst_margin = measure.worst(margins, key=min)
    for name, value in margins.items():
        print(f"{name}: {value:.1f} deg at {crossings[int(name[4:])] / 1e6:.1f} MHz", file=sys.stderr)
    print(f"phase_margin_deg = {worst_margin:.2f}")
    print(f"unity_mhz = {crossings[int(worst_code[4:])] / 1e6:.1f}")
    if differential_only:
        print(f"worst {worst_code}", file=sys.stderr)
        return
    cm_margins = {name: measure.phase_margin(freq, loop)[0]
                  for name, (freq, loop) in common_mode_loops(root, header, netlist_text).items()}
    worst_cm, worst_cm_margin = measure.worst(cm_margins, key=min)
    gain = dc_gain(root, header, netlist_text, 3)
    for name, value in cm_margins.items():
        print(f"cm {name}: {value:.1f} deg", file=sys.stderr)
    print(f"worst {worst_code}, cm {worst_cm}", file=sys.stderr)
    print(f"cm_phase_margin_deg = {worst_cm_margin:.2f}")
    print(f"dc_gain_db = {gain:.2f}")


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE value such as 20f, 1.5e-14 or 3.2fF."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?",
                         text.strip().lower())
    if not found:
        raise measure.MeasureError(f"netlist: unreadable value {text}")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def summing_wire(lines):
    """Wiring capacitance on sump: cparasitic loads in the schematic, C elements when extracted."""
    start, end = subckt_span(lines, "mdac")
    total = 0.0
    for line in lines[start + 1:end]:
        parsed = element(line)
        if parsed is None:
            continue
        tokens, positions, model = parsed
        nodes = [tokens[k].lower() for k in positions]
        if "sump" not in nodes or nodes.count("sump") > 1:
            continue
        if model == "c":
            total += spice_number(tokens[3])
        elif model == "cparasitic":
            values = [token.split("=", 1)[1] for token in tokens if token.lower().startswith("c=")]
            if len(values) != 1:
                raise measure.MeasureError(f"netlist: {tokens[0]} has no c=")
            total += spice_number(values[0])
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
    parasitic = input_cap[at] + summing_wire(flat_lines(netlist_text))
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
    parser.add_argument("--differential-only", action="store_true",
                        help="the differential loop alone, for the drawn core's own row")
    arguments = parser.parse_args()
    env = ngspice.environment()
    root = Path(env["dir"])
    header = Path(env["header"]).read_text()
    if arguments.bench == "loop":
        loop_bench(root, header, env["netlist"], arguments.differential_only)
    else:
        noise_bench(root, header, env["netlist"], float(env["temp"]))


if __name__ == "__main__":
    main()
