# ==============================================================================
# draw.py : floorplans into KLayout cells, shared by the layout scripts
# ==============================================================================

import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from copcolumnsizer import floorplan, kit, sizes  # noqa: E402
from copcolumnsizer.floorplan import cim_column  # noqa: E402


class LayoutError(RuntimeError):
    pass


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def column_floorplans(sizes_path):
    """(bitcell, driver, periphery, {row: bitcell variant}, column) floorplans of the column of sizes_path."""
    rules = kit.rules()
    devices = sizes.load(sizes_path, rules)
    table = sizes.load_column(sizes_path)
    cell, driver, periphery, variants = cim_column.parts(devices, table, sizes.load_rows(sizes_path, devices), rules)
    return cell, driver, periphery, variants, floorplan.column(cell, driver, periphery, table, rules, variants)


def pcell(layout, kind, params):
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        # klayout -zz exits 0 on SystemExit, so a missing PCell raises an error instead
        raise LayoutError(f"the kit's PCell {kind} is missing; is KLAYOUT_PATH set to the kit's klayout folder?")
    return cell


def draw(layout, name, plan):
    """A cell named name holding the plan's kit devices, taps, shapes and port labels."""
    top = layout.create_cell(name)

    # kit devices
    for device in plan.devices:
        cell = pcell(layout, device.mos.kind, device.params)
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(device.x, device.y)))
    for kind, box in plan.taps:
        params = {"w": f"{(box.x1 - box.x0) / 1000:g}u", "l": f"{(box.y1 - box.y0) / 1000:g}u"}
        cell = pcell(layout, kind + "1", params)
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(box.x0, box.y0)))

    # wiring and outline
    for layer, box in plan.shapes:
        top.shapes(layout.layer(*floorplan.LAYERS[layer])).insert(pya.Box(box.x0, box.y0, box.x1, box.y1))

    # port labels on metal
    for layer, text, x, y in plan.labels:
        top.shapes(layout.layer(*floorplan.LAYERS[layer])).insert(pya.Text(text, pya.Trans(x, y)))
    return top


def write(layout, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
