# Generates doc/plots/core.png, the drawn column core, from build/gds: klayout -zz -r layout/core_plot.py
import os
import pya

# blocks from the bottom edge up, and whether each is mirrored top to bottom
# The toggle abuts the SI cell's top edge, where their N risers meet. The
# comparator abuts the toggle's top edge, against the VTL replica, and the
# cascode, mirrored, takes the column line at the top edge from the pixel array.
CELLS = [("si_cell", False), ("toggle", False), ("comparator", False), ("col_cascode", True)]
PLOT = "doc/plots/core.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

core = pya.Layout()
core.dbu = 0.001
top = core.create_cell("core")
y = 0.0
for name, mirrored in CELLS:
    block = pya.Layout()
    block.read(f"build/gds/{name}.gds")
    cell = core.create_cell(name)
    cell.copy_tree(block.top_cell())
    height = block.top_cell().dbbox().top
    if mirrored:
        place = pya.DTrans(pya.DTrans.M0, pya.DVector(0.0, y + height))
    else:
        place = pya.DTrans(0.0, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), place))
    y += height

os.makedirs("build/gds", exist_ok=True)
core.write("build/gds/core.gds")

view = pya.LayoutView()
view.load_layout("build/gds/core.gds", True)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PLOT), exist_ok=True)
view.save_image(PLOT, 120, 2400)
