# ==============================================================================
# test_rwl_driver.py : RWL driver floorplan, its GDS and its fit to the row
# ==============================================================================

import pytest

from conftest import ROOT, draw
from copcolumnsizer import floorplan, kit, sizes

# the placement cases below were worked out for the sizes before the column was re-sized
SIZES = ROOT / "tests" / "cases" / "sizes_before_resizing.toml"


@pytest.fixture(scope="module")
def row(rules):
    return floorplan.bitcell(sizes.load(SIZES, rules), rules)


@pytest.fixture(scope="module")
def column():
    return sizes.load_column(SIZES)


@pytest.fixture(scope="module")
def plan(column, rules, row):
    return floorplan.rwl_driver(column, rules, row)


def test_gds_matches_floorplan(plan, column, tmp_path):
    layout = draw(SIZES, tmp_path / "cim_rwl_driver.gds", "cim_rwl_driver")
    top = layout.top_cell()
    assert top.name == "cim_rwl_driver"
    box = top.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (plan.box.x0, plan.box.y0, plan.box.x1, plan.box.y1)

    # each kit MOS as drawn: Activ height is w and the gate's width is l
    found = []
    for instance in top.each_inst():
        cell = instance.cell
        kind = cell.name.split("$")[0]
        if kind in ("nmos", "pmos"):
            activ = cell.bbox_per_layer(layout.layer(*floorplan.LAYERS["Activ"]))
            gate = cell.bbox_per_layer(layout.layer(*floorplan.LAYERS["GatPoly"]))
            found.append((kind, activ.height(), gate.width()))
    nm = lambda key: floorplan.nm(column[key])
    length = nm("driver_l")
    expected = [("nmos", nm("driver_nand_n_w"), length)] * 2 + [("nmos", nm("driver_inv_n_w"), length)]
    expected += [("pmos", nm("driver_nand_p_w"), length)] * 2 + [("pmos", nm("driver_inv_p_w"), length)]
    assert sorted(found) == sorted(expected)


def test_anchors_meet_the_bitcell(plan, row, rules):
    assert (plan.box.y0, plan.box.y1) == (row.box.y0, row.box.y1)
    for name in ("VSS", "VDD", "X", "WWL"):
        ours, theirs = plan.anchors[name], row.anchors[name]
        assert (ours.x0, ours.y0, ours.x1, ours.y1) == (plan.box.x0, theirs.y0, plan.box.x1, theirs.y1), name

    # RWL pins meet across the shared edge
    rwl, pin = plan.anchors["RWL"], row.anchors["RWL"]
    assert rwl.x0 == plan.box.x0 and pin.x1 == row.box.x1
    assert rwl.y0 < pin.y1 and pin.y0 < rwl.y1

    # PULSE runs through the row and the well meets the mirrored row's
    pulse, well = plan.anchors["PULSE"], plan.anchors["NWell"]
    assert (pulse.y0, pulse.y1) == (plan.box.y0, plan.box.y1)
    assert well.y1 == plan.box.y1

    # well space to the bitcells on both sides
    space = floorplan.nm(kit.rule(rules, "NW_b"))
    theirs = row.anchors["NWell"]
    assert (well.x0 - plan.box.x0) + (row.box.x1 - theirs.x1) >= space
    assert (plan.box.x1 - well.x1) + (theirs.x0 - row.box.x0) >= space


@pytest.mark.parametrize("key, width, reason", [
    ("driver_nand_n_w", 2.0, "row height"),
    ("driver_nand_n_w", 1.195, "row height"),
    ("driver_inv_p_w", 0.695, "row height"),
    ("driver_inv_n_w", 0.2, "dogbone"),
    ("driver_inv_n_w", 0.29, "dogbone"),
])
def test_refuses_what_it_cannot_draw(column, rules, row, key, width, reason):
    with pytest.raises(floorplan.FloorplanError, match=reason):
        floorplan.rwl_driver(dict(column, **{key: width}), rules, row)


# the widest NAND NMOS and inverter PMOS that the row height holds, and the least width without a dogbone
@pytest.mark.parametrize("key, width", [("driver_nand_n_w", 1.19), ("driver_inv_p_w", 0.69), ("driver_inv_n_w", 0.3)])
def test_draws_up_to_the_limit(column, rules, row, key, width):
    plan = floorplan.rwl_driver(dict(column, **{key: width}), rules, row)
    assert (plan.box.y0, plan.box.y1) == (row.box.y0, row.box.y1)
