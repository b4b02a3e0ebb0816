# ==============================================================================
# test_floorplan.py : floorplan against the drawn GDS
# ==============================================================================

import os
import subprocess

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from copcolumnsizer import floorplan, kit, sizes


def draw(sizes_path, output):
    # the kit's PCell library writes fixed file names into TMPDIR
    scratch = output.parent / "tmp"
    scratch.mkdir()
    environment = dict(os.environ, KLAYOUT_PATH=str(kit.root() / "libs.tech" / "klayout"), TMPDIR=str(scratch))
    result = subprocess.run(["klayout", "-zz", "-rd", f"sizes={sizes_path}", "-rd", f"output={output}",
                             "-r", str(ROOT / "layout" / "cim_bitcell.py")],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    layout = db.Layout()
    layout.read(str(output))
    return layout


@pytest.mark.parametrize("path", [ROOT / "design" / "sizes.toml", CASES / "sizes_long_stack.toml"])
def test_gds_box_matches_floorplan(path, rules, tmp_path):
    plan = floorplan.bitcell(sizes.load(path, rules), rules)
    layout = draw(path, tmp_path / "cim_bitcell.gds")
    top = layout.top_cell()
    assert top.name == "cim_bitcell"
    assert layout.dbu == pytest.approx(0.001)
    box = top.bbox()
    assert (box.left, box.bottom, box.right, box.top) == (plan.box.x0, plan.box.y0, plan.box.x1, plan.box.y1)


def test_longer_stack_grows_cell(rules):
    short = floorplan.bitcell(sizes.load(ROOT / "design" / "sizes.toml", rules), rules)
    long = floorplan.bitcell(sizes.load(CASES / "sizes_long_stack.toml", rules), rules)
    assert long.height_um > short.height_um


def test_unequal_strip_widths_refused(rules):
    table = sizes.load(CASES / "sizes_distinct.toml", rules)
    with pytest.raises(floorplan.FloorplanError, match="PG and PD of one width"):
        floorplan.bitcell(table, rules)
