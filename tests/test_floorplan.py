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


@pytest.mark.parametrize("path", [ROOT / "design" / "sizes.toml", CASES / "sizes_long_stack.toml", CASES / "sizes_narrow_rd.toml"])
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

OUTLINE = (-170, 0, 3310, 3205)
DEVICES = [
    ("pg_q", "nmos", 300, 130, 0, 730),
    ("pd_q", "nmos", 300, 130, 510, 730),
    ("pd_qb", "nmos", 300, 130, 1020, 730),
    ("pg_qb", "nmos", 300, 130, 1530, 730),
    ("pu_q", "pmos", 150, 130, 450, 2110),
    ("pu_qb", "pmos", 150, 130, 1020, 2110),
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


# ------------------------------------------------------------------------------
# Edges that abut
# ------------------------------------------------------------------------------

def test_rails_tracks_and_well_meet_the_edges(rules):
    plan = floorplan.bitcell(sizes.load(ROOT / "design" / "sizes.toml", rules), rules)
    box, anchors = plan.box, plan.anchors
    for name in ("VSS", "VDD", "WWL", "X"):
        assert (anchors[name].x0, anchors[name].x1) == (box.x0, box.x1), name
    assert anchors["VSS"].y0 == box.y0 and anchors["VDD"].y1 == box.y1
    assert anchors["NWell"].y1 == box.y1
    for name in ("WBL", "WBLB", "RBL"):
        assert (anchors[name].y0, anchors[name].y1) == (box.y0, box.y1), name
    assert anchors["RWL"].x1 == box.x1
    assert ("Metal3", anchors["X"]) in plan.shapes


def test_mirrored_rows_share_rails_and_well(rules):
    # a row mirrored about the top edge puts its VDD rail and well on top of this row's
    plan = floorplan.bitcell(sizes.load(ROOT / "design" / "sizes.toml", rules), rules)
    top = plan.box.y1
    vdd, well = plan.anchors["VDD"], plan.anchors["NWell"]
    assert (2 * top - vdd.y1, 2 * top - vdd.y0) == (top, top + vdd.y1 - vdd.y0)
    assert 2 * top - well.y1 == top


def test_shape_at_the_edge_refused_unless_it_meets(rules):
    margins = floorplan.rules.edge_margins(floorplan.rules.in_nm(rules))
    assert margins["Metal1"] == 90 and margins["Activ"] == 105 and margins["NWell"] == 310

    def plan_with(box, meets):
        plan = floorplan.Floorplan(floorplan.Box(0, 0, 2000, 2000))
        if meets:
            plan.meet("Metal1", box)
        else:
            plan.shapes.append(("Metal1", box))
        return plan

    # 90 nm from the edge passes, 85 nm fails, and a rail that meets the neighbour may touch it
    plan_with(floorplan.Box(90, 500, 600, 700), False).check_outline(margins)
    with pytest.raises(floorplan.FloorplanError, match="closer than 90 nm"):
        plan_with(floorplan.Box(85, 500, 600, 700), False).check_outline(margins)
    with pytest.raises(floorplan.FloorplanError, match="closer than 90 nm"):
        plan_with(floorplan.Box(500, 1000, 700, 1915), False).check_outline(margins)
    plan_with(floorplan.Box(0, 0, 2000, 160), True).check_outline(margins)
    with pytest.raises(floorplan.FloorplanError, match="reaches outside"):
        plan_with(floorplan.Box(-5, 0, 2000, 160), True).check_outline(margins)


# ------------------------------------------------------------------------------
# Read driver narrower than the access device
# ------------------------------------------------------------------------------

def test_narrow_driver_keeps_the_outline(rules):
    # the same cell with RD as wide as RA
    devices = sizes.load(CASES / "sizes_narrow_rd.toml", rules)
    common = floorplan.bitcell(dict(devices, RD=sizes.Size(devices["RA"].w, devices["RD"].l)), rules)
    narrow = floorplan.bitcell(devices, rules)
    assert narrow.box == common.box
    assert narrow.anchors == common.anchors


def test_narrow_driver_junctions_against_hand_figures(rules):
    # 0.07 um of 0.15 um neck above RD (Gat.d), then 0.23 um at 0.30 um below RA (Act.c); the VSS
    # end holds its contact on 0.30 um of 0.30 um width, then 0.07 um of neck
    plan = floorplan.bitcell(sizes.load(CASES / "sizes_narrow_rd.toml", rules), rules)
    ra, rd = plan.junctions["RA"].params, plan.junctions["RD"].params
    assert ra["as"] + rd["ad"] == pytest.approx(0.07 * 0.15 + 0.23 * 0.30)
    assert ra["ps"] + rd["pd"] == pytest.approx(2 * (0.30 + 0.30))
    assert rd["as"] == pytest.approx(0.30 * 0.30 + 0.07 * 0.15)
    assert rd["ps"] == pytest.approx(2 * (0.37 + 0.30))
    assert ra["ad"] == pytest.approx(0.34 * 0.30)
    necks = [box for layer, box in plan.shapes if layer == "Activ" and box.x1 - box.x0 == 150]
    assert len(necks) == 1


@pytest.mark.parametrize("case, message", [
    ("sizes_narrow_ra.toml", "RA at least 0.3 um wide"),
    ("sizes_wide_rd.toml", "RD no wider than RA"),
    ("sizes_rd_below_least.toml", "below the kit's least Activ width"),
])
def test_stack_that_cannot_be_drawn_refused(case, message, rules):
    # read without the kit's rules, so that the floorplan's own refusal is reached
    with pytest.raises(floorplan.FloorplanError, match=message):
        floorplan.bitcell(sizes.load(CASES / case), rules)


# A centre off the 1 nm grid rounds down, also left of the origin
def test_box_centre():
    assert floorplan.Box(100, -40, 300, 61).centre == (200, 10)
    assert floorplan.Box(-5, 0, 0, 4).centre_x == -3
