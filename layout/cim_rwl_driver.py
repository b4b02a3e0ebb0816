# ==============================================================================
# cim_rwl_driver.py : RWL driver layout from the floorplan, run by klayout -zz
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from draw import ROOT, draw, new_layout, write  # noqa: E402

from copcolumnsizer import floorplan, kit, sizes as sizes_file  # noqa: E402
from copcolumnsizer.floorplan.cim_rwl_driver import rwl_driver  # noqa: E402

sizes_path = globals().get("sizes", str(ROOT / "design" / "sizes.toml"))
output = globals().get("output", str(ROOT / "build" / "gds" / "cim_rwl_driver.gds"))

rules = kit.rules()
row = floorplan.bitcell(sizes_file.load(sizes_path, rules), rules)
plan = rwl_driver(sizes_file.load_column(sizes_path), rules, row)
layout = new_layout()
draw(layout, "cim_rwl_driver", plan)
write(layout, output)
print(f"cim_rwl_driver: {plan.width_um:.3f} um x {plan.height_um:.3f} um = {plan.area_um2:.3f} um2 -> {output}")
