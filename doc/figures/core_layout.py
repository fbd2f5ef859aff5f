import os

import pya

# klayout -zz -r doc/figures/core_layout.py, after make layout
folder = "build/layout"
options = pya.LoadLayoutOptions()
options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell

layout = pya.Layout()
names = ("switch_quad", "lo_driver", "divider", "lo_input")
for name in names:
    layout.read(f"{folder}/{name}.gds", options)
top = layout.create_cell("core")

# switch quad on top, then the driver, divider and input buffer below it, centred
bottom = None
for name in names:
    cell = layout.cell(name)
    box = cell.dbbox()
    x = -box.center().x
    y = 0 if bottom is None else bottom - 10 - box.top
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    bottom = y + box.bottom
combined = "build/layout/core_view.gds"
layout.write(combined)

view = pya.LayoutView()
view.load_layout(combined, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image("doc/figures/core_layout.png", 1000, 960)
