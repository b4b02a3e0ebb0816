# ==============================================================================
# cim_column.py : 16-row column layout, run by klayout -zz
# ==============================================================================

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import ROOT, column_floorplans, draw, new_layout, write  # noqa: E402

from copcolumnsizer import floorplan  # noqa: E402

sizes_path = globals().get("sizes", str(ROOT / "design" / "sizes.toml"))
output = globals().get("output", str(ROOT / "build" / "gds" / "cim_column.gds"))

# ------------------------------------------------------------------------------
# Floorplans
# ------------------------------------------------------------------------------

cell_plan, driver_plan, periphery_plan, variants, plan = column_floorplans(sizes_path)

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

layout = new_layout()
cells = {"cim_bitcell": draw(layout, "cim_bitcell", cell_plan),
         "cim_rwl_driver": draw(layout, "cim_rwl_driver", driver_plan),
         "cim_periphery": draw(layout, "cim_periphery", periphery_plan)}
for row, variant in variants.items():
    cells[f"cim_bitcell_row{row}"] = draw(layout, f"cim_bitcell_row{row}", variant)
top = layout.create_cell("cim_column")

# rows and periphery by instance, odd rows mirrored about the x axis
for placement in plan.placements:
    rotation = pya.Trans.M0 if placement.mirrored else pya.Trans.R0
    top.insert(pya.CellInstArray(cells[placement.cell].cell_index(), pya.Trans(rotation, placement.x, placement.y)))

# straps, via stacks, MIM plates and their strips
for layer, box in plan.shapes:
    top.shapes(layout.layer(*floorplan.LAYERS[layer])).insert(pya.Box(box.x0, box.y0, box.x1, box.y1))

# port labels on metal, in the top cell
for layer, text, x, y in plan.labels:
    top.shapes(layout.layer(*floorplan.LAYERS[layer])).insert(pya.Text(text, pya.Trans(x, y)))

write(layout, output)
plates = ", ".join(f"{net} {box.x1 - box.x0} x {box.y1 - box.y0} nm" for net, box in plan.plates.items())
print(f"cim_column: {plan.width_um:.3f} um x {plan.height_um:.3f} um, plates {plates} -> {output}")
