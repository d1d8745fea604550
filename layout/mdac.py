# ==============================================================================
# mdac.py : MDAC core layout, half-core mirrored about the centre line
# ==============================================================================
# Run from the project root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/mdac.py -rd out=build/gds/mdac.gds
import fnmatch
import math
import os
import re
import sys

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import netlist  # noqa: E402
from devices import (CHANNEL_MARGIN, CUT, GAP, M4_PADS, PAD, TM_WIDTH, TRACK, TRUNK, box, draw_cmim,  # noqa: E402
                     draw_mos, draw_rppd, label, layout, nm, pcell, snap, square, stack, wire)

FIELD_GAP = 1.5       # centre column edge to slot 0, last slot to the half rows
BUS = 1.5             # first bus strap above the array and the half rows

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# kind, w (um, per device as in the schematic), l (um), m, drawn fingers.
# A device drawn in several units (interleaved pairs) splits its fingers
# evenly over the units. An rppd drawn in two legs is folded once. Keys are
# patterns on the schematic's names.

REFRESH = 33                                  # CMFB refresh units, xcrtp and xcrtn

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
        "xm[rs][12]p":    ("pmos",  1.0,  0.3,  1,  1),
        "xm[rs][12]n":    ("nmos",  1.0,  0.3,  1,  1),
        "xmr[34]":        ("nmos",  1.0,  0.3,  1,  1),
        "xmrd[34]":       ("nmos",  0.5,  0.3,  1,  1),
        "xms[56d]":       ("nmos",  0.5,  0.3,  1,  1),
        "xmrt":           ("pmos",  4.0,  0.5,  6,  6),
        "xmri":           ("pmos", 12.6,  0.35, 1,  3),
        "xmrp":           ("pmos", 36.0,  0.35, 1,  7),
        "xmr[cl]":        ("nmos", 43.3,  4.0,  1,  9),
        "xmrf":           ("nmos",  1.5,  1.2,  1,  1),
        "xmrs":           ("pmos",  2.5,  0.3,  1,  1),
        "xcrc":           ("cmim", 20.0, 20.0,  1,  1),
    },
}

# ------------------------------------------------------------------------------
# Twins
# ------------------------------------------------------------------------------
# The left half holds the P side and the right half is its mirror image, so
# every device drawn in the half has a twin of the other side with the twin
# nets. MDAC devices carry their side in the letters matched below; OTA
# devices are paired by name.

SIDE_LETTERS = [
    r"XTP([PN])", r"XS[F210]([PN])[NP]", r"XD([PN])[210][NP]", r"XR([PN])[210]([PN])",
    r"XR([PN])[210]([BC])", r"XZ[210]([PN])[NPB]", r"XC[F210]([PN])", r"XTR([PN])\..*",
]
SWAP = {"P": "N", "N": "P", "B": "C", "C": "B"}

OTA_TWINS = [
    ("xmip", "xmin"), ("xmpcp", "xmpcn"), ("xmncp", "xmncn"), ("xmnlp", "xmnln"),
    ("xmn2p", "xmn2n"), ("xmp2p", "xmp2n"), ("xrzp", "xrzn"), ("xccp", "xccn"),
    ("xcsp", "xcsn"), ("xcrtp", "xcrtn"), ("xmr1n", "xmr2n"), ("xmr1p", "xmr2p"), ("xmr3", "xmr4"),
    ("xmrd3", "xmrd4"), ("xms1n", "xms2n"), ("xms1p", "xms2p"), ("xms5", "xms6"),
]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The capacitor array sits at the top of the centre column with the OTA
# stage 1, the CMFB, the bias and the zero-state drivers below it, every row
# symmetric about x = 0. The half rows hold the P-side switches, trim switch
# and output stage, outward to inward (the last device is nearest the
# centre), and stand left of a field of Metal4 trunks. The mirror image of
# the half on the right is the N side.

HALF_ROWS = [
    ("pmos", ["XTRP.XP0A", "XTRP.XP0B", "XTRP.XP0I", "XTRP.XP1A", "XTRP.XP1B", "XTRP.XP1I",
              "XTRP.XP2A", "XTRP.XP2B", "XTRP.XP2I", "XDP0P", "XDP1P", "XDP2P"]),
    ("nmos", ["XTRP.XN0A", "XTRP.XN0B", "XTRP.XN0I", "XTRP.XN1A", "XTRP.XN1B", "XTRP.XN1I",
              "XTRP.XN2A", "XTRP.XN2B", "XTRP.XN2I", "XDP0N", "XDP1N", "XDP2N"]),
    ("pmos", ["XRP0P", "XRP1P", "XRP2P", "XTRP.XP1", "XTRP.XP2", "XTRP.XP4", "XTRP.XPB",
              "XSFPP", "XZ0PP", "XS0PP", "XZ1PP", "XS1PP", "XZ2PP", "XS2PP"]),
    ("nmos", ["XRN0P", "XRN1P", "XRN2P", "XTRP.XN1", "XTRP.XN2", "XTRP.XN4", "XTRP.XNB",
              "XSFPN", "XZ0PN", "XS0PN", "XZ1PN", "XS1PN", "XZ2PN", "XS2PN"]),
    ("rppd", ["XZ0PB", "XRP0B", "XRN0B", "XZ1PB", "XRP1B", "XRN1B", "XZ2PB", "XRP2B", "XRN2B"]),
    ("rppd", ["XTRP.XR4~", "XTRP.XRB~"]),
    ("rppd", ["XTRP.XR2~"]),
    ("rppd", ["XTRP.XR1~"]),
    ("pmos", [("part", "XOTA.xmp2p", 35)]),
    ("pmos", [("part", "XOTA.xmp2p", 35)]),
    ("cmim", ["XOTA.xccp"]),
    ("rppd", ["~XOTA.xrzp"]),
    ("nmos", ["XOTA.xmn2p"]),
]

# A part entry draws some of a device's fingers. A pair entry interleaves
# two matched devices about x = 0, and a rev entry draws a device reversed. A
# flip entry turns a capacitor so that its bottom plate leaves upward. A
# resistor stands with its a end up, or lies flat with its a end on the
# right ("~name") or its b end there ("name~").
CENTRE_ROWS = [
    ("nmos", ["XTPP", ("rev", "XTPN")]),
    ("pmos", [("part", "XOTA.xmtail", 18), ("pair", "XOTA.xmip", "XOTA.xmin"),
              ("part", "XOTA.xmtail", 18)]),
    ("pmos", [("pair", "XOTA.xmpcp", "XOTA.xmpcn")]),
    ("nmos", [("rev", "XOTA.xmeqn")]),
    ("pmos", ["XOTA.xmeqp"]),
    ("nmos", ["XOTA.xms1n", "XOTA.xmr1n", "XOTA.xmrd3", "XOTA.xmr3", "XOTA.xms5", "XOTA.xmsd",
              ("rev", "XOTA.xms6"), ("rev", "XOTA.xmr4"), ("rev", "XOTA.xmrd4"), ("rev", "XOTA.xmr2n"),
              ("rev", "XOTA.xms2n")]),
    ("cmim", [("flip", "XOTA.xcrtp"), ("flip", "XOTA.xcsp"), ("flip", "XOTA.xcsn"), ("flip", "XOTA.xcrtn")]),
    ("pmos", ["XOTA.xms1p", "XOTA.xmr1p", "XOTA.xmst", ("rev", "XOTA.xmr2p"), ("rev", "XOTA.xms2p")]),
    ("nmos", [("pair", "XOTA.xmncp", "XOTA.xmncn", 8)]),
    ("nmos", [("pair", "XOTA.xmncp", "XOTA.xmncn", 8)]),
    ("nmos", [("pair", "XOTA.xmncp", "XOTA.xmncn", 8)]),
    ("nmos", [("rev", "XOTA.xmeq1")]),
    ("nmos", [("pair", "XOTA.xmnlp", "XOTA.xmnln", 8)]),
    ("nmos", [("pair", "XOTA.xmnlp", "XOTA.xmnln", 8)]),
    ("nmos", [("pair", "XOTA.xmnlp", "XOTA.xmnln", 8)]),
    ("pmos", ["XOTA.xmrt", "XOTA.xmri", "XOTA.xmrp", "XOTA.xmrs"]),
    ("nmos", ["XOTA.xmrc", "XOTA.xmrf", "XOTA.xmrl"]),
    ("cmim", ["XOTA.xcrc"]),
    ("pmos", ["XDZ0P", "XOTA.xmbp", "XOTA.xmsu", "XOTA.xmbp2", "XDZ1P", "XOTA.xmpcd", "XOTA.xmsup",
              "XOTA.xmpbnc", "XDZ2P"]),
    ("nmos", [("part", "XOTA.xmbn", 4), "XOTA.xmbn2", ("part", "XOTA.xmbn", 4)]),
    ("nmos", [("part", "XOTA.xmbn", 4), "XOTA.xmbn4", ("part", "XOTA.xmbn", 4)]),
    ("nmos", ["XOTA.xmbn3", "XOTA.xmnbnc", "XOTA.xmbn5"]),
    ("nmos", ["XDZ0N", "XOTA.xmpcs", "XDZ1N", "XOTA.xmsun", "XDZ2N"]),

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
ARRAY = {
    (0, 0): "XC2P", (1, 1): "XCFP", (0, 2): "XC1P", (1, 3): "XC0P",
    (1, 0): "XC2N", (0, 1): "XCFN", (1, 2): "XC1N", (0, 3): "XC0N",
}

# Track table. Nets that join half rows, the centre column and the bus take
# a Metal4 trunk in the field, slot 0 next to the centre column; a blank
# slot keeps a sensitive trunk apart. The N twin takes the mirrored slot.
# Trunks are as wide as a via landing, so that two landings close together
# leave no notch. The stage-2 load bias runs between the supplies: beside
# selz0 it took 50 fF from it, and each zero-state select kicked both loads.
TRUNKS = [
    "XOTA.o1p", None, "outp", None, "vdd", "XOTA.vbp2", "vss", "ph1", "ph1b", "ph2", "ph2b", "vcm",
    "selz0", "selz1", "selz2", "selzb0", "selzb1", "selzb2",
    "botfp", None, "bot2p", None, "bot1p", None, "bot0p", None, "inp", None,
    "refp", "refn", "trim0", "trim1", "trim2", "seln0", "seln1", "seln2", "selp0", "selp1", "selp2",
]

# Nets of the half rows alone take a Metal4 trunk over those rows, x (um)
# from the inner edge of the half rows.
HALF_LOCAL = {
    "XTRP.m1": -2.4, "XTRP.m2": -3.6, "XTRP.m4": -4.8, "XTRP.mb": -6.0,
    "rz2p": -7.2, "rz1p": -8.4, "rz0p": -9.6,
    "XTRP.g2": -10.8, "XTRP.g2b": -12.0, "XTRP.g1": -13.2, "XTRP.g1b": -14.4,
    "XTRP.g0": -15.6, "XTRP.g0b": -16.8,
    "rn2p": -18.0, "rp2p": -19.2, "selpb2": -20.4, "rn1p": -21.6, "rp1p": -22.8,
    "selpb1": -24.0, "rn0p": -25.2, "rp0p": -26.4, "selpb0": -27.6,
    "XOTA.zp": -20.0,
}

# Nets of the centre column alone take a Metal4 trunk over the rows at the
# x given (um). A P net's N twin takes -x, and a shared net is split into
# trunks at x and -x so that both sides see it alike.
LOCAL = {
    "XOTA.d1p":   -6.0,  "XOTA.s1p":  -8.4,
    "XOTA.cmfb":   0.0,  "XOTA.rtp":  -2.4,  "XOTA.rbp":  -3.6,  "XOTA.vb":  -7.2,  "XOTA.dr":  -4.8,
    "vcmi":      -16.8,
    "XOTA.tail": -10.8,  "XOTA.vbp": -12.0,  "XOTA.vbpc": -13.2,  "XOTA.vbnc": -14.4,  "ibias": -15.6,
    "XOTA.pcs":   -1.2,  "XOTA.rbnc": -2.4,  "XOTA.sug":  -3.6,  "XOTA.vbpm": -4.8,  "XOTA.vbp2m": -6.0,
}

# Nets whose wiring capacitance moves the loop: a blank track either side
SENSITIVE = ["sum[pn]", "bot*", "out[pn]", "inp", "inn", "XOTA.o1[pn]", "XOTA.cmfb",
             "XOTA.z[pn]", "XOTA.d1[pn]", "XOTA.s1[pn]"]

top = layout.create_cell("mdac")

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


def twin_device(name):
    if name.startswith("XOTA."):
        local = name[5:]
        for a, b in OTA_TWINS:
            if local in (a, b):
                return "XOTA." + (b if local == a else a)
        return name
    for pattern in SIDE_LETTERS:
        match = re.fullmatch(pattern, name)
        if match:
            text = list(name)
            for group in range(1, match.lastindex + 1):
                text[match.start(group)] = SWAP[name[match.start(group)]]
            return "".join(text)
    return name


def net_twins():
    """Net of every pin of a device against the same pin of its twin."""
    twins = {}
    for name, device in DEVICES.items():
        other = twin_device(name)
        if other == name:
            continue
        if other not in DEVICES:
            raise RuntimeError(f"{name} has no twin {other} in the schematic")
        for pin, net in device.nets.items():
            mate = DEVICES[other].nets[pin]
            if twins.setdefault(net, mate) != mate:
                raise RuntimeError(f"{net} twins both {twins[net]} and {mate} ({name} {pin})")
    return twins


TWINS = net_twins()


def twin(net):
    return TWINS.get(net, net)


# Nets of the half's devices are left nets. A centre net is left where it
# ends in p and its twin in n. A left net whose twin is a left net too
# reaches both halves and crosses over on the bus.
HALF_NETS = {n for kind, entries in HALF_ROWS for entry in entries
             for n in DEVICES[(entry[1] if isinstance(entry, tuple) else entry).strip("~")].nets.values()}


def side(net):
    mate = twin(net)
    if mate == net:
        return "B"
    left = net in HALF_NETS or (net.endswith("p") and mate.endswith("n") and mate not in HALF_NETS)
    mate_left = mate in HALF_NETS or (mate.endswith("p") and net.endswith("n") and net not in HALF_NETS)
    if left and mate_left:
        return "X"
    if left == mate_left:
        raise RuntimeError(f"{net} and {mate}: no side")
    return "L" if left else "R"


def left_name(net):
    return twin(net) if side(net) == "R" else net


# ------------------------------------------------------------------------------
# Row items
# ------------------------------------------------------------------------------

def finger(name):
    kind, w, l, m, fingers = size(name)
    width = w * m / fingers
    if abs(width * 100 - round(width * 100)) > 1e-6:
        # The PCell drops the contacts of a finger under 0.3 um that is off
        # the 10 nm grid. A wider one is drawn on the grid below, which LVS
        # takes within its 1% (36 um in 7 fingers of 5.14 um).
        if width < 0.3:
            raise ValueError(f"{name}: finger width {width:.4f} um is off the 10 nm grid")
        width = math.floor(width * 100 + 1e-6) / 100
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
    odd) with a dummy finger at each end. The left half runs ABBA and the
    right half is its mirror with the devices exchanged, so the row is the
    mirror image of itself with P and N swapped."""
    kind, w, l, m, fingers = size(name_a)
    count = count or fingers
    if size(name_b) != size(name_a):
        raise ValueError(f"{name_a} and {name_b} cannot be interleaved")
    wf = finger(name_a)
    unit = 2 if count % 2 == 0 else 1
    left = [name_b if k % 4 in (1, 2) else name_a for k in range(count // unit)]
    right = [name_a if name == name_b else name_b for name in reversed(left)]
    rail = "vdd" if kind == "pmos" else "vss"
    dummy = dict(type="mos", kind=kind, l=l, wf=wf, strips=[rail, rail], gates=[rail])
    items = [dummy]
    for index, name in enumerate(left + right):
        nets = DEVICES[name].nets
        strips = [nets["s"], nets["d"], nets["s"]][:unit + 1]
        if index >= len(left):
            strips.reverse()
        items.append(dict(type="mos", kind=kind, l=l, wf=wf, gates=[nets["g"]] * unit,
                          strips=strips))
    return items + [dict(dummy)]


def expand(entry):
    if isinstance(entry, tuple):
        form, *names = entry
        if form == "pair":
            return pair_items(*names)
        if form == "part":
            return mos_items(*names)
        if form == "rev":
            return mos_items(names[0], reverse=True)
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


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def sensitive(net):
    return any(fnmatch.fnmatchcase(net, p) for p in SENSITIVE)


def track_order(nets):
    """Channel tracks from the device outward: sensitive nets first with a
    blank track after each, then the rest in the order of the track table."""
    rank = {net: i for i, net in enumerate(TRUNKS)}
    key = lambda n: (rank.get(left_name(n), len(rank)), left_name(n), n)
    order = []
    for net in sorted((n for n in nets if sensitive(n)), key=key):
        order += [net, None]
    return order + sorted((n for n in nets if not sensitive(n)), key=key)


class Row:
    """Devices on one line with a gate channel above and a diffusion channel
    below. Metal2 drops reach one Via2 per terminal on the net's track; the
    Metal3 tracks are drawn when the row is placed. A P net and its twin
    that stand apart, P left of the middle and N right of it, share one
    track. In a row of the centre column twins that both reach across the
    middle change tracks there, so that each runs half its length on either
    track."""

    def __init__(self, name, kind, entries, twist=False):
        self.name, self.kind, self.twist = name, kind, twist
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
        up = track_order({t[0] for t in self.terms if t[3] == "up"})
        down = track_order({t[0] for t in self.terms if t[3] == "down"})
        up_base = height + CHANNEL_MARGIN + 0.3
        down_base = bottom - CHANNEL_MARGIN - 0.3
        middle = self.width / 2
        pairs, apart = [], {}
        for way, nets in (("up", up), ("down", down)):
            for net in nets:
                if not net or twin(net) not in nets or side(net) != "L":
                    continue
                halves = {(t[0], t[1] > middle) for t in self.terms if t[3] == way and t[0] in (net, twin(net))}
                if halves == {(net, False), (twin(net), True)}:
                    apart[(way, net)], apart[(way, twin(net))] = "L", "R"
                    nets[nets.index(twin(net))] = ""
                elif self.twist and len(halves) == 4:
                    pairs.append((way, net, twin(net)))
        twisted = {(way, n) for way, p, q in pairs for n in (p, q)}
        track_y = {("up", n): up_base + i * TRACK for i, n in enumerate(up) if n}
        track_y.update({("down", n): down_base - i * TRACK for i, n in enumerate(down) if n})
        for (way, net), part in apart.items():
            if part == "R":
                track_y[(way, net)] = track_y[(way, twin(net))]

        spans = {}
        for net, x, y, way in self.terms:
            part = ("R" if x > middle else "L") if (way, net) in twisted else apart.get((way, net))
            ty = track_y[(way, twin(net) if part == "R" else net)]
            wire(self.cell, "M2", x, y, x, ty)
            square(self.cell, "V2", x, ty, CUT)
            x1, x2 = spans.get((way, net, part), (x, x))
            spans[(way, net, part)] = (min(x1, x), max(x2, x))
        self.tracks = [(net, track_y[(way, net)], x1, x2, part)
                       for (way, net, part), (x1, x2) in spans.items() if (way, net) not in twisted]
        for way, p, n in pairs:
            self.tracks += self.cross(way, p, n, track_y, spans)
        self.top = up_base + max(len(up) - 1, 0) * TRACK + 0.5
        self.bottom = down_base - max(len(down) - 1, 0) * TRACK - 0.5
        self.height = self.top - self.bottom

    def cross(self, way, p, n, track_y, spans):
        """Change tracks at the middle. On the track where the two nets come
        closest (T), the net on the right (v) climbs to the other track (S)
        at its first terminal; the net on the left (u) climbs beside it and
        crosses over it on Metal5."""
        a, b = track_y[(way, p)], track_y[(way, n)]
        gap_a = spans[(way, n, "R")][0] - spans[(way, p, "L")][1]
        gap_b = spans[(way, p, "R")][0] - spans[(way, n, "L")][1]
        if gap_b <= gap_a:
            u, v, t, s = n, p, b, a
        else:
            u, v, t, s = p, n, a, b
        u2, v1 = spans[(way, u, "L")][1], spans[(way, v, "R")][0]
        land = v1 + TRUNK
        if min(gap_a, gap_b) < 0.8 or spans[(way, u, "R")][0] < land or spans[(way, v, "L")][1] > v1:
            raise RuntimeError(f"{self.name}: no room to cross {p} and {n}")
        cell = self.cell
        stack(cell, v1, t, "M3", "M4")
        wire(cell, "M4", v1, t, v1, s)
        stack(cell, v1, s, "M3", "M4")
        stack(cell, u2, t, "M3", "M4")
        wire(cell, "M4", u2, t, u2, s)
        stack(cell, u2, s, "M4", "M5")
        wire(cell, "M5", u2, s, land, s)
        stack(cell, land, s, "M3", "M5")
        M4_PADS.setdefault(cell.name, []).extend((x, y) for x in (u2, v1, land) for y in (t, s))
        return [(v, s, spans[(way, v, "L")][0], v1, "L"), (v, t, v1, spans[(way, v, "R")][1], "R"),
                (u, t, spans[(way, u, "L")][0], u2, "L"), (u, s, land, spans[(way, u, "R")][1], "R")]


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
        wire(cell, "M5", self.mx(2) + UNIT + 1.6, strap, self.right + 1.0, strap)
        self.exits += [("vss", "L", strap), ("vss", "R", strap)]


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def devices_drawn():
    """Devices the tables leave out, repeat or draw with fewer or more
    fingers. Every device of the half counts once more for its twin."""
    drawn = {name: 1 for name in ARRAY.values()}

    def add(name, count, half):
        for each in ([name, twin_device(name)] if half else [name]):
            drawn[each] = drawn.get(each, 0) + count

    for rows, half in ((HALF_ROWS, True), (CENTRE_ROWS, False)):
        for kind, entries in rows:
            for entry in entries:
                if not isinstance(entry, tuple):
                    name = entry.strip("~")
                    add(name, size(name)[4] if size(name)[0] in ("nmos", "pmos") else 1, half)
                elif entry[0] == "part":
                    add(entry[1], entry[2], half)
                elif entry[0] in ("flip", "rev"):
                    add(entry[1], size(entry[1])[4] if entry[0] == "rev" else 1, half)
                else:
                    count = entry[3] if len(entry) > 3 else size(entry[1])[4]
                    for name in entry[1:3]:
                        add(name, count, half)
    errors = [f"{name} is not in the schematic" for name in sorted(set(drawn) - set(DEVICES))]
    for name in sorted(DEVICES):
        kind, fingers = size(name)[0], size(name)[4]
        wanted = fingers if kind in ("nmos", "pmos") else 1
        if drawn.get(name, 0) != wanted:
            errors.append(f"{name}: {drawn.get(name, 0)} drawn, {wanted} wanted")
    for kind, entries in HALF_ROWS:
        for entry in entries:
            name = (entry[1] if isinstance(entry, tuple) else entry).strip("~")
            if twin_device(name) == name:
                raise RuntimeError(f"{name} has no twin and cannot stand in the half")
    return errors


def table_errors(name, table, wanted):
    """Nets the table lacks. A net it holds in vain is only reported, so that
    a schematic which takes a net out of a row (a planted fault) still builds."""
    given = {n for n in table if n}
    for net in sorted(given - wanted):
        print(f"note: {name} holds {net}, which needs no trunk there")
    return [f"{name} lacks {n}" for n in sorted(wanted - given)]


def build(out):
    half_rows = [Row(f"half{i}", kind, entries) for i, (kind, entries) in enumerate(HALF_ROWS)]
    centre_rows = [Row(f"centre{i}", kind, entries, twist=True) for i, (kind, entries) in enumerate(CENTRE_ROWS)]
    wrong = devices_drawn()
    if wrong:
        raise RuntimeError("placement differs from the schematic:\n  " + "\n  ".join(wrong))

    # ---------------------------------------------------------------- centre column
    # y = 0 is the top edge of the array and of the half rows
    array = Array(top, -(5 * PITCH + UNIT + 3.0))
    y, centre = array.my(-1) - 4.0, []
    for row in centre_rows:
        row.y = y - row.top
        y -= row.height
    edge = snap(max([r.width / 2 for r in centre_rows] + [array.right + 1.0]) + 1.0)

    # Tracks leave a row on Metal5 just beyond it, or beyond the local trunks.
    reach = max(abs(x) for x in LOCAL.values()) + 1.6
    for row in centre_rows:
        exit = snap(min(edge, max(row.width / 2 + 1.0, reach)))
        centre += [(net, ty + row.y, x1 - row.width / 2, x2 - row.width / 2, part, exit)
                   for net, ty, x1, x2, part in row.tracks]

    def slot(net):
        return -(edge + FIELD_GAP + TRUNKS.index(net) * TRUNK)

    # ---------------------------------------------------------------- half rows
    inner = edge + 2 * FIELD_GAP + (len(TRUNKS) - 1) * TRUNK
    y, half = 0.0, []
    for row in half_rows:
        row.y = y - row.top
        row.x = -inner - row.width
        y -= row.height
        half += [(net, ty + row.y, x1 + row.x, x2 + row.x, row.name) for net, ty, x1, x2, part in row.tracks]

    # ---------------------------------------------------------------- nets
    half_rows_of, centre_rows_of = {}, {}
    for net, ty, x1, x2, name in half:
        half_rows_of.setdefault(net, set()).add(name)
    for row in centre_rows:
        for net, *rest in row.tracks:
            centre_rows_of.setdefault(left_name(net), set()).add(row.name)
    exits = {left_name(net) for net, way, ey in array.exits}
    field = {net for net in half_rows_of
             if net in centre_rows_of or net in exits or side(net) in "XB" or net in PORTS}
    half_local = {net for net, rows in half_rows_of.items() if net not in field and len(rows) > 1}
    local = {net for net, rows in centre_rows_of.items()
             if net not in field and net not in array.drops and len(rows) > 1}
    errors = (table_errors("TRUNKS", TRUNKS, field) + table_errors("HALF_LOCAL", HALF_LOCAL, half_local)
              + table_errors("LOCAL", LOCAL, local))
    if errors:
        raise RuntimeError("track tables differ from the nets:\n  " + "\n  ".join(errors))

    # Straps that cross over stand in an order that reads the same mirrored,
    # P nets outward from the middle and their twins beyond.
    bus_nets = [net for net in TRUNKS if net in field and side(net) == "B"
                and net not in centre_rows_of and net not in exits]
    bus_nets += [p for p in PORTS if not any(p in d.nets.values() for d in DEVICES.values())]
    crossing = [net for net in TRUNKS if net in field and side(net) == "X"
                and TRUNKS.index(net) < TRUNKS.index(twin(net))]
    bus_nets += [None] + crossing[::-1] + [twin(net) for net in crossing]
    bus = {net: BUS + i * TRACK for i, net in enumerate(bus_nets) if net}

    # ---------------------------------------------------------------- trunk spans
    spans = {net: [] for net in field}
    for net, ty, *rest in half:
        if net in field:
            spans[net].append(ty)
    # A centre track runs out to its field trunks, its local trunk or the
    # summing-node drops; of two that change tracks, each half reaches the
    # targets on its own side.
    local_x = {}
    for net, x in LOCAL.items():
        local_x[twin(net)] = [-x]
        local_x[net] = [x, -x] if twin(net) == net and x else [x]

    def reaches(part, x):
        return part is None or (part == "L") == (x < 0)

    plan, local_ys = [], {}
    for net, ty, x1, x2, part, exit in centre:
        name = left_name(net)
        ways = [w for w in {"L": [-1], "R": [1], "B": [-1, 1]}[side(net)] if name in field and reaches(part, w)]
        if ways:
            spans[name].append(ty)
        targets = [dx for dx, dy in array.drops.get(net, []) if reaches(part, dx)]
        for x in local_x.get(net, []):
            if reaches(part, x):
                targets.append(x)
                local_ys.setdefault((net, x), []).append(ty)
        plan.append((net, ty, x1, x2, ways, targets, exit))
    for net, way, ey in array.exits:
        spans[left_name(net)].append(ey)
    for net, ty in bus.items():
        if net in field:
            spans[net].append(ty)
            if side(net) == "X":
                spans[twin(net)].append(ty)

    # ---------------------------------------------------------------- half
    cell = layout.create_cell("half")
    for row in half_rows:
        cell.insert(pya.CellInstArray(row.cell.cell_index(), pya.Trans(nm(row.x), nm(row.y))))
    for net, ty, x1, x2, name in half:
        if net in field:
            x2 = slot(net)
            stack(cell, x2, ty, "M3", "M4")
        if net in HALF_LOCAL:
            x = HALF_LOCAL[net] - inner
            x1, x2 = min(x1, x), max(x2, x)
            stack(cell, x, ty, "M3", "M4")
            spans.setdefault(("half", net), []).append(ty)
        if x2 - x1 < 0.3:
            x1, x2 = (x1 + x2) / 2 - 0.15, (x1 + x2) / 2 + 0.15
        wire(cell, "M3", x1, ty, x2, ty)
    pads = [(row.x + px, row.y + py) for row in half_rows for px, py in M4_PADS.get(row.cell.name, [])]
    for net, ys in spans.items():
        x = HALF_LOCAL[net[1]] - inner if isinstance(net, tuple) else slot(net)
        y1, y2 = min(ys), max(ys)
        if y2 - y1 < 0.5:
            y1, y2 = (y1 + y2) / 2 - 0.25, (y1 + y2) / 2 + 0.25
        if any(abs(px - x) < 1.0 and y1 - 0.6 < py < y2 + 0.6 for px, py in pads):
            raise RuntimeError(f"trunk of {net} at x = {x} runs over a capacitor tab")
        box(cell, "M4", x - PAD / 2, y1 - PAD / 2, x + PAD / 2, y2 + PAD / 2)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Trans.M90, 0, 0)))

    # ---------------------------------------------------------------- centre rows
    for row in centre_rows:
        top.insert(pya.CellInstArray(row.cell.cell_index(), pya.Trans(nm(-row.width / 2), nm(row.y))))

    def landing(x, ty):
        square(top, "V4", x, ty, CUT)
        square(top, "M4", x, ty, PAD)
        square(top, "M5", x, ty, PAD)

    for net, ty, x1, x2, ways, targets, exit in plan:
        name = left_name(net)
        for way in ways:
            stack(top, way * exit, ty, "M3", "M5")
            wire(top, "M5", way * exit, ty, -way * slot(name), ty)
            landing(-way * slot(name), ty)
        for tx in targets:
            stack(top, tx, ty, "M3", "M4")
        x1, x2 = min([x1] + targets + [w * exit for w in ways]), max([x2] + targets + [w * exit for w in ways])
        if x2 - x1 < 0.3:
            x1, x2 = (x1 + x2) / 2 - 0.15, (x1 + x2) / 2 + 0.15
        wire(top, "M3", x1, ty, x2, ty)

    # local trunks keep off the capacitor tabs and track changes of the rows they cross
    pads = [(px - row.width / 2, row.y + py) for row in centre_rows
            for px, py in M4_PADS.get(row.cell.name, [])]
    local_spans = {}
    for (net, x), ys in local_ys.items():
        y1, y2 = min(ys), max(ys)
        for px, py in pads:
            if abs(px - x) < 1.0 and y1 - 0.6 < py < y2 + 0.6:
                raise RuntimeError(f"local trunk of {net} at x = {x} runs over a Metal4 landing at {px:.2f}")
        for (other, ox), (o1, o2) in local_spans.items():
            if abs(ox - x) < TRUNK - 1e-6 and y1 < o2 + 1.0 and o1 < y2 + 1.0:
                raise RuntimeError(f"local trunks of {net} and {other} meet at x = {x}")
        local_spans[(net, x)] = (y1, y2)
        box(top, "M4", x - PAD / 2, y1 - PAD / 2, x + PAD / 2, y2 + PAD / 2)

    # summing nodes drop straight from the array to the input pair
    for net, drops in array.drops.items():
        for dx, dy in drops:
            wire(top, "M4", dx, dy, dx, min(ty for n, ty, x1, x2, ways, targets, exit in plan if n == net and dx in targets))

    for net, way, ey in array.exits:
        x = slot(left_name(net)) * (-1 if side(net) == "R" else 1)
        start = array.left - 1.0 if way == "L" else array.right + 1.0
        wire(top, "M5", start, ey, x, ey)
        landing(x, ey)

    # ---------------------------------------------------------------- bus
    for net, ty in bus.items():
        if net not in field:
            wire(top, "M5", -1.0, ty, 1.0, ty)
            continue
        x1, x2 = slot(net), -slot(twin(net))
        wire(top, "M5", x1, ty, x2, ty)
        landing(x1, ty)
        landing(x2, ty)

    # ---------------------------------------------------------------- ports
    for net in PORTS:
        name = left_name(net)
        if name in field:
            x = slot(name) * (-1 if side(net) == "R" else 1)
            label(top, "M4", net, x, (min(spans[name]) + max(spans[name])) / 2)
        elif (net, LOCAL.get(net)) in local_spans:
            y1, y2 = local_spans[(net, LOCAL[net])]
            label(top, "M4", net, LOCAL[net], (y1 + y2) / 2)
        elif net in bus:
            label(top, "M5", net, 0.0, bus[net])
        else:
            found = [t for t in centre if t[0] == net]
            if not found:
                raise RuntimeError(f"port {net} has no metal")
            label(top, "M3", net, (found[0][2] + found[0][3]) / 2, found[0][1])

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    bbox = top.bbox()
    print(f"mdac: {bbox.width() / 1000:.1f} um x {bbox.height() / 1000:.1f} um, "
          f"{len(DEVICES)} devices, written to {out}")


if __name__ == "__main__":
    build(globals().get("out") or os.path.join(ROOT, "build", "gds", "mdac.gds"))
