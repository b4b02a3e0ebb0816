# ==============================================================================
# test_floorplan.py : floorplan against the drawn GDS
# ==============================================================================

import klayout.db as db
import pytest

from conftest import CASES, ROOT, draw
from copcolumnsizer import floorplan, sizes

NBULAY = (32, 0)


def buried(layout):
    """Shapes on nBuLay anywhere under the top cell."""
    index = layout.find_layer(*NBULAY)
    if index is None:
        return 0
    return sum(1 for _ in layout.top_cell().begin_shapes_rec(index).each())


@pytest.mark.parametrize("path", [ROOT / "design" / "sizes.toml", CASES / "sizes_long_stack.toml"])
def test_gds_box_matches_floorplan(path, rules, tmp_path):
    plan = floorplan.bitcell(sizes.load(path, rules), rules)
    layout = draw(path, tmp_path / "cim_bitcell.gds")
    top = layout.top_cell()
    assert top.name == "cim_bitcell"
    assert layout.dbu == pytest.approx(0.001)
    box = top.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (plan.box.x0, plan.box.y0, plan.box.x1, plan.box.y1)

    # the N-well tap is plain diffusion, so no buried layer reaches the cell
    assert buried(layout) == 0

    # one shape planted in a child cell must be seen
    child = layout.cell(next(top.each_child_cell()))
    child.shapes(layout.layer(*NBULAY)).insert(db.Box(0, 0, 1000, 1000))
    assert buried(layout) == 1


def test_longer_stack_grows_cell(rules):
    short = floorplan.bitcell(sizes.load(ROOT / "design" / "sizes.toml", rules), rules)
    long = floorplan.bitcell(sizes.load(CASES / "sizes_long_stack.toml", rules), rules)
    assert long.height_um > short.height_um


def test_unequal_strip_widths_refused(rules):
    table = sizes.load(CASES / "sizes_distinct.toml", rules)
    with pytest.raises(floorplan.FloorplanError, match="PG and PD of one width"):
        floorplan.bitcell(table, rules)


# ------------------------------------------------------------------------------
# Bitcell as drawn
# ------------------------------------------------------------------------------
# The outline, the kit devices and the read stack's junctions of design/sizes.toml, in nm. A change
# to the bitcell's placement must change these figures on purpose.

OUTLINE = (-105, 0, 3120, 3055)
DEVICES = [
    ("pg_q", "nmos", 300, 130, 0, 580),
    ("pd_q", "nmos", 300, 130, 510, 580),
    ("pd_qb", "nmos", 300, 130, 1020, 580),
    ("pg_qb", "nmos", 300, 130, 1530, 580),
    ("pu_q", "pmos", 150, 130, 450, 1960),
    ("pu_qb", "pmos", 150, 130, 1020, 1960),
]
JUNCTIONS = {"RD": (102000, 27000, 1280, 480), "RA": (27000, 102000, 480, 1280)}


def test_bitcell_plan_as_drawn(rules):
    plan = floorplan.bitcell(sizes.load(ROOT / "design" / "sizes.toml", rules), rules)
    box = plan.box
    assert (box.x0, box.y0, box.x1, box.y1) == OUTLINE
    assert [(device.name, device.mos.kind, device.mos.w, device.mos.l, device.x, device.y) for device in plan.devices] == DEVICES
    found = {name: (junction.source_area, junction.drain_area, junction.source_perimeter, junction.drain_perimeter)
             for name, junction in plan.junctions.items()}
    assert found == JUNCTIONS
