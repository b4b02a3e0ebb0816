# ==============================================================================
# test_periphery.py : periphery strip floorplan, its GDS and its netlist
# ==============================================================================

import dataclasses
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT, draw
from copcolumnsizer import floorplan, sizes
from copcolumnsizer.circuits import periphery as periphery_circuit
from copcolumnsizer.floorplan import cim_periphery, cim_tile
from copcolumnsizer.floorplan import rules as kit_rules
from copcolumnsizer.floorplan.cim_column import straps as column_straps
from copcolumnsizer.measure import junction, latchup

# the placement cases below were worked out for the sizes before the column was re-sized
SIZES = ROOT / "tests" / "cases" / "sizes_before_resizing.toml"
PORTS = ["RBL", "VOUT", "WBL", "WBLB", "PRE_N", "SAMPLE", "SAMPLE_N", "DIN", "WE", "DOUT", "VDD", "VSS"]


@pytest.fixture(scope="module")
def column():
    return sizes.load_column(SIZES)


@pytest.fixture(scope="module")
def row(rules, column):
    cell = floorplan.bitcell(sizes.load(SIZES, rules), rules)
    return cell, floorplan.rwl_driver(column, rules, cell)


@pytest.fixture(scope="module")
def straps(rules, row):
    return column_straps(row[0], kit_rules.in_nm(rules))


@pytest.fixture(scope="module")
def plan(column, rules, row, straps):
    return floorplan.periphery(column, rules, *row, straps)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("periphery")
    return folder / "cim_periphery.gds", draw(SIZES, folder / "cim_periphery.gds", "cim_periphery")


def pitch_of(row):
    return cim_tile.pitch(*row)


def distance(first, second):
    dx = max(first.x0 - second.x1, second.x0 - first.x1, 0)
    dy = max(first.y0 - second.y1, second.y0 - first.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


# ------------------------------------------------------------------------------
# Edges shared with row 0 and the neighbouring columns
# ------------------------------------------------------------------------------

def test_outline_at_the_column_pitch(plan, row):
    assert (plan.box.x0, plan.box.y0, plan.box.x1) == (0, 0, pitch_of(row))


def test_metal2_lines_meet_row_0_at_the_top_edge(plan, row):
    cell, driver = row
    top = plan.box.y1
    for name in ("WBL", "WBLB", "RBL"):
        theirs, ours = cell.anchors[name].moved(-cell.box.x0, 0), plan.anchors[name]
        assert (ours.x0, ours.x1, ours.y1) == (theirs.x0, theirs.x1, top), name
    pulse = driver.anchors["PULSE"].moved(cell.box.x1 - cell.box.x0 - driver.box.x0, 0)
    assert (plan.anchors["PULSE"].x0, plan.anchors["PULSE"].x1, plan.anchors["PULSE"].y1) == (pulse.x0, pulse.x1, top)
    assert (pulse.x0, pulse.x1) == (5800, 6000)


def test_top_rail_lines_up_with_the_bitcell_rail(plan, row):
    vss, top = row[0].anchors["VSS"], plan.box.y1
    assert plan.anchors["VSS"] == floorplan.Box(0, top - (vss.y1 - vss.y0), plan.box.x1, top)


def test_tracks_cross_and_inputs_reach_the_bottom(plan):
    for name in ("PRE_N", "SAMPLE", "SAMPLE_N", "PULSE_TRACK"):
        track = plan.anchors[name]
        assert (track.x0, track.x1) == (0, plan.box.x1), name
    for name in ("DIN", "WE", "DOUT"):
        assert plan.anchors[name].y0 == 0, name


@pytest.mark.parametrize("shift", [0, -100, 100])
def test_straps_at_the_given_x_and_tied(column, rules, row, straps, shift):
    moved = {net: box.moved(shift, 0) for net, box in straps.items()}
    plan = floorplan.periphery(column, rules, *row, moved)
    for net, box in moved.items():
        drawn = plan.anchors[f"{net}_STRAP"]
        assert (drawn.x0, drawn.y0, drawn.x1, drawn.y1) == (box.x0, 0, box.x1, plan.box.y1)
        ties = [via for layer, via in plan.shapes if layer == "Via3" and via.inside(drawn)]
        assert len(ties) == 1, net
    assert {layer for layer, _ in plan.shapes} & {"Via4", "Metal5", "MIM", "Vmim", "TopVia1", "TopMetal1"} == set()
    assert sum(layer == "Metal4" for layer, _ in plan.shapes) == 2


def test_vout_landing_centred_and_clear(plan):
    pad = plan.anchors["VOUT"]
    assert (pad.x0 + pad.x1) // 2 == plan.box.x1 // 2 // 5 * 5
    assert pad.x1 - pad.x0 >= 380 and pad.y1 - pad.y0 >= 380
    others = [box for layer, box in plan.shapes if layer == "Metal3" and box is not pad]
    assert min(distance(pad, box) for box in others) >= 210
    centre = (pad.x0 + pad.x1) // 2
    for layer, box in plan.shapes:
        if layer == "Metal4":
            assert min(abs(box.x1 - (centre - 400)), abs(box.x0 - (centre + 400))) >= 300


# ------------------------------------------------------------------------------
# Switch fingers and the limits of the floorplan
# ------------------------------------------------------------------------------

def test_switch_in_the_table_fingers(plan, column):
    found = {device.name: device for device in plan.devices}
    for name, key in (("switch_n", "switch_n_w"), ("switch_p", "switch_p_w")):
        mos = found[name].mos
        assert mos.fingers == column["switch_fingers"]
        assert mos.w * mos.fingers == pytest.approx(column[key] * 1000, rel=0.01)
        assert found[name].params["ng"] == str(int(column["switch_fingers"]))


def test_switch_fingers_in_the_gds(drawn, column):
    _, layout = drawn
    top = layout.top_cell()
    fingers = int(column["switch_fingers"])
    widths = []
    for instance in top.each_inst():
        cell = instance.cell
        if cell.name.split("$")[0] == "nmos":
            gates = cell.shapes(layout.layer(5, 0)).size()
            contacts = cell.shapes(layout.layer(6, 0)).size()
            if gates == fingers:
                widths.append((cell.bbox_per_layer(layout.layer(1, 0)).height(), contacts))
    assert len(widths) == 1
    finger, contacts = widths[0]
    assert finger * fingers == pytest.approx(column["switch_n_w"] * 1000, rel=0.01)
    assert contacts >= fingers + 1


# Ten fingers hold with the precharge in one finger, so eleven is the first count refused
@pytest.mark.parametrize("changes, words", [
    ({"switch_fingers": 11}, "wider than the 7215 nm column pitch"),
    ({"switch_fingers": 0}, "at least one finger"),
    ({"switch_n_w": 2.69, "switch_p_w": 2.69}, "narrower than the 300 nm contact pad"),
    ({"precharge_w": 0.59}, "narrower than the 300 nm contact pad"),
    ({"write_n_w": 0.29}, "draws no dogbone"),
])
def test_refuses_just_past_a_limit(column, rules, row, straps, changes, words):
    with pytest.raises(floorplan.FloorplanError, match=words):
        floorplan.periphery(dict(column, **changes), rules, *row, straps)


# the most and the fewest fingers, the narrowest fingers with contacts, the narrowest write NMOS
@pytest.mark.parametrize("changes", [
    {"switch_fingers": 10},
    {"switch_fingers": 1},
    {"switch_n_w": 2.7, "switch_p_w": 2.7},
    {"precharge_w": 0.6},
    {"write_n_w": 0.3},
])
def test_draws_just_inside(column, rules, row, straps, changes):
    plan = floorplan.periphery(dict(column, **changes), rules, *row, straps)
    assert plan.box.x1 == pitch_of(row)


# The logic rows take the taller of the write driver and the sense inverter, whichever it is.
@pytest.mark.parametrize("write, sense", [((1.0, 1.0), (1.2, 1.4)), ((1.2, 1.4), (1.0, 1.0))])
def test_logic_rows_take_the_taller_device(column, rules, row, straps, write, sense):
    changes = {"write_n_w": write[0], "write_p_w": write[1], "sense_n_w": sense[0], "sense_p_w": sense[1]}
    plan = floorplan.periphery(dict(column, **changes), rules, *row, straps)
    logic = [device for device in plan.devices if not device.name.startswith(("switch", "precharge"))]
    n_tops = {device.y + device.mos.w for device in logic if device.mos.kind == "nmos"}
    p_bottoms = {device.y for device in logic if device.mos.kind == "pmos"}
    assert len(n_tops) == 1 and len(p_bottoms) == 1
    n_bottom = min(device.y for device in logic if device.mos.kind == "nmos")
    p_top = max(device.y + device.mos.w for device in logic if device.mos.kind == "pmos")
    assert n_tops.pop() - n_bottom == 1200 and p_top - p_bottoms.pop() == 1400


def test_drawn_width_within_one_percent(rules):
    r = kit_rules.in_nm(rules)
    # 3030 nm in 10 fingers is drawn as 10 x 300 nm, 0.99% short; 3031 nm is 1.02% short
    assert cim_periphery.fingers("nmos", 3030, 130, 10, r, "switch_n_w").w == 300
    with pytest.raises(floorplan.FloorplanError, match="more than 1% off"):
        cim_periphery.fingers("nmos", 3031, 130, 10, r, "switch_n_w")


@pytest.mark.parametrize("change, words", [
    ({"VDD": None}, "must be VSS and VDD"),
    ({"VDD": floorplan.Box(2610, 0, 2910, 1)}, "closer than 300 nm to the VOUT stack"),
    ({"VSS": floorplan.Box(4300, 0, 4600, 1)}, "closer than 300 nm to the VOUT stack"),
])
def test_straps_refused(column, rules, row, straps, change, words):
    given = {net: box for net, box in dict(straps, **change).items() if box is not None}
    with pytest.raises(floorplan.FloorplanError, match=words):
        floorplan.periphery(column, rules, *row, given)


# ------------------------------------------------------------------------------
# Other column pitches
# ------------------------------------------------------------------------------
# A row at another pitch comes from real sizes where they give one (the wide_pullup fault's PU of
# 1.0 um, a wider RA), otherwise from the row's driver narrowed or widened at its right end, PULSE kept.

REAL = {"table": {}, "wide_pullup": {"PU": (1.0, 0.13)}, "ra_0.49": {"RA": (0.49, 0.22)},
        "ra_0.69": {"RA": (0.69, 0.22)}}
PITCHES = [("table", None), ("wide_pullup", None), ("ra_0.49", None), ("ra_0.69", None),
           ("table", 6900), ("table", 7000), ("table", 7155), ("table", 7400), ("table", 7600),
           ("wide_pullup", 6900), ("wide_pullup", 7000), ("wide_pullup", 7400), ("wide_pullup", 7600)]


def real_row(rules, column, name):
    devices = sizes.load(SIZES, rules)
    devices.update({device: sizes.Size(*size) for device, size in REAL[name].items()})
    cell = floorplan.bitcell(devices, rules)
    return cell, floorplan.rwl_driver(column, rules, cell)


def resized(row, pitch):
    cell, driver = row
    box = driver.box
    return cell, dataclasses.replace(driver, box=floorplan.Box(box.x0, box.y0, box.x1 + pitch - pitch_of(row), box.y1))


def periphery_at(column, rules, name, pitch, changes=None):
    row = real_row(rules, column, name)
    if pitch is not None:
        row = resized(row, pitch)
    strap = column_straps(row[0], kit_rules.in_nm(rules))
    return row, strap, floorplan.periphery(dict(column, **(changes or {})), rules, *row, strap)


@pytest.fixture(scope="module", params=PITCHES, ids=lambda case: f"{case[0]}-{case[1] or 'own'}")
def other(request, column, rules):
    return periphery_at(column, rules, *request.param)


def test_real_sizes_give_their_pitches(column, rules):
    found = {name: pitch_of(real_row(rules, column, name)) for name in REAL}
    assert found == {"table": 7215, "wide_pullup": 7155, "ra_0.49": 7405, "ra_0.69": 7605}


def test_other_pitch_keeps_every_interface(other):
    (cell, driver), strap, plan = other
    pitch, top = pitch_of((cell, driver)), plan.box.y1
    assert (plan.box.x0, plan.box.y0, plan.box.x1) == (0, 0, pitch)

    vss = cell.anchors["VSS"]
    assert plan.anchors["VSS"] == floorplan.Box(0, top - (vss.y1 - vss.y0), pitch, top)
    for name in ("WBL", "WBLB", "RBL"):
        theirs, ours = cell.anchors[name].moved(-cell.box.x0, 0), plan.anchors[name]
        assert (ours.x0, ours.x1, ours.y1) == (theirs.x0, theirs.x1, top), name
    pulse = driver.anchors["PULSE"].moved(cell.box.x1 - cell.box.x0 - driver.box.x0, 0)
    assert (plan.anchors["PULSE"].x0, plan.anchors["PULSE"].x1, plan.anchors["PULSE"].y1) == (pulse.x0, pulse.x1, top)
    for name in ("PRE_N", "SAMPLE", "SAMPLE_N", "PULSE_TRACK"):
        assert (plan.anchors[name].x0, plan.anchors[name].x1) == (0, pitch), name
    for name in ("DIN", "WE", "DOUT"):
        assert plan.anchors[name].y0 == 0, name

    for net, box in strap.items():
        drawn = plan.anchors[f"{net}_STRAP"]
        assert (drawn.x0, drawn.y0, drawn.x1, drawn.y1) == (box.x0, 0, box.x1, top)
        assert len([via for layer, via in plan.shapes if layer == "Via3" and via.inside(drawn)]) == 1, net
    assert {layer for layer, _ in plan.shapes} & {"Via4", "Metal5", "MIM", "Vmim", "TopVia1", "TopMetal1"} == set()
    assert sum(layer == "Metal4" for layer, _ in plan.shapes) == 2

    pad = plan.anchors["VOUT"]
    centre = (pad.x0 + pad.x1) // 2
    assert centre == pitch // 2 // 5 * 5
    others = [box for layer, box in plan.shapes if layer == "Metal3" and box is not pad]
    assert min(distance(pad, box) for box in others) >= 210
    for layer, box in plan.shapes:
        if layer == "Metal4":
            assert min(abs(box.x1 - (centre - 400)), abs(box.x0 - (centre + 400))) >= 300


def test_precharge_keeps_the_table_width(other, column):
    (cell, driver), _, plan = other
    precharge = next(device for device in plan.devices if device.name == "precharge")
    assert precharge.mos.w * precharge.mos.fingers == pytest.approx(column["precharge_w"] * 1000, rel=0.01)
    assert precharge.params["w"] == f"{column['precharge_w']:g}u"
    assert precharge.mos.fingers == (2 if pitch_of((cell, driver)) >= 7215 else 1)


# The strip as signed off at 7215 nm, held at every pitch with room for the precharge's two fingers
def test_strip_grows_only_below_two_fingers(column, rules, plan):
    heights = {pitch: periphery_at(column, rules, "table", pitch)[2].box.y1 for pitch in (7210, 7215, 7600)}
    assert heights[7215] == heights[7600] == plan.box.y1 == 7850
    assert heights[7210] > heights[7215]


@pytest.mark.parametrize("name", ["table", "wide_pullup"])
@pytest.mark.parametrize("pitch, fingers", [(7210, 1), (7215, 2)])
def test_two_fingers_just_inside_and_past(column, rules, name, pitch, fingers):
    _, _, plan = periphery_at(column, rules, name, pitch)
    assert next(device for device in plan.devices if device.name == "precharge").mos.fingers == fingers


# The least pitch is set by the switch's nine fingers beside the precharge in one finger
@pytest.mark.parametrize("name", ["table", "wide_pullup"])
def test_least_pitch(column, rules, name):
    assert periphery_at(column, rules, name, 6705)[2].box.x1 == 6705
    with pytest.raises(floorplan.FloorplanError, match="the switch's 9 fingers and the precharge in one finger "
                                                       "need 6705 nm, wider than the 6700 nm column pitch"):
        periphery_at(column, rules, name, 6700)


# With a shorter switch the write driver sets the least pitch, moved left as far as the n tap allows
@pytest.mark.parametrize("name, least", [("table", 6700), ("wide_pullup", 6640)])
def test_least_pitch_of_the_write_driver(column, rules, name, least):
    assert periphery_at(column, rules, name, least, {"switch_fingers": 7})[2].box.x1 == least
    with pytest.raises(floorplan.FloorplanError, match=f"the write driver needs {least} nm from the left edge "
                                                       f"beside the n tap, wider than the {least - 5} nm"):
        periphery_at(column, rules, name, least - 5, {"switch_fingers": 7})


# RBL's landing in the channel moves with the write driver, its Via1 held by one Metal2 bar
@pytest.mark.parametrize("pitch, shift", [(7000, 0), (6995, 5), (6705, 295)])
def test_write_driver_moves_left_only_when_needed(column, rules, pitch, shift):
    _, _, plan = periphery_at(column, rules, "table", pitch)
    inverter = next(device for device in plan.devices if device.name == "inv_n")
    assert inverter.x == 3085 - shift
    rbl = plan.anchors["RBL"]
    landing_x = (rbl.x0 + rbl.x1) // 2 - shift
    via = max((box for layer, box in plan.shapes if layer == "Via1" and (box.x0 + box.x1) // 2 == landing_x),
              key=lambda box: box.y0)
    assert via.y0 > plan.anchors["SAMPLE_N"].y1
    # every side enclosed by 5 nm, and one pair of opposite sides by the 50 nm end rule (M2.c1)
    sides = [(via.x0 - box.x0, box.x1 - via.x1, via.y0 - box.y0, box.y1 - via.y1)
             for layer, box in plan.shapes if layer == "Metal2" and via.inside(box)]
    assert any(min(side) >= 5 and (min(side[:2]) >= 50 or min(side[2:]) >= 50) for side in sides)


# DIN keeps the middle NAND column until VOUT's line comes within the Metal2 space of it
@pytest.mark.parametrize("pitch, moved", [(7575, False), (7580, True)])
def test_din_steps_aside_from_vout(column, rules, pitch, moved):
    _, _, plan = periphery_at(column, rules, "wide_pullup", pitch)
    nand = next(device for device in plan.devices if device.name == "wbl_a_n")
    din, vout = plan.anchors["DIN"], plan.anchors["VOUT"]
    din_x, vout_x = (din.x0 + din.x1) // 2, (vout.x0 + vout.x1) // 2
    assert din_x - vout_x >= 410
    assert (din_x != nand.x + nand.mos.contact_x(0)) == moved


# ------------------------------------------------------------------------------
# Netlist and GDS
# ------------------------------------------------------------------------------

def test_netlist_from_the_table(column):
    text = periphery_circuit.netlist(column)
    header = text[text.index(".SUBCKT cim_periphery"):].split("\n")[1].split()
    assert header == ["+"] + PORTS
    found = junction.instances(text, "cim_periphery")
    for name, key, length in (("xswitch_n", "switch_n_w", "switch_l"), ("xswitch_p", "switch_p_w", "switch_l"),
                              ("xprecharge", "precharge_w", "precharge_l")):
        assert junction.value(found[name].params["w"]) == pytest.approx(column[key] * 1e-6), name
        assert junction.value(found[name].params["l"]) == pytest.approx(column[length] * 1e-6), name
    assert junction.value(found["xswitch_n"].params["ng"]) == column["switch_fingers"]
    assert junction.value(found["xswitch_p"].params["ng"]) == column["switch_fingers"]
    assert {name: instance.model for name, instance in found.items() if not instance.model.startswith("sg13_")} == {
        "xdin_inv": "cim_write_inv", "xwrite_bl": "cim_write_nand2", "xwrite_blb": "cim_write_nand2",
        "xsense": "cim_sense_inv"}
    for cell, prefix in (("cim_write_nand2", "write"), ("cim_write_inv", "write"), ("cim_sense_inv", "sense")):
        for instance in junction.instances(text, cell).values():
            kind = "n" if instance.model.endswith("nmos") else "p"
            assert junction.value(instance.params["w"]) == pytest.approx(column[f"{prefix}_{kind}_w"] * 1e-6)


def test_netlist_command_writes_the_cell(tmp_path):
    output = tmp_path / "cim_periphery.spice"
    result = subprocess.run([sys.executable, "-m", "copcolumnsizer", "netlist", "--cell", "cim_periphery",
                             "--sizes", str(SIZES), "--output", str(output)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert ".SUBCKT cim_periphery" in output.read_text()


# the strip as drawn from the table and from the wide_pullup fault's sizes, which give it a tall precharge
@pytest.fixture(scope="module", params=["table", "wide_pullup"])
def strip(request, drawn, plan, tmp_path_factory, column, rules):
    if request.param == "table":
        return drawn[0], drawn[1], plan
    folder = tmp_path_factory.mktemp("wide_pullup")
    text = SIZES.read_text()
    changed = text.replace("[PU]\nw = 0.15\n", "[PU]\nw = 1.00\n")
    assert changed != text
    (folder / "sizes.toml").write_text(changed)
    path = folder / "cim_periphery.gds"
    return path, draw(folder / "sizes.toml", path, "cim_periphery"), periphery_at(column, rules, "wide_pullup", None)[2]


def test_gds_labels_on_metal(strip):
    _, layout, plan = strip
    top = layout.top_cell()
    assert top.name == "cim_periphery"
    box = top.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (plan.box.x0, plan.box.y0, plan.box.x1, plan.box.y1)
    found = []
    for metal in (8, 10, 30):
        shapes = db.Region(top.begin_shapes_rec(layout.layer(metal, 0)))
        for label in top.shapes(layout.layer(metal, 25)).each():
            if label.is_text():
                point = label.text.trans.disp
                spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                assert not shapes.interacting(spot).is_empty(), label.text_string
                found.append(label.text_string)
    assert sorted(found) == sorted(PORTS)


def test_latchup_within_the_rule(strip):
    path, _, _ = strip
    found, _ = latchup.measure(path, "cim_periphery")
    assert found <= 20.0


def test_tall_precharge_in_the_gds(strip, column):
    _, layout, plan = strip
    fingers = next(device for device in plan.devices if device.name == "precharge").mos.fingers
    assert fingers == (2 if plan.box.x1 >= 7215 else 1)
    found = []
    for instance in layout.top_cell().each_inst():
        cell = instance.cell
        if cell.name.split("$")[0] == "pmos" and cell.pcell_parameters_by_name().get("ng") == str(fingers):
            params = cell.pcell_parameters_by_name()
            found.append(params["w"])
    assert f"{column['precharge_w']:g}u" in found


# ------------------------------------------------------------------------------
# The committed table
# ------------------------------------------------------------------------------

def test_committed_table_draws_at_its_pitch(rules):
    committed = ROOT / "design" / "sizes.toml"
    table = sizes.load_column(committed)
    cell = floorplan.bitcell(sizes.load(committed, rules), rules)
    row = cell, floorplan.rwl_driver(table, rules, cell)
    plan = floorplan.periphery(table, rules, *row, column_straps(cell, kit_rules.in_nm(rules)))
    assert (plan.box.x0, plan.box.y0, plan.box.x1) == (0, 0, pitch_of(row))
    switch = next(device for device in plan.devices if device.name == "switch_n")
    assert switch.mos.fingers == table["switch_fingers"]
    assert switch.mos.w * switch.mos.fingers == pytest.approx(table["switch_n_w"] * 1000, rel=0.01)
    precharge = next(device for device in plan.devices if device.name == "precharge")
    assert precharge.mos.w * precharge.mos.fingers == pytest.approx(table["precharge_w"] * 1000, rel=0.01)
