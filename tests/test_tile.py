# ==============================================================================
# test_tile.py : two-by-two tile of bitcells and RWL drivers
# ==============================================================================

import dataclasses
import json
import math
import subprocess
import sys

import pytest

from conftest import ROOT, draw
from copcolumnsizer import floorplan, sizes
from copcolumnsizer.circuits import tile as tile_circuit
from copcolumnsizer.measure import junction, latchup

SIZES = ROOT / "design" / "sizes.toml"


@pytest.fixture(scope="module")
def plans(rules):
    cell = floorplan.bitcell(sizes.load(SIZES, rules), rules)
    return cell, floorplan.rwl_driver(sizes.load_column(SIZES), rules, cell)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tile")
    return folder / "cim_tile.gds", draw(SIZES, folder / "cim_tile.gds", "cim_tile")


# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

def test_placement_abuts_the_cells(plans):
    cell, driver = plans
    plan = floorplan.tile(cell, driver)
    width, height = cell.box.x1 - cell.box.x0, cell.box.y1 - cell.box.y0
    pitch = width + driver.box.x1 - driver.box.x0
    assert (plan.box.x1, plan.box.y1) == (2 * pitch, 2 * height)

    # lower row as drawn, upper row mirrored about the shared VDD edge
    found = [(placement.cell, placement.x, placement.y, placement.mirrored) for placement in plan.placements]
    assert found == [
        ("cim_bitcell", -cell.box.x0, 0, False), ("cim_rwl_driver", width, 0, False),
        ("cim_bitcell", pitch - cell.box.x0, 0, False), ("cim_rwl_driver", pitch + width, 0, False),
        ("cim_bitcell", -cell.box.x0, 2 * height, True), ("cim_rwl_driver", width, 2 * height, True),
        ("cim_bitcell", pitch - cell.box.x0, 2 * height, True), ("cim_rwl_driver", pitch + width, 2 * height, True),
    ]


def shifted(plan, name, dy):
    anchors = dict(plan.anchors)
    box = anchors[name]
    anchors[name] = floorplan.Box(box.x0, box.y0 + dy, box.x1, box.y1 + dy)
    return dataclasses.replace(plan, anchors=anchors)


@pytest.mark.parametrize("name, message", [
    ("X", "X does not line up"),
    ("VDD", "VDD does not line up"),
])
def test_misaligned_driver_refused(plans, name, message):
    cell, driver = plans
    with pytest.raises(floorplan.FloorplanError, match=message):
        floorplan.tile(cell, shifted(driver, name, 10))


def test_driver_of_another_height_refused(plans):
    cell, driver = plans
    taller = dataclasses.replace(driver, box=floorplan.Box(driver.box.x0, 0, driver.box.x1, driver.box.y1 + 10))
    with pytest.raises(floorplan.FloorplanError, match="row height"):
        floorplan.tile(cell, taller)


def test_rwl_that_misses_the_pin_refused(plans):
    cell, driver = plans
    pin = cell.anchors["RWL"]
    with pytest.raises(floorplan.FloorplanError, match="RWL"):
        floorplan.tile(cell, shifted(driver, "RWL", pin.y1 - driver.anchors["RWL"].y0))


# ------------------------------------------------------------------------------
# Layout and schematic
# ------------------------------------------------------------------------------

def test_gds_holds_the_placed_cells(plans, drawn):
    _, layout = drawn
    plan = floorplan.tile(*plans)
    top = layout.cell("cim_tile")
    box = top.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (plan.box.x0, plan.box.y0, plan.box.x1, plan.box.y1)
    names = sorted(instance.cell.name for instance in top.each_inst())
    assert names == ["cim_bitcell"] * 4 + ["cim_rwl_driver"] * 4
    labels = sorted(shape.text_string for shape in top.shapes(layout.layer(30, 25)).each() if shape.is_text())
    assert labels == ["WWL_0", "WWL_1", "X_0", "X_1"]


def test_schematic_joins_each_cell_to_its_driver(rules):
    text = tile_circuit.netlist(sizes.load(SIZES, rules), {"RA": None, "RD": None}, sizes.load_column(SIZES))
    found = junction.instances(text, "cim_tile")
    for row in range(2):
        for column in range(2):
            rwl = f"RWL_{row}_{column}"
            users = sorted(name for name, instance in found.items() if rwl in instance.nodes)
            assert users == [f"xcell_{row}_{column}", f"xdriver_{row}_{column}"]
            assert found[f"xdriver_{row}_{column}"].nodes[:2] == (f"X_{row}", f"PULSE_{column}")


# ------------------------------------------------------------------------------
# LU.b on the tile against a hand figure
# ------------------------------------------------------------------------------

def test_latchup_on_the_tile_against_hand_figure(plans, drawn):
    # The farthest N+ is the top left corner of the first bitcell's write strip, at x = 0 and
    # y = 1.03 um in the cell (0.17 um in from the tile's edge). Its nearest tie is the same
    # cell's p tap, whose top left corner lies at x = 2.36 um and y = 0.485 um in the cell.
    # sqrt(2.36^2 + 0.545^2) = 2.422 um.
    path, _ = drawn
    cell, _ = plans
    strip = cell.devices[0].place(cell.devices[0].mos.active)
    tap = cell.taps[0][1]
    assert (strip.x0, strip.y1, tap.x0, tap.y1) == (0, 1030, 2360, 485)
    distance, place = latchup.measure(path, "cim_tile")
    assert distance == pytest.approx(math.hypot(2.36, 0.545), abs=0.005)
    assert place == pytest.approx((0.17, 1.03), abs=0.005)


def test_command_prints_each_outline(plans):
    cell, driver = plans
    tile = floorplan.tile(cell, driver)
    for name, plan in (("cim_bitcell", cell), ("cim_rwl_driver", driver), ("cim_tile", tile)):
        result = subprocess.run([sys.executable, "-m", "copcolumnsizer", "floorplan", "--cell", name],
                                cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
        printed = json.loads(result.stdout)
        assert printed["cell"] == name
        assert printed["box_um"] == [plan.box.x0 / 1000, plan.box.y0 / 1000, plan.box.x1 / 1000, plan.box.y1 / 1000]
