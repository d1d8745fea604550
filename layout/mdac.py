# ==============================================================================
# mdac.py : MDAC core layout on the SG13G2 PCells
# ==============================================================================
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/mdac.py -rd out=build/gds/mdac.gds
import fnmatch
import math
import os
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import netlist  # noqa: E402

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# kind, w (um, per device as in the schematic), l (um), m, drawn fingers.
# A device drawn in several units (interleaved pairs) splits its fingers
# evenly over the units. An rppd drawn in two legs is folded once. Keys are
# patterns on the schematic's names.

REFRESH = 12                                  # CMFB refresh units, xcrtp and xcrtn
EMPTY = 21                                    # CMFB emptied units, xcetp and xcetn

SIZES = {
    "mdac": {
        "XTP[PN]":        ("nmos",  2.0,  0.3,  1,  1),
        "XS[F210][PN]N":  ("nmos",  2.0,  0.3,  1,  1),
        "XS[F210][PN]P":  ("pmos",  4.0,  0.3,  1,  1),
        "XD[PN][210]N":   ("nmos",  0.5,  0.13, 1,  1),
        "XD[PN][210]P":   ("pmos",  1.0,  0.13, 1,  1),
        "XDZ[210]N":      ("nmos",  1.0,  0.13, 1,  1),
        "XDZ[210]P":      ("pmos",  2.0,  0.13, 1,  1),
        "XRP[210]P":      ("pmos", 10.0,  0.3,  1,  1),
        "XRN[210]N":      ("pmos", 10.0,  0.3,  1,  1),
        "XRN[210]P":      ("nmos",  2.5,  0.3,  1,  1),
        "XRP[210]N":      ("nmos",  2.5,  0.3,  1,  1),
        "XR[PN][210][BC]": ("rppd", 0.5,  6.0,  1,  1),
        "XZ[210][PN]N":   ("nmos",  3.6,  0.3,  1,  1),
        "XZ[210][PN]P":   ("pmos", 18.0,  0.3,  1,  1),
        "XZ[210][PN]B":   ("rppd",  0.5,  6.0,  1,  1),
        "XC[F210][PN]":   ("cmim",  9.08, 9.08, 1,  1),
    },
    "trim_switch": {
        "XN[210][AB]":    ("nmos",  0.5,  0.13, 1,  1),
        "XP[210][AB]":    ("pmos",  0.5,  0.13, 1,  1),
        "XN2I":           ("nmos",  1.0,  0.13, 1,  1),
        "XP2I":           ("pmos",  2.0,  0.13, 1,  1),
        "XN[10]I":        ("nmos",  0.5,  0.13, 1,  1),
        "XP[10]I":        ("pmos",  1.0,  0.13, 1,  1),
        "XNB":            ("nmos",  1.53, 0.3,  1,  1),
        "XPB":            ("pmos",  7.7,  0.3,  1,  1),
        "XN4":            ("nmos",  0.88, 0.3,  1,  1),
        "XP4":            ("pmos",  4.4,  0.3,  1,  1),
        "XN2":            ("nmos",  0.45, 0.3,  1,  1),
        "XP2":            ("pmos",  2.24, 0.3,  1,  1),
        "XN1":            ("nmos",  0.3,  0.3,  1,  1),
        "XP1":            ("pmos",  1.5,  0.3,  1,  1),
        "XRB":            ("rppd",  0.5, 14.2,  1,  1),
        "XR4":            ("rppd",  0.5, 24.4,  1,  1),
        "XR2":            ("rppd",  0.5, 49.3,  1,  1),
        "XR1":            ("rppd",  0.5, 105.0, 1,  2),
    },
    "ota": {
        "xmbn":           ("nmos", 80.0,  4.0,  1, 16),
        "xmbn[24]":       ("nmos", 40.0,  4.0,  1,  8),
        "xmbn[35]":       ("nmos", 10.0,  0.5,  1,  2),
        "xmbp":           ("pmos",  4.0,  0.5,  4,  4),
        "xmbp2":          ("pmos", 12.4,  0.7,  1,  2),
        "xmpbnc":         ("pmos",  4.0,  0.5,  4,  4),
        "xmnbnc":         ("nmos", 40.0,  4.0,  1,  8),
        "xrbnc":          ("rppd",  0.5, 35.0,  1,  1),
        "xmsu":           ("pmos",  2.0,  0.5,  1,  1),
        "xmsup":          ("pmos", 12.0,  0.5,  1,  3),
        "xmsun":          ("nmos",  0.5, 20.0,  1,  1),
        "xrpc":           ("rppd",  0.5, 85.0,  1,  2),
        "xmpcd":          ("pmos", 16.4,  0.35, 1,  2),
        "xmpcs":          ("nmos", 20.0,  4.0,  1,  4),
        "xmtail":         ("pmos",  4.0,  0.5, 36, 36),
        "xmi[pn]":        ("pmos", 35.0,  0.35, 1,  7),
        "xmst":           ("pmos", 15.0,  0.3,  1,  3),
        "xmpc[pn]":       ("pmos", 100.0, 0.35, 1, 20),
        "xmnc[pn]":       ("nmos", 120.0, 4.0,  1, 24),
        "xmnl[pn]":       ("nmos", 120.0, 4.0,  1, 24),
        "xmn2[pn]":       ("nmos", 90.0,  1.2,  1, 18),
        "xmp2[pn]":       ("pmos", 560.0, 0.7,  1, 70),
        "xrz[pn]":        ("rppd",  2.0, 44.0,  1,  1),
        "xcc[pn]":        ("cmim", 13.0, 13.0,  1,  1),
        "xmeq1":          ("nmos",  2.0,  0.3,  1,  1),
        "xmeqn":          ("nmos",  4.0,  0.3,  1,  1),
        "xmeqp":          ("pmos",  8.0,  0.3,  1,  2),
        "xcs[pn]":        ("cmim",  5.8,  5.8,  1,  1),
        "xcrt[pn]":       ("cmim",  2.0,  2.0, REFRESH, REFRESH),
        "xcet[pn]":       ("cmim",  2.0,  2.0, EMPTY, EMPTY),
        "xm[rs][1-4]p":   ("pmos",  1.0,  0.3,  1,  1),
        "xm[rs][1-8]n":   ("nmos",  1.0,  0.3,  1,  1),
        "xmr[3-8]":       ("nmos",  1.0,  0.3,  1,  1),
        "xms[5-8]":       ("nmos",  0.5,  0.13, 1,  1),
        "xmsd":           ("nmos",  1.0,  0.13, 1,  1),
    },
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The capacitor array sits at the top of a centre column with the OTA core
# below it. The P-side switches and output stage stand left of that column
# and the N side right of it, drawn as mirror images, so that each output
# stays on its own side between its trim switch and its stage 2. Each row
# has a gate channel above and a source/drain channel below, one Metal3
# track per net; Metal4 trunks beside the centre column join the channels.
# Side rows list their devices outward to inward (the last one is nearest
# the centre).

ROWS_P = [
    ("pmos", ["XTRP.XP0A", "XTRP.XP0B", "XTRP.XP0I", "XTRP.XP1A", "XTRP.XP1B", "XTRP.XP1I",
              "XTRP.XP2A", "XTRP.XP2B", "XTRP.XP2I", "XDZ0P", "XDZ1P", "XDZ2P",
              "XDP0P", "XDP1P", "XDP2P"]),
    ("nmos", ["XTRP.XN0A", "XTRP.XN0B", "XTRP.XN0I", "XTRP.XN1A", "XTRP.XN1B", "XTRP.XN1I",
              "XTRP.XN2A", "XTRP.XN2B", "XTRP.XN2I", "XDZ0N", "XDZ1N", "XDZ2N",
              "XDP0N", "XDP1N", "XDP2N"]),
    ("pmos", ["XRP0P", "XRP1P", "XRP2P", "XTRP.XP1", "XTRP.XP2", "XTRP.XP4", "XTRP.XPB",
              "XSFPP", "XZ0PP", "XS0PP", "XZ1PP", "XS1PP", "XZ2PP", "XS2PP"]),
    ("nmos", ["XRN0P", "XRN1P", "XRN2P", "XTRP.XN1", "XTRP.XN2", "XTRP.XN4", "XTRP.XNB",
              "XSFPN", "XZ0PN", "XS0PN", "XZ1PN", "XS1PN", "XZ2PN", "XS2PN"]),
    ("rppd", ["XZ0PB", "XRP0B", "XRN0B", "XZ1PB", "XRP1B", "XRN1B", "XZ2PB", "XRP2B", "XRN2B"]),
    ("rppd", ["XTRP.XR4~", "XTRP.XRB~"]),
    ("rppd", ["XTRP.XR2~"]),
    ("rppd", ["XTRP.XR1~"]),
    ("pmos", ["XOTA.xms3p", "XOTA.xms1p", ("part", "XOTA.xmp2p", 35)]),
    ("pmos", [("part", "XOTA.xmp2p", 35)]),
    ("cmim", ["XOTA.xccp"]),
    ("rppd", ["~XOTA.xrzp"]),
    ("nmos", ["XOTA.xms3n", "XOTA.xms1n", "XOTA.xmn2p"]),
]

ROWS_N = [
    ("pmos", ["XTRN.XP0A", "XTRN.XP0B", "XTRN.XP0I", "XTRN.XP1A", "XTRN.XP1B", "XTRN.XP1I",
              "XTRN.XP2A", "XTRN.XP2B", "XTRN.XP2I", "XDN0P", "XDN1P", "XDN2P"]),
    ("nmos", ["XTRN.XN0A", "XTRN.XN0B", "XTRN.XN0I", "XTRN.XN1A", "XTRN.XN1B", "XTRN.XN1I",
              "XTRN.XN2A", "XTRN.XN2B", "XTRN.XN2I", "XDN0N", "XDN1N", "XDN2N"]),
    ("pmos", ["XRN0N", "XRN1N", "XRN2N", "XTRN.XP1", "XTRN.XP2", "XTRN.XP4", "XTRN.XPB",
              "XSFNP", "XZ0NP", "XS0NP", "XZ1NP", "XS1NP", "XZ2NP", "XS2NP"]),
    ("nmos", ["XRP0N", "XRP1N", "XRP2N", "XTRN.XN1", "XTRN.XN2", "XTRN.XN4", "XTRN.XNB",
              "XSFNN", "XZ0NN", "XS0NN", "XZ1NN", "XS1NN", "XZ2NN", "XS2NN"]),
    ("rppd", ["XZ0NB", "XRP0C", "XRN0C", "XZ1NB", "XRP1C", "XRN1C", "XZ2NB", "XRP2C", "XRN2C"]),
    ("rppd", ["XTRN.XR4~", "XTRN.XRB~"]),
    ("rppd", ["XTRN.XR2~"]),
    ("rppd", ["XTRN.XR1~"]),
    ("pmos", ["XOTA.xms4p", "XOTA.xms2p", ("part", "XOTA.xmp2n", 35)]),
    ("pmos", [("part", "XOTA.xmp2n", 35)]),
    ("cmim", ["XOTA.xccn"]),
    ("rppd", ["~XOTA.xrzn"]),
    ("nmos", ["XOTA.xms4n", "XOTA.xms2n", "XOTA.xmn2n"]),
]

# A part entry draws some of a device's fingers. A pair entry interleaves
# two matched devices, a mirror entry draws its second device reversed, and
# a flip entry turns a capacitor so that its bottom plate leaves upward.
# A resistor stands with its a end up, or lies flat with its a end on the
# right ("~name") or its b end there ("name~"). Rows are centred on x = 0.
ROWS_OTA = [
    ("nmos", [("mirror", "XTPP", "XTPN")]),
    ("pmos", [("part", "XOTA.xmtail", 18), ("pair", "XOTA.xmip", "XOTA.xmin"),
              ("part", "XOTA.xmtail", 18)]),
    ("pmos", ["XOTA.xmpcp", "XOTA.xmst", "XOTA.xmeqp", "XOTA.xmpcn"]),
    ("nmos", [("part", "XOTA.xmncp", 8), "XOTA.xmeq1", ("part", "XOTA.xmncn", 8)]),
    ("nmos", [("part", "XOTA.xmncp", 8), "XOTA.xmeqn", ("part", "XOTA.xmncn", 8)]),
    ("nmos", [("part", "XOTA.xmncp", 8), ("part", "XOTA.xmncn", 8)]),
    ("nmos", ["XOTA.xmr1n", "XOTA.xmr7", "XOTA.xmr5", "XOTA.xmr3", "XOTA.xms7", "XOTA.xms5",
              "XOTA.xmsd", "XOTA.xms6", "XOTA.xms8", "XOTA.xmr4", "XOTA.xmr6", "XOTA.xmr8",
              "XOTA.xmr2n"]),
    ("cmim", [("flip", "XOTA.xcsp"), ("flip", "XOTA.xcrtp"), ("flip", "XOTA.xcetp"),
              ("flip", "XOTA.xcetn"), ("flip", "XOTA.xcrtn"), ("flip", "XOTA.xcsn")]),
    ("nmos", [("pair", "XOTA.xmnlp", "XOTA.xmnln", 8)]),
    ("nmos", [("pair", "XOTA.xmnlp", "XOTA.xmnln", 8)]),
    ("nmos", [("pair", "XOTA.xmnlp", "XOTA.xmnln", 8)]),
    ("pmos", ["XOTA.xmr1p", "XOTA.xmbp", "XOTA.xmbp2", "XOTA.xmpbnc", "XOTA.xmsu", "XOTA.xmsup",
              "XOTA.xmpcd", "XOTA.xmr2p"]),
    ("nmos", [("part", "XOTA.xmbn", 8), "XOTA.xmbn2", "XOTA.xmbn3"]),
    ("nmos", [("part", "XOTA.xmbn", 8), "XOTA.xmbn4", "XOTA.xmbn5"]),
    ("nmos", ["XOTA.xmnbnc", "XOTA.xmpcs", "XOTA.xmsun"]),
    ("rppd", ["~XOTA.xrbnc"]),
    ("rppd", ["~XOTA.xrpc"]),
]

# Capacitor array: columns -1..2 and rows -1..4 on one pitch, the outer ring
# dummies, the middle column gap widened. P and N units alternate so that
# each side's four share a centroid.
UNIT = 9.08
PITCH = 16.5
MIDDLE = 10.0         # extra width of the middle column gap, which holds two lanes apart
LANE = 4.2            # middle lanes either side of x = 0
DROP_KEEP = 6.0       # other trunks stay this far from a summing-node drop
ARRAY = {
    (0, 0): "XC2P", (1, 1): "XCFP", (0, 2): "XC1P", (1, 3): "XC0P",
    (1, 0): "XC2N", (0, 1): "XCFN", (1, 2): "XC1N", (0, 3): "XC0N",
}

# Nets whose wiring capacitance moves the loop: kept off their neighbours.
SENSITIVE = ["sum[pn]", "bot*", "out[pn]", "inp", "inn", "XOTA.o1[pn]", "XOTA.cmfb",
             "XOTA.z[pn]", "XOTA.d1[pn]"]

# ------------------------------------------------------------------------------
# Process values
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0),
    "TM1": (126, 0),
}
VIAS = {"V1": ("M1", "M2"), "V2": ("M2", "M3"), "V3": ("M3", "M4"), "V4": ("M4", "M5"),
        "TV1": ("M5", "TM1")}
STACK = ["M1", "M2", "M3", "M4", "M5", "TM1"]

WIRE = 0.28           # Metal2 to Metal4 wires
TRACK = 0.8           # track pitch in a channel
TRUNK = 1.2           # trunk pitch
CUT = 0.19            # Via1 to Via4
PAD = 0.40            # lone via landing, above the minimum area
GAP = {"nmos": 0.8, "pmos": 0.8, "rppd": 1.2, "cmim": 3.0}
CHANNEL_MARGIN = 0.45
TM_WIDTH = 1.64
RPPD_KAPPA = 1.85     # rppd model: a bend adds 2 weff / kappa + ps to the length
RPPD_WIDEN = 0.006    # rppd model: weff - w
RPPD_SPACE = 0.18     # rppd PCell: leg spacing ps

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mdac")
INDEX = {name: layout.layer(*ld) for name, ld in LAYERS.items()}


def nm(value):
    return int(round(value * 200.0)) * 5


def snap(value):
    return nm(value) / 1000.0


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(INDEX[layer]).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                             nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(cell, layer, x1, y1, x2, y2):
    """A straight wire of WIRE width, reaching past both ends to enclose vias."""
    half, end = WIRE / 2, 0.15
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    if abs(x1 - x2) < 1e-9:
        box(cell, layer, x1 - half, min(y1, y2) - end, x1 + half, max(y1, y2) + end)
    else:
        box(cell, layer, min(x1, x2) - end, y1 - half, max(x1, x2) + end, y1 + half)


def stack(cell, x, y, lower, upper, pads=True):
    """Vias from lower to upper metal at one point, with landing pads between."""
    first, last = STACK.index(lower), STACK.index(upper)
    for i in range(first, last):
        name = [v for v, (a, b) in VIAS.items() if a == STACK[i]][0]
        if name == "TV1":
            square(cell, "TV1", x, y, 0.42)
            square(cell, "M5", x, y, 0.8)
            square(cell, "TM1", x, y, TM_WIDTH)
        else:
            square(cell, name, x, y, CUT)
            if pads:
                for metal in VIAS[name]:
                    square(cell, metal, x, y, PAD)


# ---------------------------------------------------------------- PCells

PCELLS = {}
M4_PADS = {}                                  # row cell -> Metal4 landings that trunks avoid


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in PCELLS:
        values = {k: (v if isinstance(v, str) else f"{v:.4f}".rstrip("0").rstrip(".") + "u")
                  for k, v in params.items()}
        cell = layout.create_cell(kind, "SG13_dev", values)
        if cell is None:
            raise RuntimeError(f"PCell {kind} {values} failed")
        PCELLS[key] = cell
    return PCELLS[key]


def boxes(cell, layer):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) != LAYERS[layer]:
            continue
        for it in cell.begin_shapes_rec(index):
            if not it.shape().is_text():
                b = it.shape().bbox().transformed(it.trans())
                found.append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
    return found


def columns(found, min_height):
    """Distinct vertical stripes (left, right) of a PCell layer, left to right."""
    stripes = {}
    for x1, y1, x2, y2 in found:
        if y2 - y1 >= min_height - 1e-6:
            stripes[round(x1, 3)] = (x1, x2)
    return [stripes[k] for k in sorted(stripes)]


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

CELLS = [os.path.join(ROOT, "cells", f) for f in ("ota.spice", "trim_switch.spice", "mdac.spice")]
SUBCKTS = netlist.read(CELLS)
PORTS = SUBCKTS["mdac"][0]
DEVICES = {d.name: d for d in netlist.flatten(SUBCKTS, "mdac") if d.kind != "wire"}
MISMATCHES = netlist.size_errors(DEVICES.values(), SIZES)
if MISMATCHES:
    raise RuntimeError("size table differs from the schematic:\n  " + "\n  ".join(MISMATCHES))


def size(name):
    return netlist.lookup(SIZES, DEVICES[name])


# ------------------------------------------------------------------------------
# Row items
# ------------------------------------------------------------------------------
# Every item leaves terminals (net, x, y, side): a Via1 landing from which a
# Metal2 drop runs up ("up") or down ("down") to the net's track.

def finger(name):
    kind, w, l, m, fingers = size(name)
    width = w * m / fingers
    if abs(width * 100 - round(width * 100)) > 1e-6:
        # the PCell drops the contacts of a finger off the 10 nm grid
        raise ValueError(f"{name}: finger width {width:.4f} um is off the 10 nm grid")
    return width


def mos_items(name, count=None, reverse=False):
    device = DEVICES[name]
    kind, w, l, m, fingers = size(name)
    nets = device.nets
    count = count or fingers
    strips = [nets["s"] if i % 2 == 0 else nets["d"] for i in range(count + 1)]
    if reverse:
        strips.reverse()
    return [dict(type="mos", kind=kind, l=l, wf=finger(name), strips=strips,
                 gates=[nets["g"]] * count)]


def pair_items(name_a, name_b, count=None):
    """Two matched devices in units of two fingers (one where the count is
    odd), ABBA order, with a dummy finger at each end."""
    kind, w, l, m, fingers = size(name_a)
    count = count or fingers
    if size(name_b) != size(name_a):
        raise ValueError(f"{name_a} and {name_b} cannot be interleaved")
    wf = finger(name_a)
    unit = 2 if count % 2 == 0 else 1
    rail = "vdd" if kind == "pmos" else "vss"
    dummy = dict(type="mos", kind=kind, l=l, wf=wf, strips=[rail, rail], gates=[rail])
    items = [dummy]
    for index in range(count // unit):
        order = (name_a, name_b) if index % 2 == 0 else (name_b, name_a)
        for name in order:
            nets = DEVICES[name].nets
            strips = [nets["s"], nets["d"], nets["s"]][:unit + 1]
            items.append(dict(type="mos", kind=kind, l=l, wf=wf, gates=[nets["g"]] * unit,
                              strips=strips))
    return items + [dict(dummy)]


def expand(entry):
    if isinstance(entry, tuple):
        form, *names = entry
        if form == "mirror":
            return mos_items(names[0]) + mos_items(names[1], reverse=True)
        if form == "pair":
            return pair_items(*names)
        if form == "part":
            return mos_items(*names)
        if form == "flip":
            return [dict(item, flip=True) for item in expand(names[0])]
        raise ValueError(f"unknown row entry {entry}")
    name = entry.strip("~")
    kind, w, l, m, fingers = size(name)
    nets = DEVICES[name].nets
    if kind == "rppd":
        ends = (nets["b"], nets["a"]) if entry.endswith("~") else (nets["a"], nets["b"])
        return [dict(type="rppd", w=w, l=l, segments=fingers, nets=ends, flat="~" in entry)]
    if kind == "cmim":
        return [dict(type="cmim", w=w, l=l, m=m, nets=(nets["top"], nets["bot"]))]
    return mos_items(name)


def draw_mos(cell, x, item, terms):
    l, wf, nf = item["l"], item["wf"], len(item["gates"])
    device = pcell(item["kind"], w=wf * nf, l=l, ng=str(nf))
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(nm(x), 0)))
    strips = columns(boxes(device, "M1"), wf)
    gates = columns(boxes(device, "GatPoly"), wf)
    activ = max(b[2] for b in boxes(device, "Activ"))
    if len(strips) != nf + 1 or len(gates) != nf:
        raise RuntimeError(f"unexpected {item['kind']} PCell: {len(strips)} strips, {len(gates)} gates")

    # source and drain landings below the diffusion
    for (x1, x2), net in zip(strips, item["strips"]):
        xc = snap(x + (x1 + x2) / 2)
        box(cell, "M1", xc - 0.155, -0.45, xc + 0.155, 0.25)
        square(cell, "V1", xc, -0.25, CUT)
        terms.append((net, xc, -0.25, "down"))

    # gate bars above, one per run of equal nets
    index = 0
    while index < nf:
        last = index
        while last + 1 < nf and item["gates"][last + 1] == item["gates"][index]:
            last += 1
        gx1, gx2 = x + gates[index][0], x + gates[last][1]
        if gx2 - gx1 < 0.30:
            middle = (gx1 + gx2) / 2
            gx1, gx2 = middle - 0.15, middle + 0.15
        yb = wf + 0.17
        box(cell, "GatPoly", gx1, yb, gx2, yb + 0.36)
        count = max(1, math.ceil((gx2 - gx1) / 6.0))
        for k in range(count):
            xc = snap(gx1 + (k + 0.5) * (gx2 - gx1) / count)
            yc = snap(yb + 0.18)
            square(cell, "Cont", xc, yc, 0.16)
            box(cell, "M1", xc - 0.155, yc - 0.155, xc + 0.155, yc + 0.555)
            square(cell, "V1", xc, yc + 0.40, CUT)
            terms.append((item["gates"][index], xc, yc + 0.40, "up"))
        index = last + 1
    return x + activ, wf + 0.17 + 0.36 + 0.4


def draw_rppd(cell, x, item, terms):
    w, l, segments = item["w"], item["l"], item["segments"]
    a, b = item["nets"]
    if segments == 2:
        return draw_hairpin(cell, x, item, terms)
    if segments != 1:
        raise ValueError(f"rppd in {segments} segments")
    device = pcell("rppd", w=w, l=l)
    if item["flat"]:
        # turned a quarter: the first end lands on the right
        cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(pya.Trans.R90, nm(x + l + 0.61), 0)))
        terms.append((a, x + l + 0.61 + 0.28, w / 2, "down"))
        terms.append((b, x + 0.61 - 0.28, w / 2, "down"))
        for xc in (x + l + 0.61 + 0.28, x + 0.61 - 0.28):
            square(cell, "V1", xc, w / 2, CUT)
        return x + l + 1.22, w
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(nm(x), 0)))
    square(cell, "V1", x + w / 2, -0.28, CUT)
    square(cell, "V1", x + w / 2, l + 0.28, CUT)
    terms.append((b, x + w / 2, -0.28, "down"))
    terms.append((a, x + w / 2, l + 0.28, "up"))
    return x + w, l + 0.43


def draw_hairpin(cell, x, item, terms):
    """A flat rppd folded once, both ends on the right. The legs are drawn so
    that the kit's model, which counts the bend, gives it the effective
    length of the straight resistor in the schematic."""
    w, l = item["w"], item["l"]
    if not item["flat"]:
        raise ValueError("a folded rppd is drawn flat only")
    leg = snap((l - 2 * (w + RPPD_WIDEN) / RPPD_KAPPA - RPPD_SPACE) / 2)
    device = pcell("rppd", w=w, l=leg, b="1")
    right = x + leg + 0.7
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(pya.Trans.R90, nm(right), 0)))
    lower, upper = w / 2, w + 0.18 + w / 2
    square(cell, "V1", right + 0.28, lower, CUT)
    terms.append((item["nets"][1], right + 0.28, lower, "down"))

    # the upper end steps out on Metal1 so that its drop clears the lower one
    box(cell, "M1", right + 0.13, upper - 0.23, right + 1.0, upper + 0.23)
    square(cell, "V1", right + 0.8, upper, CUT)
    terms.append((item["nets"][0], right + 0.8, upper, "down"))
    return right + 1.0, 2 * w + 0.18


def draw_cmim(cell, x, item, terms):
    """Units on one merged bottom plate under one TopMetal1 sheet. The bottom
    plate leaves downward and the top plate upward, or the other way round
    where the item is flipped."""
    w, l, m = item["w"], item["l"], item["m"]
    top_net, bottom_net = item["nets"]
    per_row = math.ceil(math.sqrt(m))
    rows = math.ceil(m / per_row)
    pitch_x, pitch_y = w + 1.2, l + 1.2
    base = 1.6                                    # MIM bottom, above the plate tab
    x2 = x + per_row * pitch_x
    y2 = base - 0.6 + rows * pitch_y
    island = y2 + 0.6
    height = island + 1.7
    middle = snap((x + x2) / 2)
    flip = item.get("flip", False)

    def fy(y):
        return height - y if flip else y

    def side(direction):
        return {"up": "down", "down": "up"}[direction] if flip else direction

    def plate(layer, x1, y1, x2, y2):
        box(cell, layer, x1, fy(y1), x2, fy(y2))

    unit = pcell("cmim", w=w, l=l)
    for k in range(m):
        ux, uy = x + 0.6 + (k % per_row) * pitch_x, base + (k // per_row) * pitch_y
        cell.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(nm(ux), nm(min(fy(uy), fy(uy + l))))))
    plate("M5", x, base - 0.6, x2, y2)
    plate("TM1", x + 0.6, base, x2 - 0.6, y2 - 0.6)

    # bottom plate: tab to a stack
    plate("M5", middle - 0.4, 0.0, middle + 0.4, base - 0.6)
    stack(cell, middle, fy(0.3), "M2", "M5")
    M4_PADS.setdefault(cell.name, []).extend([(middle, fy(0.3)), (middle, fy(y2 + 1.6))])
    terms.append((bottom_net, middle, fy(0.3), side("down")))

    # top plate: TopMetal1 tab over an island beyond the plate
    plate("TM1", middle - TM_WIDTH / 2, y2 - 0.6, middle + TM_WIDTH / 2, island + 1.1)
    stack(cell, middle, fy(island + 0.4), "M5", "TM1")
    plate("M5", middle - 0.4, island, middle + 0.4, island + 1.4)
    stack(cell, middle, fy(island + 1.0), "M2", "M5")
    terms.append((top_net, middle, fy(island + 1.0), side("up")))
    return x2, height


# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------

def sensitive(net):
    return any(fnmatch.fnmatchcase(net, p) for p in SENSITIVE)


def interleave(nets):
    """Track order with an empty track either side of each sensitive net."""
    order = []
    for net in sorted(n for n in nets if sensitive(n)):
        order += [net, None]
    return order + sorted(n for n in nets if not sensitive(n))


class Row:
    """Devices on one line with a gate channel above and a diffusion channel below."""

    def __init__(self, name, kind, entries):
        self.name, self.kind = name, kind
        self.cell = layout.create_cell(name)
        self.terms = []
        items = [item for entry in entries for item in expand(entry)]
        draw = {"mos": draw_mos, "rppd": draw_rppd, "cmim": draw_cmim}

        x, height = 1.6, 0.0
        for item in items:
            x_end, item_top = draw[item["type"]](self.cell, x, item, self.terms)
            height = max(height, item_top)
            x = x_end + GAP[kind]
        self.width = 2 * snap((x - GAP[kind] + 1.6) / 2)
        bottom = self.taps() if kind in ("nmos", "pmos") else -0.7
        self.route(height, bottom)

    def taps(self):
        """One tap strip under the whole row, so every device is near its tie."""
        rail = "vdd" if self.kind == "pmos" else "vss"
        length = self.width - 0.4
        strip = pcell("ntap1" if self.kind == "pmos" else "ptap1", w=length, l=1.0)
        self.cell.insert(pya.CellInstArray(strip.cell_index(), pya.Trans(nm(0.2), nm(-1.95))))
        for xc in (0.6, self.width - 0.6):
            square(self.cell, "V1", xc, -1.45, CUT)
            self.terms.append((rail, xc, -1.45, "down"))
        if self.kind == "pmos":
            top = max(t[2] for t in self.terms) + 0.2
            box(self.cell, "NWell", -0.4, -2.6, self.width + 0.4, top)
        return -2.6

    def route(self, height, bottom):
        up = interleave({t[0] for t in self.terms if t[3] == "up"})
        down = interleave({t[0] for t in self.terms if t[3] == "down"})
        up_base = height + CHANNEL_MARGIN + 0.3
        down_base = bottom - CHANNEL_MARGIN - 0.3
        self.tracks = {}                      # net -> list of (y, x1, x2)
        track_y = {("up", n): up_base + i * TRACK for i, n in enumerate(up) if n}
        track_y.update({("down", n): down_base - i * TRACK for i, n in enumerate(down) if n})
        spans = {}
        for net, x, y, side in self.terms:
            ty = track_y[(side, net)]
            wire(self.cell, "M2", x, y, x, ty)
            square(self.cell, "V2", x, ty, CUT)
            x1, x2 = spans.get((side, net), (x, x))
            spans[(side, net)] = (min(x1, x), max(x2, x))
        for (side, net), (x1, x2) in spans.items():
            self.tracks.setdefault(net, []).append((track_y[(side, net)], x1, x2))
        self.top = up_base + max(len(up) - 1, 0) * TRACK + 0.5
        self.bottom = down_base - max(len(down) - 1, 0) * TRACK - 0.5
        self.height = self.top - self.bottom


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------

class Array:
    """Unit capacitors with a dummy ring. Bottom plates leave on Metal5 through
    the gaps between rows, top plates join on Metal4 lanes in the gaps between
    columns, and the two summing nodes are drawn as mirror images."""

    def __init__(self, cell, ay):
        self.cell, self.ay = cell, ay
        self.ax = -(3 * PITCH + MIDDLE + UNIT) / 2
        self.exits = []                       # (net, side, y) of Metal5 leaving the array
        self.drops = {}                       # net -> [(x, y)] of Metal4 drops
        unit = pcell("cmim", w=UNIT, l=UNIT)
        for c in range(-1, 3):
            for r in range(-1, 5):
                cell.insert(pya.CellInstArray(unit.cell_index(),
                                              pya.Trans(nm(self.mx(c)), nm(self.my(r)))))
        self.left = self.mx(-1) - 0.6
        self.right = self.mx(2) + UNIT + 0.6
        self.bottom = self.my(-1) - 0.6
        self.top = self.my(4) + UNIT + 0.6
        self.bottom_plates()
        self.top_plates()
        self.dummies()

    def mx(self, c):
        return self.ax + (c + 1) * PITCH + (MIDDLE if c > 0 else 0.0)

    def my(self, r):
        return self.ay + (r + 1) * PITCH

    def gx(self, c):                          # middle of the gap left of column c
        return (self.mx(c - 1) + UNIT + self.mx(c)) / 2

    def gy(self, r):                          # middle of the gap below row r
        return self.my(r) - (PITCH - UNIT) / 2

    def nets(self, c, r):
        device = DEVICES[ARRAY[(c, r)]]
        return device.nets["top"], device.nets["bot"]

    def bottom_plates(self):
        """P plates leave to the left, N plates to the right. Where the two of
        a row must cross, both step down to Metal4 under their own plate so
        that the pair stays alike."""
        cell = self.cell
        for r in range(4):
            sides = {c: "L" if self.nets(c, r)[1].endswith("p") else "R" for c in (0, 1)}
            crossing = sides[0] == "R"
            for c in (0, 1):
                net = self.nets(c, r)[1]
                side = sides[c]
                xc = self.mx(c) + UNIT / 2
                edge = self.left - 1.0 if side == "L" else self.right + 1.0
                ey = self.gy(r) + (1.0 if side == "R" or not crossing else -1.0)
                if crossing:
                    stack(cell, xc, self.my(r) - 0.3, "M4", "M5")
                    wire(cell, "M4", xc, self.my(r) - 0.3, xc, ey)
                    stack(cell, xc, ey, "M4", "M5")
                else:
                    box(cell, "M5", xc - 0.5, ey, xc + 0.5, self.my(r))
                wire(cell, "M5", xc, ey, edge, ey)
                self.exits.append((net, side, ey))

    def top_plates(self):
        """Each net has an outer lane and one of two middle lanes, on Metal4,
        which run on down to the input pair, where the gate track joins them.
        Every unit steps down to its lane beside itself. Metal4 keeps the
        lanes lower in fringe than TopMetal1 and far from the plates."""
        cell = self.cell
        bottom = self.gy(0) - 1.3
        left_net = self.nets(0, 0)[0]
        lanes = {}
        for (c, r), name in ARRAY.items():
            net = self.nets(c, r)[0]
            if net == left_net:
                x = self.gx(0) if c == 0 else LANE
            else:
                x = -LANE if c == 0 else self.gx(2)
            yc = self.my(r) + UNIT / 2
            half = TM_WIDTH / 2
            box(cell, "TM1", x - half, yc - half, self.mx(c) + UNIT / 2, yc + half)
            stack(cell, x, yc, "M4", "TM1")
            lanes[(net, x)] = max(lanes.get((net, x), yc), yc)

        for (net, x), top in sorted(lanes.items(), key=lambda item: item[0][1]):
            wire(cell, "M4", x, top, x, bottom)
            self.drops.setdefault(net, []).append((x, bottom))

    def dummies(self):
        """Each dummy is shorted through a TopVia1 beside it; a TopMetal1 ring
        joins them and a Metal5 strap takes the ring to vss."""
        cell = self.cell
        for c in range(-1, 3):
            for r in range(-1, 5):
                if (c, r) in ARRAY:
                    continue
                xc, yc = self.mx(c) + UNIT / 2, self.my(r) + UNIT / 2
                if c == -1:
                    x, y = self.mx(c) - 1.6, yc
                elif c == 2:
                    x, y = self.mx(c) + UNIT + 1.6, yc
                elif r == -1:
                    x, y = xc, self.my(r) - 1.6
                else:
                    x, y = xc, self.my(r) + UNIT + 1.6
                if y == yc:
                    box(cell, "M5", min(x, xc), y - 0.5, max(x, xc), y + 0.5)
                else:
                    box(cell, "M5", x - 0.5, min(y, yc), x + 0.5, max(y, yc))
                stack(cell, x, y, "M5", "TM1")
        outer, inner = 2.6, 2.0
        x1, x2 = self.mx(-1) - outer, self.mx(2) + UNIT + outer
        y1, y2 = self.my(-1) - outer, self.my(4) + UNIT + outer
        box(cell, "TM1", x1, y1, self.mx(-1) + inner, y2)
        box(cell, "TM1", self.mx(2) + UNIT - inner, y1, x2, y2)
        box(cell, "TM1", x1, y1, x2, self.my(-1) + inner)
        box(cell, "TM1", x1, self.my(4) + UNIT - inner, x2, y2)
        strap = self.my(-1) + UNIT / 2
        wire(cell, "M5", self.mx(-1) - 1.6, strap, self.left - 1.0, strap)
        self.exits.append(("vss", "L", strap))


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def build(out):
    rows_p = [Row(f"row_p{i}", kind, entries) for i, (kind, entries) in enumerate(ROWS_P)]
    rows_n = [Row(f"row_n{i}", kind, entries) for i, (kind, entries) in enumerate(ROWS_N)]
    rows_f = [Row(f"row_ota{i}", kind, entries) for i, (kind, entries) in enumerate(ROWS_OTA)]
    wrong = placement_errors()
    if wrong:
        raise RuntimeError("placement differs from the schematic:\n  " + "\n  ".join(wrong))

    # ---------------------------------------------------------------- heights
    # y = 0 is the top edge of the array and of the side rows
    y, y_rows = 0.0, {}
    for row_p, row_n in zip(rows_p, rows_n):
        y_rows[row_p.name] = y_rows[row_n.name] = y - max(row_p.top, row_n.top)
        y -= max(row_p.height, row_n.height)
    array = Array(top, -(5 * PITCH + UNIT + 3.0))
    array_bottom = array.my(-1) - 3.0

    # Side rows keep x from their inner end (negative outward) until the
    # trunk fields have a width.
    tracks = []                                # [net, kind, y, x1, x2, frame]
    for side, rows in (("L", rows_p), ("R", rows_n)):
        for row in rows:
            for net, spans in row.tracks.items():
                for ty, x1, x2 in spans:
                    tracks.append([net, side, ty + y_rows[row.name],
                                   x1 - row.width, x2 - row.width, side])

    # bus channel over the top for nets on both sides that no OTA row carries,
    # clear of the summing-node drops
    sides = {}
    for net, side, *rest in tracks:
        sides.setdefault(net, set()).add(side)
    for net, side, ey in array.exits:
        sides.setdefault(net, set()).add(side)
    f_nets = {net for row in rows_f for net in row.tracks}
    bus_nets = sorted(n for n, s in sides.items() if {"L", "R"} <= s and n not in f_nets)
    bus = {net: 1.5 + i * TRACK for i, net in enumerate(interleave(bus_nets + ["ph1eb"])) if net}
    y = array_bottom - 1.0
    for row in rows_f:
        y_rows[row.name] = y - row.top
        y -= row.height
        for net, spans in row.tracks.items():
            for ty, x1, x2 in spans:
                tracks.append([net, "F", ty + y_rows[row.name], x1 - row.width / 2,
                               x2 - row.width / 2, "G"])

    # OTA tracks leave their rows just outside them, or outside the summing
    # node drops where these pass
    drop_x = max(abs(dx) for drops in array.drops.values() for dx, dy in drops) + 2.0
    drop_y = min(t[2] for t in tracks if t[0] in array.drops) - 1.0
    ends = {}                                  # (net, y) -> x where an OTA track leaves its row
    for row in rows_f:
        edge = row.width / 2 + 1.0
        if y_rows[row.name] + row.top > drop_y:
            edge = max(edge, drop_x)
        for net, spans in row.tracks.items():
            for ty, x1, x2 in spans:
                ends[(net, ty + y_rows[row.name])] = edge
    centre = max([array.right + 2.0] + [edge + 1.0 for edge in ends.values()])

    # ---------------------------------------------------------------- trunks
    # A net seen in one kind of row only gets a Metal4 trunk over those rows,
    # near its tracks. A net that leaves its rows gets a trunk beside the
    # centre column on each side it reaches; OTA tracks run out to those
    # trunks and the bus joins the two sides.
    places = {}
    for net, kind, ty, x1, x2, frame in tracks:
        places.setdefault(net, []).append((kind, ty, (x1 + x2) / 2))
    for net, side, ey in array.exits:
        places.setdefault(net, []).append((side + "x", ey, None))
    for net, ty in bus.items():
        places.setdefault(net, []).append(("B", ty, None))

    busy = {"L": [], "R": [], "G": []}         # frame -> (x, y1, y2, keep)
    for frame, rows, share in (("L", rows_p, 1.0), ("R", rows_n, 1.0), ("G", rows_f, 0.5)):
        for row in rows:
            for px, py in M4_PADS.get(row.cell.name, []):
                busy[frame].append((px - share * row.width, y_rows[row.name] + py - 0.5,
                                    y_rows[row.name] + py + 0.5, 0.8))
    for net, drops in array.drops.items():
        for dx, dy in drops:
            busy["G"].append((dx, min(t[2] for t in tracks if t[0] == net), dy, DROP_KEEP))
    for (net, ty), edge in ends.items():
        for x in (-edge, edge):
            busy["G"].append((x, ty - 0.5, ty + 0.5, TRUNK))

    def allot(frame, candidates, y1, y2, net):
        keep = 2 * TRUNK if sensitive(net) else TRUNK
        for x in candidates:
            if all(abs(x - bx) >= max(keep, bk) - 1e-6 or y2 + 1.0 < b1 or y1 - 1.0 > b2
                   for bx, b1, b2, bk in busy[frame]):
                busy[frame].append((x, y1, y2, keep))
                return x
        raise RuntimeError(f"no room for the trunk of {net}")

    def around(middle):
        start = round(middle / TRUNK) * TRUNK
        return [start + (k + 1) // 2 * TRUNK * (1 if k % 2 else -1) for k in range(2000)]

    exits = {e[0] for e in array.exits}
    trunks = {}                                 # (net, key) -> [frame, x, y1, y2]
    requests = []                               # (subfield, order, net, side, y1, y2)
    for net in sorted(places, key=lambda n: (n in exits, not sensitive(n), n)):
        found = places[net]
        kinds = {k for k, _, _ in found}
        if net in array.drops or (len(found) < 2 and net not in PORTS):
            continue
        if len(kinds) == 1 and kinds <= {"L", "R", "F"}:
            kind = kinds.pop()
            frame = "G" if kind == "F" else kind
            ys = [ty for _, ty, _ in found]
            middle = sorted(x for _, _, x in found)[len(found) // 2]
            if kind != "F":
                middle = min(middle, -2.0)
            x = allot(frame, around(middle), min(ys), max(ys), net)
            trunks[(net, kind)] = [frame, x, min(ys), max(ys)]
            continue
        for side in "LR":
            if kinds & {side, side + "x"}:
                ys = [ty for k, ty, _ in found if k in (side, side + "x", "F", "B")]
                outer = sum(k == side for k, _, _ in found)
                inner = sum(k in ("F", "B") for k, _, _ in found)
                field, count = (side + "o", outer) if outer > inner else (side + "i", inner)
                requests.append((field, -count, not sensitive(net), net, side, min(ys), max(ys)))
        if {"L", "R"} <= {k[0] for k in kinds} and not kinds & {"F", "B"}:
            raise RuntimeError(f"{net} reaches both sides with no joining track")

    # Beside the centre column each side has an inner field, for trunks that
    # mostly serve OTA tracks and the bus, and an outer one next to the side
    # rows. The busiest trunks go nearest the rows they serve.
    slots = [2.0 + k * TRUNK for k in range(400)]
    for field in ("Li", "Lo", "Ri", "Ro"):
        busy[field] = []
    for field, *order, net, side, y1, y2 in sorted(requests):
        x = allot(field, slots, y1, y2, net)
        trunks[(net, side + "r")] = [field, x, y1, y2]

    width = {}
    for field in ("Li", "Lo", "Ri", "Ro"):
        used = [t[1] for (n, k), t in trunks.items() if t[0] == field]
        width[field] = max(used) + TRUNK if used else 0.0
    left_edge = snap(-centre - width["Li"] - width["Lo"] - 2.0)
    right_edge = snap(centre + width["Ri"] + width["Ro"] + 2.0)

    def absolute(frame, x):
        return {"L": left_edge + x, "R": right_edge - x, "Lo": left_edge + x, "Ro": right_edge - x,
                "Li": -centre - x, "Ri": centre + x}.get(frame, x)

    for t in tracks:
        t[3], t[4] = sorted((absolute(t[5], t[3]), absolute(t[5], t[4])))
    for key, t in trunks.items():
        t[1] = absolute(t[0], t[1])

    # ---------------------------------------------------------------- place rows
    for row in rows_p:
        x = absolute("L", -row.width)
        top.insert(pya.CellInstArray(row.cell.cell_index(), pya.Trans(nm(x), nm(y_rows[row.name]))))
    for row in rows_n:
        x = absolute("R", -row.width)
        top.insert(pya.CellInstArray(row.cell.cell_index(),
                                     pya.Trans(pya.Trans.M90, nm(x), nm(y_rows[row.name]))))
    for row in rows_f:
        top.insert(pya.CellInstArray(row.cell.cell_index(),
                                     pya.Trans(nm(-row.width / 2), nm(y_rows[row.name]))))

    # ---------------------------------------------------------------- wires
    def targets(net, kinds):
        found = [t[1] for (n, k), t in trunks.items() if n == net and k in kinds]
        if "F" in kinds and net in array.drops:
            found += [dx for dx, dy in array.drops[net]]
        return found

    # OTA tracks leave their rows on Metal5, above the side rows' Metal3
    for net, kind, ty, x1, x2, frame in tracks:
        if kind == "F":
            local = targets(net, ("F",))
            for tx in targets(net, ("Lr", "Rr")):
                ex = math.copysign(ends[(net, ty)], tx)
                stack(top, ex, ty, "M3", "M5")
                wire(top, "M5", ex, ty, tx, ty)
                square(top, "V4", tx, ty, CUT)
                square(top, "M4", tx, ty, PAD)
                x1, x2 = min(x1, ex), max(x2, ex)
        else:
            local = targets(net, (kind, kind + "r"))
        x1, x2 = min([x1] + local), max([x2] + local)
        if x2 - x1 < 0.3:
            x1, x2 = (x1 + x2) / 2 - 0.15, (x1 + x2) / 2 + 0.15
        wire(top, "M3", x1, ty, x2, ty)
        for tx in local:
            square(top, "V3", tx, ty, CUT)

    # bus over the top
    for net, ty in bus.items():
        xs = targets(net, ("Lr", "Rr"))
        wire(top, "M5", min(xs + [-1.0]), ty, max(xs + [1.0]), ty)
        for tx in xs:
            square(top, "V4", tx, ty, CUT)
            square(top, "M4", tx, ty, PAD)

    for net, side, ey in array.exits:
        tx = targets(net, (side + "r",))[0]
        edge = array.left - 1.0 if side == "L" else array.right + 1.0
        wire(top, "M5", edge, ey, tx, ey)
        square(top, "V4", tx, ey, CUT)
        square(top, "M4", tx, ey, PAD)

    for frame, tx, y1, y2 in trunks.values():
        if y2 - y1 < 0.5:
            y1, y2 = (y1 + y2) / 2 - 0.25, (y1 + y2) / 2 + 0.25
        wire(top, "M4", tx, y1, tx, y2)

    # summing nodes drop straight from the array to the input pair
    for net, drops in array.drops.items():
        for dx, dy in drops:
            wire(top, "M4", dx, dy, dx, min(t[2] for t in tracks if t[0] == net))

    # ---------------------------------------------------------------- ports
    for net in PORTS:
        found = [t for (n, k), t in trunks.items() if n == net]
        if found:
            frame, tx, y1, y2 = found[0]
            label(top, "M4", net, tx, (y1 + y2) / 2)
        elif net in bus:
            label(top, "M5", net, 0.0, bus[net])
        else:
            spans = [t for t in tracks if t[0] == net]
            if not spans:
                raise RuntimeError(f"port {net} has no metal")
            label(top, "M3", net, (spans[0][3] + spans[0][4]) / 2, spans[0][2])

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    bbox = top.bbox()
    print(f"mdac: {bbox.width() / 1000:.1f} um x {bbox.height() / 1000:.1f} um, "
          f"{len(DEVICES)} devices, written to {out}")


def label(cell, metal, text, x, y):
    number = LAYERS[metal][0]
    cell.shapes(layout.layer(number, 2)).insert(
        pya.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1)))
    cell.shapes(layout.layer(number, 25)).insert(pya.Text(text, nm(x), nm(y)))


def placement_errors():
    """Devices the rows leave out, repeat or draw with fewer or more fingers."""
    drawn = {name: 1 for name in ARRAY.values()}
    for rows in (ROWS_P, ROWS_N, ROWS_OTA):
        for kind, entries in rows:
            for entry in entries:
                if not isinstance(entry, tuple):
                    name = entry.strip("~")
                    whole = size(name)[4] if size(name)[0] in ("nmos", "pmos") else 1
                    drawn[name] = drawn.get(name, 0) + whole
                elif entry[0] == "part":
                    drawn[entry[1]] = drawn.get(entry[1], 0) + entry[2]
                elif entry[0] == "flip":
                    drawn[entry[1]] = drawn.get(entry[1], 0) + 1
                else:
                    count = entry[3] if len(entry) > 3 else size(entry[1])[4]
                    for name in entry[1:3]:
                        drawn[name] = drawn.get(name, 0) + count
    errors = [f"{name} is not in the schematic" for name in sorted(set(drawn) - set(DEVICES))]
    for name in sorted(DEVICES):
        kind, fingers = size(name)[0], size(name)[4]
        wanted = fingers if kind in ("nmos", "pmos") else 1
        if drawn.get(name, 0) != wanted:
            errors.append(f"{name}: {drawn.get(name, 0)} drawn, {wanted} wanted")
    return errors


if __name__ == "__main__":
    build(globals().get("out") or os.path.join(ROOT, "build", "gds", "mdac.gds"))
