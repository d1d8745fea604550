# ==============================================================================
# png.py : picture of the MDAC layout for the documents
# ==============================================================================
# Writes doc/mdac_layout.png, which is generated and committed:
#   klayout -zz -r layout/png.py -rd gds=build/gds/mdac.gds -rd png=doc/mdac_layout.png
import os

import pya

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)

# ---------------------------------------------------------------- layers shown
STYLE = [
    # layer, datatype, colour, dither pattern
    (31,  0, 0xd0d0a0, 9),                    # NWell
    (1,   0, 0x2ca02c, 5),                    # Activ
    (5,   0, 0xd62728, 5),                    # GatPoly
    (8,   0, 0x1f77b4, 5),                    # Metal1
    (10,  0, 0x9467bd, 5),                    # Metal2
    (30,  0, 0xff7f0e, 5),                    # Metal3
    (50,  0, 0x17becf, 0),                    # Metal4
    (67,  0, 0x8c564b, 5),                    # Metal5
    (36,  0, 0xe377c2, 9),                    # MIM
    (126, 0, 0x7f7f7f, 9),                    # TopMetal1
]
WIDTH = 900

gds = globals().get("gds") or os.path.join(ROOT, "build", "gds", "mdac.gds")
png = globals().get("png") or os.path.join(ROOT, "doc", "mdac_layout.png")

view = pya.LayoutView()
view.load_layout(gds, False)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, pattern in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.bbox()
height = int(WIDTH * box.height() / max(box.width(), 1))
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, pya.DBox(), False)
print(f"{png}: {os.path.getsize(png) // 1024} kB")
