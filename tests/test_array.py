# ==============================================================================
# test_array.py : 16x8 array schematic, floorplan and layout
# ==============================================================================

import dataclasses
import re

import klayout.db as db
import pytest

from conftest import ROOT, draw
from copcolumnsizer import floorplan, sizes
from copcolumnsizer.circuits import array, column as column_circuit
from copcolumnsizer.floorplan import cim_column
from copcolumnsizer.floorplan.geometry import FloorplanError
from copcolumnsizer.measure import junction

SIZES = ROOT / "design" / "sizes.toml"
COLUMNS = 8
ROWS = 16
OWN = ("DIN", "WE", "VOUT", "DOUT")


@pytest.fixture(scope="module")
def column_plan(rules):
    devices = sizes.load(SIZES, rules)
    table = sizes.load_column(SIZES)
    parts = cim_column.parts(devices, table, {}, rules)
    return floorplan.column(*parts[:3], table, rules, parts[3])


@pytest.fixture(scope="module")
def text(rules):
    devices = sizes.load(SIZES, rules)
    table = sizes.load_column(SIZES)
    junctions, plates, _ = column_circuit.drawn(devices, table, rules)
    return array.netlist(devices, junctions, table, plates)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_ports_shared_and_one_a_column(text):
    header = re.search(r"\.SUBCKT cim_array16x8\n\+ (.*)\n", text)[1].split()
    descending = lambda name, count: [f"{name}_{index}" for index in range(count - 1, -1, -1)]
    assert header == (descending("X", ROWS) + ["PULSE"] + descending("WWL", ROWS) + descending("DIN", COLUMNS)
                      + descending("WE", COLUMNS) + ["PRE_N", "SAMPLE", "SAMPLE_N"] + descending("VOUT", COLUMNS)
                      + descending("DOUT", COLUMNS) + ["VDD", "VSS"])


def test_eight_columns_repeated_never_multiplied(text):
    found = junction.instances(text, "cim_array16x8")
    assert sorted(found) == [f"xcol_{index}" for index in range(COLUMNS)]
    shared = [f"X_{row}" for row in range(ROWS - 1, -1, -1)] + ["PULSE"] + [f"WWL_{row}" for row in range(ROWS - 1, -1, -1)]
    for index in range(COLUMNS):
        instance = found[f"xcol_{index}"]
        assert instance.model == "cim_column" and "m" not in instance.params
        assert list(instance.nodes) == shared + [f"DIN_{index}", f"WE_{index}", "PRE_N", "SAMPLE", "SAMPLE_N",
                                                 f"VOUT_{index}", f"DOUT_{index}", "VDD", "VSS"]


def test_array_holds_the_column_netlist_unchanged(text, rules):
    devices = sizes.load(SIZES, rules)
    table = sizes.load_column(SIZES)
    junctions, plates, _ = column_circuit.drawn(devices, table, rules)
    alone = column_circuit.netlist(devices, junctions, table, plates)
    body = lambda netlist: netlist[netlist.index(".SUBCKT cim_column"):netlist.index(".ENDS", netlist.index(".SUBCKT cim_column"))]
    assert body(text) == body(alone)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

def test_columns_abut_at_the_pitch(column_plan):
    plan = floorplan.array(column_plan)
    pitch = column_plan.box.x1 - column_plan.box.x0
    assert (plan.box.x1, plan.box.y1) == (COLUMNS * pitch, column_plan.box.y1)
    assert [(placement.cell, placement.x, placement.y, placement.mirrored) for placement in plan.placements] == [
        ("cim_column", index * pitch, 0, False) for index in range(COLUMNS)]


def test_own_nets_labelled_in_every_column_and_shared_nets_once(column_plan):
    plan = floorplan.array(column_plan)
    pitch = column_plan.box.x1 - column_plan.box.x0
    labels = {}
    for layer, text, x, y in plan.labels:
        labels.setdefault(text, []).append((layer, x, y))
    for layer, text, x, y in column_plan.labels:
        if text in OWN:
            for index in range(COLUMNS):
                assert labels[f"{text}_{index}"] == [(layer, x + index * pitch, y)]
            assert text not in labels
        else:
            assert labels[text] == [(layer, x, y)]
    assert len(labels) == 2 * ROWS + 6 + COLUMNS * len(OWN)


def test_column_without_an_own_label_is_refused(column_plan):
    labels = [label for label in column_plan.labels if label[1] != "DOUT"]
    with pytest.raises(FloorplanError, match="labels no DOUT"):
        floorplan.array(dataclasses.replace(column_plan, labels=labels))


def test_unknown_column_label_is_refused(column_plan):
    labels = column_plan.labels + [("Metal2.label", "RBL", 100, 100)]
    with pytest.raises(FloorplanError, match="label RBL"):
        floorplan.array(dataclasses.replace(column_plan, labels=labels))


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("array")
    draw(SIZES, folder / "cim_column.gds", "cim_column")
    return folder, draw(SIZES, folder / "cim_array16x8.gds", "cim_array16x8", column=folder / "cim_column.gds")


def metal_at_sides(cell, layout, layer):
    """(left, right) spans in y of the merged metal that touches each side of cell's outline."""
    box = cell.bbox()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    spans = lambda x: sorted((piece.bbox().bottom, piece.bbox().top)
                             for piece in (region & db.Region(db.Box(x - 1, box.bottom, x + 1, box.top))).merged().each())
    return spans(box.left), spans(box.right)


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"])
def test_column_meets_itself_at_its_sides(drawn, layer):
    folder, _ = drawn
    layout = db.Layout()
    layout.read(str(folder / "cim_column.gds"))
    left, right = metal_at_sides(layout.cell("cim_column"), layout, floorplan.LAYERS[layer])
    assert left == right


def test_row_and_strip_tracks_cross_the_column_side(drawn):
    folder, _ = drawn
    layout = db.Layout()
    layout.read(str(folder / "cim_column.gds"))
    left, _ = metal_at_sides(layout.cell("cim_column"), layout, floorplan.LAYERS["Metal3"])
    # X and WWL of every row and the strip's PRE_N, SAMPLE, SAMPLE_N and PULSE
    assert len(left) == 2 * ROWS + 4


def test_drawn_array_places_the_drawn_column(drawn, column_plan):
    folder, layout = drawn
    top = layout.cell("cim_array16x8")
    box = top.bbox()
    pitch = column_plan.box.x1 - column_plan.box.x0
    assert (box.left, box.bottom, box.right, box.top) == (0, 0, COLUMNS * pitch, column_plan.box.y1)
    instances = sorted(instance.trans.disp.x for instance in top.each_inst() if instance.cell.name == "cim_column")
    assert instances == [index * pitch for index in range(COLUMNS)]
    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text()}
    assert {f"{name}_{index}" for name in OWN for index in range(COLUMNS)} <= labels
    assert {f"X_{row}" for row in range(ROWS)} | {"PULSE", "PRE_N", "SAMPLE", "SAMPLE_N", "VDD", "VSS"} <= labels


def test_column_of_other_sizes_is_refused(drawn, tmp_path):
    folder, _ = drawn
    other = tmp_path / "sizes.toml"
    other.write_text(re.sub(r"(?m)^cs_ff\s*=.*$", "cs_ff           = 80.0", SIZES.read_text()))
    with pytest.raises(AssertionError, match="not the column of"):
        draw(other, tmp_path / "cim_array16x8.gds", "cim_array16x8", column=folder / "cim_column.gds")
