# ==============================================================================
# netlist.py : schematic reader and size check for the MDAC layout
# ==============================================================================
import fnmatch
import re
from dataclasses import dataclass, field

SCALE = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
PRIMITIVES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd",
              "cap_cmim": "cmim", "cparasitic": "wire"}
TERMINALS = {"nmos": ("d", "g", "s", "b"), "pmos": ("d", "g", "s", "b"),
             "rppd": ("a", "b", "body"), "cmim": ("top", "bot"), "wire": ("a", "b")}


@dataclass
class Device:
    name: str
    cell: str
    local: str
    kind: str
    nets: dict
    params: dict = field(default_factory=dict)


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


# ---------------------------------------------------------------- reader

def read(paths):
    """Subcircuits of the files as {name: (ports, [(instance, nets, model, params)])}."""
    lines = []
    for path in paths:
        with open(path) as handle:
            for raw in handle:
                line = raw.split("$")[0].rstrip()
                if not line.strip() or line.lstrip().startswith("*"):
                    continue
                if line.lstrip().startswith("+") and lines:
                    lines[-1] += " " + line.lstrip()[1:]
                else:
                    lines.append(line.strip())

    subckts, current = {}, None
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            current = tokens[1]
            subckts[current] = (tokens[2:], [])
        elif head == ".ends":
            current = None
        elif head.startswith(".") or current is None:
            continue
        elif head.startswith("x"):
            words = [t for t in tokens[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
            subckts[current][1].append((tokens[0], words[:-1], words[-1], params))
        else:
            raise ValueError(f"unsupported element in {current}: {line}")
    return subckts


def flatten(subckts, top):
    """Leaf devices of top, with nets as seen from top (inner nets as INST.net)."""
    if top not in subckts:
        raise KeyError(f"no subcircuit {top}")
    devices = []

    def walk(cell, prefix, netmap):
        ports, instances = subckts[cell]
        for name, nets, model, params in instances:
            mapped = [netmap.get(n, prefix + n) for n in nets]
            if model in subckts:
                inner = subckts[model][0]
                if len(inner) != len(mapped):
                    raise ValueError(f"{prefix}{name}: {len(mapped)} nets for {len(inner)} ports of {model}")
                walk(model, prefix + name + ".", dict(zip(inner, mapped)))
            elif model in PRIMITIVES:
                kind = PRIMITIVES[model]
                pins = TERMINALS[kind]
                if len(mapped) != len(pins):
                    raise ValueError(f"{prefix}{name}: {len(mapped)} nets for a {kind}")
                devices.append(Device(prefix + name, cell, name, kind, dict(zip(pins, mapped)), params))
            else:
                raise ValueError(f"{prefix}{name}: unknown model {model}")

    ports = subckts[top][0]
    walk(top, "", {p: p for p in ports})
    return devices


# ---------------------------------------------------------------- sizes

def lookup(sizes, device):
    for pattern, entry in sizes.get(device.cell, {}).items():
        if fnmatch.fnmatchcase(device.local, pattern):
            return entry
    raise KeyError(f"no size for {device.name} ({device.cell} {device.local})")


def size_errors(devices, sizes):
    """Differences between the layout table and the schematic, one line each.

    A transistor must be drawn in as many fingers as the schematic gives it
    (ng times m), so that every extracted finger has the schematic's width.
    """
    errors = []
    for device in devices:
        if device.kind == "wire":
            continue
        try:
            kind, w, l, m, fingers = lookup(sizes, device)
        except KeyError as error:
            errors.append(str(error.args[0]))
            continue
        drawn = {"kind": kind, "w": w, "l": l, "m": m}
        given = {"kind": device.kind,
                 "w": value(device.params.get("w", "0")) * 1e6,
                 "l": value(device.params.get("l", "0")) * 1e6,
                 "m": int(value(device.params.get("m", "1")))}
        keys = ["kind", "w", "l", "m"]
        if device.kind in ("nmos", "pmos"):
            drawn["fingers"] = fingers
            given["fingers"] = int(value(device.params.get("ng", "1"))) * given["m"]
            keys.append("fingers")
        for key in keys:
            same = drawn[key] == given[key] if key in ("kind", "m", "fingers") \
                else abs(drawn[key] - given[key]) < 1e-6
            if not same:
                errors.append(f"{device.name}: {key} is {given[key]} in the schematic, "
                              f"{drawn[key]} in the layout")
    return errors
