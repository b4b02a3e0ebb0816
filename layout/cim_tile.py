# ==============================================================================
# cim_tile.py : two-by-two tile layout, run by klayout -zz
# ==============================================================================

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import ROOT, draw, new_layout, write  # noqa: E402

from copcolumnsizer import floorplan, kit, sizes as sizes_file  # noqa: E402

sizes_path = globals().get("sizes", str(ROOT / "design" / "sizes.toml"))
output = globals().get("output", str(ROOT / "build" / "gds" / "cim_tile.gds"))

rules = kit.rules()
cell_plan = floorplan.bitcell(sizes_file.load(sizes_path, rules), rules)
driver_plan = floorplan.rwl_driver(sizes_file.load_column(sizes_path), rules, cell_plan)
plan = floorplan.tile(cell_plan, driver_plan)

layout = new_layout()
cells = {"cim_bitcell": draw(layout, "cim_bitcell", cell_plan), "cim_rwl_driver": draw(layout, "cim_rwl_driver", driver_plan)}
top = layout.create_cell("cim_tile")

# placed by instance, odd rows mirrored about the x axis
for placement in plan.placements:
    rotation = pya.Trans.M0 if placement.mirrored else pya.Trans.R0
    top.insert(pya.CellInstArray(cells[placement.cell].cell_index(), pya.Trans(rotation, placement.x, placement.y)))

boundary = floorplan.LAYERS["prBoundary"]
top.shapes(layout.layer(*boundary)).insert(pya.Box(plan.box.x0, plan.box.y0, plan.box.x1, plan.box.y1))
for layer, text, x, y in plan.labels:
    top.shapes(layout.layer(*floorplan.LAYERS[layer])).insert(pya.Text(text, pya.Trans(x, y)))

write(layout, output)
print(f"cim_tile: {plan.width_um:.3f} um x {plan.height_um:.3f} um -> {output}")
