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
