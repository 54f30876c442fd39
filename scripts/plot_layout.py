import os
import sys

import pya

WIDTH = 1000  # pixels
# Markers and implants cover whole devices and hide the wiring at this scale
HIDDEN = {(14, 0), (7, 0), (32, 0), (40, 0), (44, 0), (63, 0), (129, 0), (36, 0), (51, 0)}

if len(sys.argv) not in (2, 3):
    raise SystemExit("usage: plot_layout.py CELL [PNG], with the layout in build/gds/CELL.gds")
cell_name = sys.argv[1]
gds = f"build/gds/{cell_name}.gds"
png = sys.argv[2] if len(sys.argv) == 3 else f"doc/layout_{cell_name}.png"
if not os.path.exists(gds):
    raise SystemExit(f"{gds} is missing, run the layout script first")

view = pya.LayoutView()
view.load_layout(gds, True)
layout = view.cellview(0).layout()
cell = layout.cell(cell_name)
if cell is None:
    raise SystemExit(f"no cell {cell_name} in {gds}")
view.select_cell(cell.cell_index(), 0)

lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
else:
    view.add_missing_layers()

# Fill patterns alias into grey at this scale, so plain fills read better
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current().dup()
    props.dither_pattern = 0
    props.transparent = False
    props.visible = (props.source_layer, props.source_datatype) not in HIDDEN
    view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
bbox = cell.dbbox()
view.zoom_box(bbox.enlarged(2.0, 2.0))

height = max(100, round(WIDTH * bbox.height() / bbox.width()) + 8)
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, WIDTH, height)
size = os.path.getsize(png)
if size > 200_000:
    raise SystemExit(f"{png} is {size} bytes, over the 200 kB limit")
print(f"{png}: {WIDTH} x {height} px, {size} bytes")
