import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db
import klayout.lay as lay

from kit import Canvas, read_subckt
import lna
import vva

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")
LAYER_PROPERTIES = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write(layout, name):
    os.makedirs(GDS, exist_ok=True)
    path = os.path.join(GDS, f"{name}.gds")
    layout.write(path)
    print("wrote", path)
    return path


# vva_core
schematic = os.path.join(ROOT, "design", "vva_core.spice")
_, balun = read_subckt(schematic, "vva_balun")
ports, core = read_subckt(schematic, "vva_core")
layout = new_layout()
vva.draw(Canvas(layout, "vva_core"), balun, core, ports)
write(layout, "vva_core")

# lna_core
schematic = os.path.join(ROOT, "design", "lna_core.spice")
ports, devices = read_subckt(schematic, "lna_core")
layout = new_layout()
lna.draw(Canvas(layout, "lna_core"), devices, ports)
write(layout, "lna_core")

# picture of both cells side by side
picture = new_layout()
top = picture.create_cell("core")
x = 0.0
for name in ("lna_core", "vva_core"):
    picture.read(os.path.join(GDS, f"{name}.gds"))
    cell = picture.cell(name)
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 20.0
view = lay.LayoutView()
view.show_layout(picture, False)
if os.path.exists(LAYER_PROPERTIES):
    view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.select_cell(top.cell_index(), 0)
view.max_hier()
view.zoom_fit()
path = os.path.join(GDS, "core.png")
view.save_image(path, 1200, 560)
print("wrote", path)
