import os

import pya

# klayout -zz -r doc/figures/core_layout.py, after make layout
folder = "build/layout"
options = pya.LoadLayoutOptions()
options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell

layout = pya.Layout()
for name in ("switch_quad", "divider"):
    layout.read(f"{folder}/{name}.gds", options)
top = layout.create_cell("core")
quad, divider = layout.cell("switch_quad"), layout.cell("divider")
top.insert(pya.DCellInstArray(quad.cell_index(), pya.DTrans()))
right = quad.dbbox().right + 10 - divider.dbbox().left
top.insert(pya.DCellInstArray(divider.cell_index(), pya.DTrans(right, quad.dbbox().bottom - divider.dbbox().bottom)))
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
view.save_image("doc/figures/core_layout.png", 1400, 480)
