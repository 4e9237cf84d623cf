# ------------------------------------------------------------------------------
# plot_layout.py  render a drawn cell's GDS to a small PNG
# ------------------------------------------------------------------------------
# Usage: $PYTHON_EXE doc/plot_layout.py CELL [OUT.png] [WIDTH]
# Reads build/gds/CELL.gds; layer colours from the kit's KLayout layer file.
# Default output doc/layout_CELL.png, 900 pixels wide.

import os
import sys

import klayout.lay as lay

cell = sys.argv[1]
out = sys.argv[2] if len(sys.argv) > 2 else f"doc/layout_{cell}.png"
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(f"build/gds/{cell}.gds", lyp, True)
view.max_hier()
view.zoom_fit()

# layers that say little at this scale: implants, markers, cut layers' arrays
hide = {(93, 44), (94, 20), (95, 20), (81, 4), (235, 4), (64, 16), (122, 16), (236, 0)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    if (props.source_layer, props.source_datatype) in hide:
        props.visible = False
        view.set_layer_properties(it, props)
    it.next()

box = view.active_cellview().layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.save_image(out, width, height)
print(f"{out}: {width} x {height} pixels, {os.path.getsize(out) // 1024} kB")
