# ==============================================================================
# cim_array16x8.py : 16x8 array layout, run by klayout -zz
# ==============================================================================

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import ROOT, LayoutError, column_floorplans, new_layout, write  # noqa: E402

from copcolumnsizer import floorplan  # noqa: E402

sizes_path = globals().get("sizes", str(ROOT / "design" / "sizes.toml"))
column_gds = globals().get("column", str(ROOT / "build" / "gds" / "cim_column.gds"))
output = globals().get("output", str(ROOT / "build" / "gds" / "cim_array16x8.gds"))


def built_column(layout, plan):
    """The column as its own layout script drew it, read from its GDS; one of other sizes is refused."""
    layout.read(column_gds)
    cell = layout.cell("cim_column")
    if cell is None:
        raise LayoutError(f"{column_gds} holds no cim_column")
    box = cell.bbox()
    mim = cell.shapes(layout.layer(*floorplan.LAYERS["MIM"]))
    drawn = sorted((shape.box.left, shape.box.bottom, shape.box.right, shape.box.top) for shape in mim.each())
    wanted = sorted((plate.x0, plate.y0, plate.x1, plate.y1) for plate in plan.plates.values())
    if (box.left, box.bottom, box.right, box.top) != (plan.box.x0, plan.box.y0, plan.box.x1, plan.box.y1) or drawn != wanted:
        raise LayoutError(f"{column_gds} is not the column of {sizes_path}; draw the column first")
    return cell


def place_columns(layout, top, column, plan):
    for placement in plan.placements:
        top.insert(pya.CellInstArray(column.cell_index(), pya.Trans(placement.x, placement.y)))


def draw_boundary(layout, top, plan):
    box = plan.box
    top.shapes(layout.layer(*floorplan.LAYERS["prBoundary"])).insert(pya.Box(box.x0, box.y0, box.x1, box.y1))


def draw_pins(layout, top, plan):
    for layer, text, x, y in plan.labels:
        top.shapes(layout.layer(*floorplan.LAYERS[layer])).insert(pya.Text(text, pya.Trans(x, y)))


column = column_floorplans(sizes_path)[-1]
plan = floorplan.array(column)
layout = new_layout()
cell = built_column(layout, column)
top = layout.create_cell("cim_array16x8")
place_columns(layout, top, cell, plan)
draw_boundary(layout, top, plan)
draw_pins(layout, top, plan)
write(layout, output)
print(f"cim_array16x8: {plan.width_um:.3f} um x {plan.height_um:.3f} um = {plan.area_um2:.1f} um2 -> {output}")
