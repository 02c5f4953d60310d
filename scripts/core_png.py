# Generates doc/core_layout.png from build/layout/core.gds (run with KLayout's Python).
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
window = [float(v) for v in sys.argv[3].split(",")] if len(sys.argv) > 3 else None

# layer, colour
LAYERS = [
    ("64/20", "#c0c0ff"),  # nwell
    ("64/18", "#e0e0a0"),  # deep nwell
    ("65/20", "#40c040"),  # diff
    ("65/44", "#2080a0"),  # tap
    ("66/20", "#e04040"),  # poly
    ("66/13", "#a05010"),  # poly resistor marker
    ("67/20", "#a040ff"),  # li
    ("68/20", "#4060ff"),  # metal1
    ("69/20", "#ff40c0"),  # metal2
    ("70/20", "#20c0c0"),  # metal3
    ("71/20", "#ffa000"),  # metal4
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.clear_layers()
for source, colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = source + "@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.max_hier()
if window:
    view.zoom_box(db.DBox(*window))
else:
    view.zoom_fit()
view.save_image(png, 760, 880)
