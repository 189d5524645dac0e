"""Draw doc/doorza_int1_layout.png from the built GDS with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/doorza_int1.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/doorza_int1_layout.png"
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"plot_layout: {gds} does not exist; run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# The MIM top plates and the well and implant layers hide the devices.
hidden = {(36, 20), (64, 20), (64, 16), (93, 44), (94, 20), (95, 20), (81, 4), (81, 23), (89, 44), (86, 20),
          (41, 28), (65, 44), (66, 44), (235, 4)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

cell = view.active_cellview().layout().top_cell()
box = cell.dbbox()
width = 900
height = max(200, int(width * box.height() / box.width()))
view.zoom_box(box.enlarged(2, 2))
view.save_image(png, width, height)
print(f"plot_layout: {png} ({width} x {height}) from {gds}, cell {cell.name}, {box.width():.1f} x {box.height():.1f} um")
