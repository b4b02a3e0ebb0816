# ==============================================================================
# cim_bitcell.py : bitcell layout from the floorplan, run by klayout -zz
# ==============================================================================

import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from copcolumnsizer import floorplan, kit, sizes as sizes_file  # noqa: E402

sizes_path = globals().get("sizes", str(ROOT / "design" / "sizes.toml"))
output = Path(globals().get("output", str(ROOT / "build" / "gds" / "cim_bitcell.gds")))

rules = kit.rules()
plan = floorplan.bitcell(sizes_file.load(sizes_path, rules), rules)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("cim_bitcell")

# kit devices
for device in plan.devices:
    cell = layout.create_cell(device.mos.kind, "SG13_dev", device.params)
    if cell is None:
        raise SystemExit(f"the kit's PCell {device.mos.kind} is missing; is KLAYOUT_PATH set to the kit's klayout folder?")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(device.x, device.y)))

for kind, box in plan.taps:
    params = {"w": f"{(box.x1 - box.x0) / 1000:g}u", "l": f"{(box.y1 - box.y0) / 1000:g}u"}
    cell = layout.create_cell(kind + "1", "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(box.x0, box.y0)))

# wiring and outline
for name, box in plan.shapes:
    index = layout.layer(*floorplan.LAYERS[name])
    top.shapes(index).insert(pya.Box(box.x0, box.y0, box.x1, box.y1))

# port labels on metal
for name, text, x, y in plan.labels:
    index = layout.layer(*floorplan.LAYERS[name])
    top.shapes(index).insert(pya.Text(text, pya.Trans(x, y)))

output.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(output))
print(f"cim_bitcell: {plan.width_um:.3f} um x {plan.height_um:.3f} um = {plan.area_um2:.3f} um2 -> {output}")
