# Generates doc/plots/core.png, the drawn column core, from build/gds: klayout -zz -r layout/core_plot.py
import os
import pya

CELLS = ["si_cell", "col_cascode", "toggle", "comparator"]
PLOT = "doc/plots/core.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# blocks stacked as in the column, si_cell at the bottom and the cascode under C_INT
core = pya.Layout()
core.dbu = 0.001
top = core.create_cell("core")
y = 0.0
for name in CELLS:
    block = pya.Layout()
    block.read(f"build/gds/{name}.gds")
    cell = core.create_cell(name)
    cell.copy_tree(block.top_cell())
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0.0, y)))
    y += block.top_cell().dbbox().top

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
