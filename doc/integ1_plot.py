# ---------------------------------------------------------------------------
# integ1_plot.py  picture of the drawn integ1 from its GDS
# ---------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1400
window = [float(v) for v in sys.argv[4:8]] if len(sys.argv) > 7 else None

# layer, colour, stipple (kit GDS numbers)
LAYERS = [
    ((64, 20), 0x9090ff, 1),   # nwell
    ((65, 20), 0x00c000, 0),   # diffusion
    ((66, 20), 0xd00000, 0),   # poly
    ((67, 20), 0xa060ff, 1),   # li
    ((68, 20), 0x4060ff, 1),   # met1
    ((69, 20), 0xff40ff, 1),   # met2
    ((70, 20), 0x00c0c0, 1),   # met3
    ((89, 44), 0xffa000, 1),   # capm
    ((71, 20), 0xc0c000, 1),   # met4
    ((72, 20), 0x808080, 2),   # met5
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, stipple in LAYERS:
    props = lay.LayerProperties()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = stipple
    view.insert_layer(view.end_layers(), props)
box = db.DBox(*window) if window else view.cellview(index).cell.dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
