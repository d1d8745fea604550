# ==============================================================================
# devices.py : kit cells, vias and wires for the MDAC layout
# ==============================================================================
import math

import pya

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
# Devices
# ------------------------------------------------------------------------------
# Every device leaves terminals (net, x, y, side): a Via1 landing from which a
# Metal2 drop runs up ("up") or down ("down") to the net's track.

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


def label(cell, metal, text, x, y):
    number = LAYERS[metal][0]
    cell.shapes(layout.layer(number, 2)).insert(
        pya.Box(nm(x - 0.1), nm(y - 0.1), nm(x + 0.1), nm(y + 0.1)))
    cell.shapes(layout.layer(number, 25)).insert(pya.Text(text, nm(x), nm(y)))
