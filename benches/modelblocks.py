# ------------------------------------------------------------------------------
# modelblocks.py : block runs that give the settling model its parameters
# ------------------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import acbench  # noqa: E402
import measure  # noqa: E402
import ngspice  # noqa: E402
from mdac_model import MDAC, TwoStageOTA  # noqa: E402

PROBE_HZ = 1e3           # branch resistances, every capacitor open
CAP_HZ = 1e6
FS_DECISION = 3          # every DAC unit on a reference, as in the full-scale steps
ZERO_DECISION = 0        # every DAC unit in the zero state
UNITS = 3
RAILS = {"vdd", "vss", "0"}
OP_FIELDS = ("ids", "gm", "gmb", "gds", "cdd", "cdg", "cds", "cgd", "cgg", "cgs", "csd", "csg", "css",
             "cgsol", "cgdol", "cjd", "cjs")

# Half-circuit node pairs, the member of positive sign first. The P caps sit
# on sump, the OTA's inverting input, so a rising sump - sumn raises o1p - o1n
# and lowers outp - outn.
PAIRS = {
    "x": ("sump", "sumn"),
    "d": ("xota_d1p", "xota_d1n"),
    "o1": ("xota_o1p", "xota_o1n"),
    "z": ("xota_zp", "xota_zn"),
    "out": ("outp", "outn"),
    "f": ("botfp", "botfn"),
    **{f"p{k}": (f"bot{k}p", f"bot{k}n") for k in range(UNITS)},
}
REFERENCES = {FS_DECISION: ("refp", "refn"), ZERO_DECISION: ("vcm", "vcm")}


# ---------------------------------------------------------------- netlist reading

class Device:
    def __init__(self, name, model, nodes, params, tokens):
        self.name, self.model, self.nodes, self.params = name, model, nodes, params
        self.tokens = tokens
        self.op = {}

    @property
    def is_mos(self):
        return re.fullmatch(r"sg13_lv_[np]mos", self.model) is not None

    @property
    def instance(self):
        """ngspice path of the PSP device inside the kit's MOS subcircuit."""
        return f"@n.xdut.{self.name}.n{self.model}"


def devices(lines):
    """Devices of the flattened mdac with their nodes and parameters."""
    start, end = acbench.subckt_span(lines, "mdac")
    found = []
    for line in lines[start + 1:end]:
        parsed = acbench.element(line)
        if parsed is None:
            continue
        tokens, positions, model = parsed
        params = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        params = {key: value for key, value in params.items()}
        found.append(Device(tokens[0].lower(), model, [tokens[k].lower() for k in positions], params, tokens))
    return found


def half_node(node):
    """(model node, sign) of a netlist node, or (None, 0) for an AC ground."""
    for name, (positive, negative) in PAIRS.items():
        if node == positive:
            return name, 1
        if node == negative:
            return name, -1
    return None, 0


def capacitor(node_a, node_b, value):
    """Charge-matrix entries (row, column, dQ/dV) of a two-terminal capacitor."""
    return [(node_a, node_a, value), (node_b, node_b, value), (node_a, node_b, -value), (node_b, node_a, -value)]


def wire_elements(lines):
    """Charge-matrix entries of every wiring capacitor: C elements when extracted, cparasitic in the schematic."""
    found = []
    for device in devices(lines):
        if device.model == "c":
            found += capacitor(device.nodes[0], device.nodes[1], acbench.spice_number(device.tokens[3]))
        elif device.model == "cparasitic":
            ends = device.nodes + ["0"] * (2 - len(device.nodes))
            found += capacitor(ends[0], ends[1], acbench.spice_number(device.params["c"]))
    return found


def device_elements(all_devices, levels):
    """Charge-matrix entries of every MOS device at the operating point.

    The intrinsic part is the device's own non-reciprocal matrix: the drain
    row takes cdg from the gate, which in saturation is many times cgd and
    feeds the gate signal forward. Overlaps and junctions are added as
    plain capacitors, the bulk is AC ground.
    """
    found = []
    for device in all_devices:
        if not device.is_mos or all(half_node(node)[0] is None for node in device.nodes[:3]):
            continue
        gate = device.nodes[1]
        drain, source = physical_ends(device, levels)
        op = device.op
        terminals = {"d": drain, "g": gate, "s": source}
        for row, row_node in terminals.items():
            for column, column_node in terminals.items():
                value = op[f"c{row}{column}"]
                found.append((row_node, column_node, value if row == column else -value))
        found += capacitor(gate, source, op["cgsol"]) + capacitor(gate, drain, op["cgdol"])
        found += capacitor(drain, "0", op["cjd"]) + capacitor(source, "0", op["cjs"])
    return found


def half_circuit(entries):
    """Charge matrix of the half circuit: to ground per model node, and couplings between model nodes.

    An entry between the nodes x and y lands on the model nodes of x and y
    with the product of their signs. Every device and wire has a mirror on
    the other side, so each counts half. A capacitor across the pair
    (outp to outn, say) sees twice the half-circuit voltage.
    """
    matrix = {}
    for row_node, column_node, value in entries:
        (row, row_sign), (column, column_sign) = half_node(row_node), half_node(column_node)
        if row is None or column is None:
            continue
        key = (row, column)
        matrix[key] = matrix.get(key, 0.0) + row_sign * column_sign * value / 2
    ground = {}
    for (row, _), value in matrix.items():
        ground[row] = ground.get(row, 0.0) + value
    couplings = {key: value for key, value in matrix.items() if key[0] != key[1] and value != 0}
    return ground, couplings


def mim_sizes(all_devices, nodes):
    """(w, l) of every cap_cmim with a plate on one of nodes."""
    return [(device.params["w"], device.params["l"]) for device in all_devices
            if device.model == "cap_cmim" and set(device.nodes) & set(nodes)]


# ---------------------------------------------------------------- decks

PROBED = ("f", "z") + tuple(f"p{k}" for k in range(UNITS))


def far_end(name, side, decision):
    """The node at the other end of a probed branch."""
    if name == "f":
        return PAIRS["out"][side]
    if name == "z":
        return "xdut." + PAIRS["o1"][side]
    return REFERENCES[decision][side]


def probe_lines():
    """AC current probes, one a branch; each reads its own branch at 1 kHz, every capacitor open."""
    return [f"Iprobe_{node} 0 {node} dc 0 ac 1" for name in PROBED for node in PAIRS[name]]


def probed_next_stage(text):
    if ".ends next_stage" not in text:
        raise measure.MeasureError("next stage: no .ends next_stage")
    probes = "Iprobe_botp 0 botp dc 0 ac 1\nIprobe_topp 0 topp dc 0 ac 1\n"
    return text.replace(".ends next_stage", probes + ".ends next_stage")


def amplify_deck(header, netlist_text, next_stage_text, code, decision, with_op):
    lines = acbench.netlist_with(netlist_text, "amplify", lambda l: None)
    _, end = acbench.subckt_span(lines, "mdac")
    lines[end:end] = probe_lines()
    extra = []
    for name in PROBED:
        for side, node in enumerate(PAIRS[name]):
            extra += [f"let r_{node} = real(v(xdut.{node}) - v({far_end(name, side, decision)}))",
                      f'echo "branch {node} $&r_{node}"']
    extra += ["let r_load = real(v(xload.botp) - v(outp))", 'echo "branch load $&r_load"',
              "let r_top = real(v(xload.topp) - v(vcmi))", 'echo "branch load_top $&r_top"']
    if with_op:
        # node levels come from an op plot of their own; after the ac run v() is a phasor
        extra.append("op")
        all_devices = devices(lines)
        for device in all_devices:
            if device.is_mos:
                extra += [f'echo "op {device.name} {field} $&{device.instance}[{field}]"' for field in OP_FIELDS]
        ports = lines[acbench.subckt_span(lines, "mdac")[0]].lower().split()[2:]
        for number, node in enumerate(sorted(channel_nodes(all_devices))):
            if node in ("vss", "0"):
                extra.append(f'echo "level {node} 0"')
                continue
            outer = node if node in ports else f"xdut.{node}"
            extra += [f"let level{number} = v({outer})", f'echo "level {node} $&level{number}"']
    deck = acbench.ac_deck(f"model block run, code {code}, decision {decision:+d}", header, lines, code,
                           "amplify", "\n".join(extra), decision)
    deck = deck.replace(acbench.NEXT_STAGE.read_text(), probed_next_stage(next_stage_text))
    return deck.replace(f".ac {acbench.FREQUENCIES}", f".ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"), lines


def next_stage_size(text):
    found = re.search(r"^XCP\s+\S+\s+\S+\s+cap_cmim\s+w=(\S+)\s+l=(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise measure.MeasureError("next stage: no XCP cap_cmim")
    return found.group(1).lower(), found.group(2).lower()


def capacitor_deck(header, sizes, resistors=()):
    """AC runs of one MIM capacitor of each size, and of one rppd end of each resistor size."""
    lines = ["* MIM and rppd capacitance of the drawn sizes", header]
    for index, (w, l) in enumerate(sizes):
        lines += [f"V{index} a{index} 0 dc 0 ac 1", f"X{index} a{index} 0 cap_cmim w={w} l={l}"]
    for index, parameters in enumerate(resistors):
        text = " ".join(f"{key}={value}" for key, value in parameters)
        lines += [f"VR{index} ra{index} 0 dc 0.5 ac 1", f"VS{index} rb{index} 0 dc 0.5",
                  f"XR{index} ra{index} rb{index} 0 rppd {text}"]
    lines += [f".ac lin 1 {CAP_HZ:g} {CAP_HZ:g}", ".control", "run"]
    for index in range(len(sizes)):
        lines += [f"let c{index} = imag(-i(v{index}))", f'echo "cap {index} $&c{index}"']
    for index in range(len(resistors)):
        lines += [f"let e{index} = imag(-i(vr{index}))", f'echo "end {index} $&e{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_sizes(all_devices):
    """Distinct rppd parameter sets with an end on a node of the half circuit."""
    found = []
    for device in all_devices:
        if device.model == "rppd" and any(half_node(node)[0] for node in device.nodes[:2]):
            key = tuple(sorted(device.params.items()))
            if key not in found:
                found.append(key)
    return found


def resistor_elements(all_devices, sizes, end_caps):
    """(node, ground, C) for each rppd end on a node of the half circuit; the body sits on vss."""
    found = []
    for device in all_devices:
        if device.model != "rppd":
            continue
        key = tuple(sorted(device.params.items()))
        if key in sizes:
            found += capacitor(device.nodes[0], "0", end_caps[sizes.index(key)])
            found += capacitor(device.nodes[1], "0", end_caps[sizes.index(key)])
    return found


# ---------------------------------------------------------------- log reading

def read_branches(log):
    found = {}
    for node, value in re.findall(r"^branch (\S+) (\S+)$", log, re.MULTILINE):
        found[node] = _positive(value, f"branch {node}")
    return found


def read_op(log, all_devices):
    by_name = {device.name: device for device in all_devices}
    count = 0
    for name, field, value in re.findall(r"^op (\S+) (\S+) (\S+)$", log, re.MULTILINE):
        try:
            by_name[name].op[field] = float(value)
        except (KeyError, ValueError):
            raise measure.MeasureError(f"op: unreadable line for {name} {field}: {value}") from None
        count += 1
    missing = [d.name for d in all_devices if d.is_mos and len(d.op) != len(OP_FIELDS)]
    if missing or not count:
        raise measure.MeasureError(f"op: no operating point for {', '.join(missing[:5]) or 'any device'}")


def channel_nodes(all_devices):
    """Channel ends of every MOS device that touches a node of the half circuit."""
    watched = {node for pair in PAIRS.values() for node in pair}
    found = set()
    for device in all_devices:
        if device.is_mos and set(device.nodes[:3]) & watched:
            found.update(channel_ends(device))
    return found


def read_levels(log):
    levels = {}
    for node, value in re.findall(r"^level (\S+) (\S+)$", log, re.MULTILINE):
        try:
            levels[node] = float(value)
        except ValueError:
            raise measure.MeasureError(f"op: unreadable level of {node}: {value}") from None
    if not levels:
        raise measure.MeasureError("op: no node levels")
    return levels


def physical_ends(device, levels):
    """(drain, source) as the device conducts: an n source is its lower end, a p source its upper."""
    first, second = channel_ends(device)
    try:
        low_first = levels[first] <= levels[second]
    except KeyError as missing:
        raise measure.MeasureError(f"op: no level for {missing}") from None
    n_type = device.model.endswith("nmos")
    return (second, first) if low_first == n_type else (first, second)


def read_caps(log, count, kind="cap"):
    found = dict(re.findall(rf"^{kind} (\d+) (\S+)$", log, re.MULTILINE))
    values = []
    for index in range(count):
        if str(index) not in found:
            raise measure.MeasureError(f"{kind}: no value for size {index}")
        values.append(_positive(found[str(index)], f"{kind} {index}") / (2 * math.pi * CAP_HZ))
    return values


def _positive(text, what):
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"{what}: unreadable value {text}") from None
    if not math.isfinite(value) or value <= 0:
        raise measure.MeasureError(f"{what}: reads {text}")
    return value


# ---------------------------------------------------------------- small-signal sums

def channel_ends(device):
    return device.nodes[0], device.nodes[2]


def lumped(all_devices):
    """Parallel fingers merged: (gate, channel ends) with summed gm, gmb and gds."""
    groups = {}
    for device in all_devices:
        if not device.is_mos or abs(device.op["ids"]) < 1e-9:
            continue
        key = (device.model, device.nodes[1], frozenset(channel_ends(device)))
        group = groups.setdefault(key, {"gm": 0.0, "gmb": 0.0, "gds": 0.0})
        for name in group:
            group[name] += device.op[name]
    return groups


def node_conductance(all_devices, node):
    """Output conductance on node, a cascode seen through the conductance below it."""
    groups = lumped(all_devices)
    total = 0.0
    for key, device in groups.items():
        ends = key[2]
        if node not in ends:
            continue
        far = next(iter(ends - {node}), node)
        ro = 1 / device["gds"]
        if far in RAILS:
            total += 1 / ro
            continue
        below = sum(other["gds"] for other_key, other in groups.items()
                    if other_key != key and far in other_key[2] and node not in other_key[2])
        if below <= 0:
            continue
        gain = (device["gm"] + device["gmb"]) * ro
        total += 1 / (ro + (1 + gain) / below)
    return total


def side_sum(all_devices, name, function, *more):
    return sum(function(all_devices, node, *more) for node in PAIRS[name]) / 2


def gate_devices(all_devices, node, drain_node=None):
    return [device for device in all_devices if device.is_mos and device.nodes[1] == node
            and (drain_node is None or drain_node in channel_ends(device))]


# ---------------------------------------------------------------- parameters

def parameters(root, header, netlist_path, next_stage_text, decision_delay):
    """Half-circuit model and r_f for every code, from block runs at this corner."""
    return half_model(block_runs(root, header, netlist_path, next_stage_text), decision_delay)


def block_runs(root, header, netlist_path, next_stage_text):
    """Every block run of the model bench, read back."""
    netlist_text = Path(netlist_path).read_text()
    jobs = []
    for code in range(8):
        deck, lines = amplify_deck(header, netlist_text, next_stage_text, code, FS_DECISION, with_op=(code == 3))
        jobs.append((root / f"amplify{code}", "block", deck))
    deck, _ = amplify_deck(header, netlist_text, next_stage_text, 3, ZERO_DECISION, with_op=False)
    jobs.append((root / "zero", "block", deck))

    all_devices = devices(lines)
    cap_sizes = {
        "unit": mim_sizes(all_devices, PAIRS["p0"])[0],
        "feedback": mim_sizes(all_devices, PAIRS["f"])[0],
        "miller": mim_sizes(all_devices, PAIRS["z"])[0],
        "sense": [size for size in mim_sizes(all_devices, PAIRS["out"])
                  if size not in mim_sizes(all_devices, PAIRS["z"])][0],
        "load": next_stage_size(next_stage_text),
    }
    names = list(cap_sizes)
    resistors = resistor_sizes(all_devices)
    jobs.append((root / "caps", "caps", capacitor_deck(header, [cap_sizes[n] for n in names], resistors)))
    ngspice.run_all(jobs)

    caps_log = (root / "caps" / "caps.log").read_text()
    caps = dict(zip(names, read_caps(caps_log, len(names))))
    end_caps = read_caps(caps_log, len(resistors), "end")
    branches = {code: read_branches((root / f"amplify{code}" / "block.log").read_text()) for code in range(8)}
    zero = read_branches((root / "zero" / "block.log").read_text())
    op_log = (root / "amplify3" / "block.log").read_text()
    read_op(op_log, all_devices)
    levels = read_levels(op_log)
    return dict(lines=lines, devices=all_devices, levels=levels, caps=caps, branches=branches, zero=zero,
                wires=wire_elements(lines), resistors=resistor_elements(all_devices, resistors, end_caps))


def half_model(raw, decision_delay):
    lines, all_devices, levels, caps = raw["lines"], raw["devices"], raw["levels"], raw["caps"]
    branches, zero = raw["branches"], raw["zero"]
    ground, bridges = half_circuit(raw["wires"] + device_elements(all_devices, levels) + raw["resistors"])

    def half(readings, name):
        return sum(readings[node] for node in PAIRS[name]) / 2

    r_f = {code: half(branches[code], "f") for code in range(8)}
    r_reference = tuple(half(branches[3], f"p{k}") for k in range(UNITS))
    r_zero = tuple(half(zero, f"p{k}") for k in range(UNITS))

    input_pair = [d for node in PAIRS["x"] for d in gate_devices(all_devices, node)]
    stage2 = [d for node in PAIRS["o1"] for d in gate_devices(all_devices, node)
              if set(channel_ends(d)) & set(PAIRS["out"])]
    sources = [d for d in all_devices if d.is_mos and d.model.endswith("pmos")
               and set(channel_ends(d)) & set(PAIRS["out"]) and "vdd" in channel_ends(d)]
    cascodes = [d for d in all_devices if d.is_mos and set(channel_ends(d)) & set(PAIRS["o1"])
                and set(channel_ends(d)) & set(PAIRS["d"])]
    if not input_pair or not stage2 or not sources or not cascodes:
        raise measure.MeasureError("op: input pair, cascode, stage 2 or its source not found")

    ota = TwoStageOTA(
        gm1=sum(d.op["gm"] for d in input_pair) / 2,
        g1=side_sum(all_devices, "o1", node_conductance),
        c1=ground.get("o1", 0.0),
        i1=sum(abs(d.op["ids"]) for d in input_pair) / 2,
        cc=caps["miller"],
        rz=half(branches[3], "z"),
        c_bridge=0.0,
        gm2=sum(d.op["gm"] for d in stage2) / 2,
        g2=side_sum(all_devices, "out", node_conductance),
        c_out=ground.get("out", 0.0),
        i2=sum(abs(d.op["ids"]) for d in sources) / 2,
        gm_cascode=sum(d.op["gm"] + d.op["gmb"] for d in cascodes) / 2,
        c_cascode=ground.get("d", 0.0),
        c_z=ground.get("z", 0.0),
    )
    base = MDAC(
        ota=ota, c_unit=caps["unit"], c_f=caps["feedback"], r_dac=r_reference, r_f=r_f[3],
        c_x=ground.get("x", 0.0),
        c_plate=sum(ground.get(f"p{k}", 0.0)
                    for k in range(UNITS)) / UNITS,
        c_fplate=ground.get("f", 0.0),
        r_load=branches[3]["load"] + branches[3]["load_top"],
        c_load=caps["load"], t_decision=decision_delay, c_sense=caps["sense"],
        couplings=tuple((row, column, value) for (row, column), value in sorted(bridges.items())),
        notes=dict(r_zero=r_zero, r_reference=r_reference),
    )
    return base, r_f

