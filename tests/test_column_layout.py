# ==============================================================================
# test_column_layout.py : column floorplan, MIM plates and straps
# ==============================================================================

import dataclasses
import subprocess

import pytest

from conftest import ROOT, draw
from copcolumnsizer import floorplan, sizes, wiring
from copcolumnsizer.circuits import column as column_circuit
from copcolumnsizer.floorplan import cim_column
from copcolumnsizer.floorplan.geometry import Box, FloorplanError
from copcolumnsizer.measure import junction, wide_space

SIZES = ROOT / "design" / "sizes.toml"
ROWS = cim_column.ROWS


@pytest.fixture(scope="module")
def parts(rules):
    devices = sizes.load(SIZES, rules)
    table = sizes.load_column(SIZES)
    cell, driver, periphery, variants = cim_column.parts(devices, table, {}, rules)
    assert variants == {}
    return devices, table, cell, driver, periphery


@pytest.fixture(scope="module")
def plan(parts, rules):
    devices, table, cell, driver, periphery = parts
    return floorplan.column(cell, driver, periphery, table, rules)


def shapes(plan, layer):
    return [box for name, box in plan.shapes if name == layer]


# ------------------------------------------------------------------------------
# Plates
# ------------------------------------------------------------------------------

def test_plate_capacitance_by_hand(rules):
    # 1.5 fF/um2 and 0.04 fF/um of edge: 1.78 x 53.4 um gives 142.578 + 4.4144 fF
    assert cim_column.capacitance(1.78, 53.4, rules) == pytest.approx(146.9924, abs=1e-4)
    assert cim_column.mim_density(rules) == pytest.approx((1.5, 0.04))


def test_drawn_plates_hold_the_table_within_one_percent(plan, parts, rules):
    table = parts[1]
    wanted = cim_column.table_capacitances(table)
    assert wanted == {"VOUT": table["cs_ff"], "RBL": table["rbl_cs_ff"]}
    assert set(plan.plates) == set(wanted) == {"VOUT", "RBL"}
    for net, box in plan.plates.items():
        drawn = cim_column.capacitance((box.x1 - box.x0) / 1000, (box.y1 - box.y0) / 1000, rules)
        assert drawn == pytest.approx(wanted[net], rel=0.01)
        cim_column.check_capacitance(drawn, wanted[net], net)


def test_plate_of_twice_the_area_is_refused(plan, rules, parts):
    wanted = cim_column.table_capacitances(parts[1])
    box = plan.plates["VOUT"]
    twice = cim_column.capacitance(2 * (box.x1 - box.x0) / 1000, (box.y1 - box.y0) / 1000, rules)
    with pytest.raises(FloorplanError, match="more than 1% apart"):
        cim_column.check_capacitance(twice, wanted["VOUT"], "VOUT")
    with pytest.raises(FloorplanError, match="more than 1% apart"):
        cim_column.check_capacitance(1.0101 * wanted["VOUT"], wanted["VOUT"], "VOUT")
    cim_column.check_capacitance(1.0099 * wanted["VOUT"], wanted["VOUT"], "VOUT")


def test_netlist_takes_the_drawn_plates(plan, parts, rules):
    devices, table = parts[:2]
    text = column_circuit.netlist(devices, {"RA": None, "RD": None}, table, cim_column.plate_sizes(table, plan.box.x1, rules))
    found = junction.instances(text, "cim_column")
    for instance, net in (("xcs", "VOUT"), ("xcs_rbl", "RBL")):
        box = plan.plates[net]
        assert junction.value(found[instance].params["w"]) == pytest.approx((box.x1 - box.x0) * 1e-9)
        assert junction.value(found[instance].params["l"]) == pytest.approx((box.y1 - box.y0) * 1e-9)


def test_plates_fit_the_pitch_with_the_wide_metal_space(plan, rules):
    pitch = plan.box.x1
    bottom = plan.anchors["bottom_plate"]
    # plates of abutted columns keep Mn.e (0.24 um); each MIM sits 0.6 um inside the plate (MIM.c)
    assert bottom.x0 + pitch - bottom.x1 >= 240
    for box in plan.plates.values():
        assert box.x0 - bottom.x0 >= 600 and bottom.x1 - box.x1 >= 600 and box.y0 - bottom.y0 >= 600
        assert box.x1 - box.x0 < 10_000
    assert bottom.y1 == max(box.y1 for box in plan.plates.values()) + 600


def test_bottom_plate_only_as_long_as_the_plates(plan):
    bottom = plan.anchors["bottom_plate"]
    vout, rbl = plan.plates["VOUT"], plan.plates["RBL"]
    # the two MIMs, the MIM space, the far enclosure and the VSS tie below (Via4 0.84 um from the MIM)
    tie = cim_column.VIA4_MIM + 190 + 50
    assert bottom.y1 - bottom.y0 == (vout.y1 - vout.y0) + (rbl.y1 - rbl.y0) + 600 + 600 + tie
    assert rbl.y0 - vout.y1 == 600
    assert bottom.y1 - bottom.y0 < plan.box.y1 - plan.box.y0 - 15_000


# ------------------------------------------------------------------------------
# TopMetal1
# ------------------------------------------------------------------------------

def test_no_horizontal_cut_crosses_two_nets(plan):
    strips = plan.strips
    assert sorted(net for net, box in strips) == ["RBL", "VOUT"]
    for y in range(plan.box.y0, plan.box.y1, 50):
        crossed = {net for net, box in strips if box.y0 <= y <= box.y1}
        assert len(crossed) <= 1, y
    vout, rbl = dict(strips)["VOUT"], dict(strips)["RBL"]
    assert rbl.y0 - vout.y1 >= 1640
    assert vout.y0 < plan.plates["VOUT"].y0 and rbl.y1 > plan.anchors["bottom_plate"].y1


def test_strip_routed_past_the_other_plate_is_refused(plan):
    strips = dict(plan.strips)
    past = Box(strips["VOUT"].x0 - 1700, strips["VOUT"].y0, strips["VOUT"].x0 - 60, strips["RBL"].y1)
    with pytest.raises(FloorplanError, match="horizontal cut crosses"):
        cim_column.check_strips(plan.strips + [("VOUT", past)], 1640)
    with pytest.raises(FloorplanError, match="horizontal cut crosses"):
        cim_column.check_strips([("RBL", past)] + plan.strips, 1640)


@pytest.mark.parametrize("gap, refused", [(1635, True), (1640, False)])
def test_strip_ends_just_past_and_inside_the_space(gap, refused):
    low, high = Box(0, 0, 1640, 10_000), Box(0, 10_000 + gap, 1640, 20_000)
    for strips in ([("VOUT", low), ("RBL", high)], [("RBL", high), ("VOUT", low)]):
        if refused:
            with pytest.raises(FloorplanError, match="end 1635 nm apart"):
                cim_column.check_strips(strips, 1640)
        else:
            cim_column.check_strips(strips, 1640)


def test_strips_keep_their_space_to_the_next_column_and_the_other_plate(plan):
    pitch = plan.box.x1
    for net, box in plan.strips:
        assert box.x1 - box.x0 == 1640
        assert pitch - (box.x1 - box.x0) >= 1640
        for other, mim in plan.plates.items():
            if other != net:
                assert mim.y0 - box.y1 >= 600 or box.y0 - mim.y1 >= 600


def test_via4_keeps_its_distance_from_every_mim(plan):
    for via in shapes(plan, "Via4"):
        for mim in plan.plates.values():
            dx = max(mim.x0 - via.x1, via.x0 - mim.x1, 0)
            dy = max(mim.y0 - via.y1, via.y0 - mim.y1, 0)
            assert max(dx, dy) >= cim_column.VIA4_MIM


# ------------------------------------------------------------------------------
# Rows and straps
# ------------------------------------------------------------------------------

def test_rows_alternate_and_the_outline_holds_them(plan, parts):
    cell, driver, periphery = parts[2:]
    height = cell.box.y1 - cell.box.y0
    base = periphery.box.y1 - periphery.box.y0
    rows = [placement for placement in plan.placements if placement.cell == "cim_bitcell"]
    assert len(rows) == ROWS
    for row, placement in enumerate(rows):
        assert placement.mirrored is (row % 2 == 1)
        assert placement.y == base + (row + row % 2) * height
    assert plan.box.x1 == (cell.box.x1 - cell.box.x0) + (driver.box.x1 - driver.box.x0)
    assert plan.box.y1 > base + ROWS * height


def _near(plan, layer, y, reach=1600):
    return [box for box in shapes(plan, layer) if abs(box.centre_y - y) < reach]


def test_every_row_edge_is_tied_to_its_strap_through_several_cuts(plan, parts):
    cell, periphery = parts[2], parts[4]
    height = cell.box.y1 - cell.box.y0
    base = periphery.box.y1 - periphery.box.y0
    straps = {net: plan.anchors[net] for net in ("VDD", "VSS", "RBL")}
    for edge in range(ROWS + 1):
        net = "VDD" if edge % 2 else "VSS"
        y = base + edge * height
        ties = [via for via in _near(plan, "Via3", y) if straps[net].x0 <= via.x0 and via.x1 <= straps[net].x1]
        # a pair of rows meets its strap through at least eight cuts at every level; rows 0 and 15 are alone
        least = 3 if edge in (0, ROWS) else 8
        assert len(ties) >= least and len(_near(plan, "Via1", y, 200)) >= min(least, 6), edge
        if net == "VDD":
            rbl = [via for via in _near(plan, "Via3", y) if straps["RBL"].x0 <= via.x0 and via.x1 <= straps["RBL"].x1]
            assert len(rbl) >= 8, edge
    # three straps on Metal4 at the wide-metal space, each 120 nm inside the column's edge
    assert straps["VSS"].x0 == 120 and straps["VDD"].x1 == plan.box.x1 - 120
    assert straps["RBL"].x0 - straps["VSS"].x1 == 240 and straps["VDD"].x0 - straps["RBL"].x1 == 240


def test_taller_rows_of_the_wide_pullup_fault_are_tied_too(rules, tmp_path):
    # the fault wide_pullup makes the rows 4.0 um tall, so the ties must follow the rows' own tracks
    sized = tmp_path / "sizes.toml"
    sized.write_text(SIZES.read_text())
    patch = ROOT / "signoff" / "faults" / "wide_pullup.patch"
    subprocess.run(["patch", "-s", str(sized), str(patch)], check=True)
    devices = sizes.load(sized, rules)
    cell, driver, periphery, variants = cim_column.parts(devices, sizes.load_column(sized), {}, rules)
    plan = floorplan.column(cell, driver, periphery, sizes.load_column(sized), rules, variants)
    height = cell.box.y1 - cell.box.y0
    base = periphery.box.y1 - periphery.box.y0
    assert height == 4000
    for edge in range(ROWS + 1):
        net = "VDD" if edge % 2 else "VSS"
        strap = plan.anchors[net]
        ties = [via for via in _near(plan, "Via3", base + edge * height) if strap.x0 <= via.x0 and via.x1 <= strap.x1]
        assert len(ties) >= (3 if edge in (0, ROWS) else 8), edge


def test_supply_ports_stand_on_their_straps(plan, parts):
    cell, periphery = parts[2], parts[4]
    y = periphery.box.y1 - periphery.box.y0 + cim_column.PORT_EDGE * (cell.box.y1 - cell.box.y0)
    labels = {text: (layer, x, label_y) for layer, text, x, label_y in plan.labels}
    for net in ("VDD", "VSS"):
        layer, x, label_y = labels[net]
        assert layer == "Metal4.label" and label_y == y and plan.anchors[net].x0 < x < plan.anchors[net].x1
    assert y > plan.anchors["bottom_plate"].y1 and y > plan.anchors["RBL_TIE"].y1


# Magic's extraction technology of the kit, style ngspice: Via1 to Via4 at 9 ohm a cut, Metal4 at 88 mohm a square
VIA_OHM = 9.0
METAL4_OHM = 0.088


def test_vss_shared_resistance_against_a_hand_sum(plan, parts):
    # Rows 1 and 2 share the VSS edge between them (edge 2): the VSS strap from the port at edge 8 down to it,
    # and that edge's Via3, Via2 and Via1 cuts in parallel. The hand sum leaves out the spreading in the rail,
    # the landings and the Metal3 bands, so it must lie below the solved figure, though not by a third.
    cell, periphery = parts[2], parts[4]
    height = cell.box.y1 - cell.box.y0
    base = periphery.box.y1 - periphery.box.y0
    y, port = base + 2 * height, base + cim_column.PORT_EDGE * height
    strap = plan.anchors["VSS"]
    cuts = {layer: len([via for via in _near(plan, layer, y) if layer != "Via3" or strap.x0 <= via.x0 <= strap.x1])
            for layer in ("Via1", "Via2", "Via3")}
    assert cuts == {"Via1": 10, "Via2": 30, "Via3": 15}
    hand = METAL4_OHM * (port - y) / (strap.x1 - strap.x0) + sum(VIA_OHM / count for count in cuts.values())
    assert hand == pytest.approx(2.634, abs=0.01)
    solved = wiring.load(ROOT / "design" / "wiring.toml")
    assert 0.7 * solved.shared_ohm["vss_shared_ohm"] <= hand <= solved.shared_ohm["vss_shared_ohm"]


def test_variant_row_is_placed_as_its_own_cell(parts, rules):
    devices, table, cell, driver, periphery = parts
    own = dict(devices, RD=sizes.Size(0.15, devices["RD"].l))
    variant = floorplan.bitcell(own, rules)
    plan = floorplan.column(cell, driver, periphery, table, rules, {5: variant})
    names = [placement.cell for placement in plan.placements if placement.cell.startswith("cim_bitcell")]
    assert names == ["cim_bitcell"] * 5 + ["cim_bitcell_row5"] + ["cim_bitcell"] * 10


def test_variant_with_another_outline_is_refused(parts, rules):
    devices, table, cell, driver, periphery = parts
    wider = dataclasses.replace(cell, box=Box(cell.box.x0, cell.box.y0, cell.box.x1 + 10, cell.box.y1))
    with pytest.raises(FloorplanError, match="row 3"):
        floorplan.column(cell, driver, periphery, table, rules, {3: wider})


def test_periphery_at_another_pitch_is_refused(parts, rules):
    devices, table, cell, driver, periphery = parts
    narrow = dataclasses.replace(periphery, box=Box(periphery.box.x0, periphery.box.y0, periphery.box.x1 - 10,
                                                    periphery.box.y1))
    with pytest.raises(FloorplanError, match="pitch"):
        floorplan.column(cell, driver, narrow, table, rules)


# ------------------------------------------------------------------------------
# Drawn column
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("column")
    return folder / "cim_column.gds", draw(SIZES, folder / "cim_column.gds", "cim_column")


def test_drawn_outline_and_port_labels(drawn, plan):
    path, layout = drawn
    top = layout.cell("cim_column")
    box = top.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (plan.box.x0, plan.box.y0, plan.box.x1, plan.box.y1)
    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text()}
    ports = ({f"X_{row}" for row in range(ROWS)} | {f"WWL_{row}" for row in range(ROWS)}
             | {"PULSE", "DIN", "WE", "PRE_N", "SAMPLE", "SAMPLE_N", "VOUT", "DOUT", "VDD", "VSS"})
    assert ports <= labels


def test_wide_space_on_the_plates_against_a_hand_figure(drawn, plan):
    path, layout = drawn
    results = {(result.rule.name, result.rule.layer): result for result in wide_space.measure(path, "cim_column", ["Metal5"])}
    found = results[("Mn.e", "Metal5")]

    # The RBL island lies past the bottom plate's end, 0.24 um above it, over the island's whole width.
    bottom = plan.anchors["bottom_plate"]
    island = next(box for layer, box in plan.shapes if layer == "Metal5" and box.y0 > bottom.y1)
    assert island.y0 - bottom.y1 == 240
    assert found.state == "measured" and found.passed
    assert found.figure == pytest.approx(0.240, abs=0.0005)
    assert found.place == pytest.approx(((island.x0 + island.x1) / 2000, (bottom.y1 + island.y0) / 2000), abs=0.001)


@pytest.mark.parametrize("figure", ["1.5x", "", None, "m"])
def test_garbled_kit_mim_figure_fails(rules, figure):
    values = dict(rules, cmim_caspec=figure)
    with pytest.raises(FloorplanError, match="MIM figure"):
        cim_column.mim_density(values)


def test_plate_shorter_than_mim_a_is_refused(plan, parts, rules):
    # at the drawn 5.77 um, Mim.a's 1.14 um holds 1.5 x 6.5778 + 0.04 x 2 x 6.91 = 10.42 fF
    table = parts[1]
    width = (plan.plates["VOUT"].x1 - plan.plates["VOUT"].x0) / 1000
    least = cim_column.capacitance(width, 1.14, rules)
    assert least == pytest.approx(10.42, abs=0.01)
    sizes = cim_column.plate_sizes(dict(table, rbl_cs_ff=least), plan.box.x1, rules)
    assert sizes["RBL"] == pytest.approx((width, 1.14))
    with pytest.raises(FloorplanError, match="shorter than the MIM's least side of 1140 nm"):
        cim_column.plate_sizes(dict(table, rbl_cs_ff=least - 0.2), plan.box.x1, rules)
