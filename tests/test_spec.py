# ==============================================================================
# test_spec.py : corners and rows from the limits file
# ==============================================================================

import pytest

from conftest import ROOT
from copcolumnsizer import kit, spec

CORNERS = """
kit = "KIT"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27
res = "wcs"
cap = "wcs"
[[spec]]
name = "write_trip"
figure = "bitcell_write.write_trip_mv"
min = 240
at = {temp = [27, 85]}
"""


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return spec.load(path)


def test_locked_limits_give_ten_points_a_row():
    points = spec.load(ROOT / spec.LIMITS).points("write_trip")
    assert len(points) == 10
    assert {(point.name, point.temp) for point in points} >= {("sf", 27.0), ("sf", 85.0), ("ff", 85.0)}
    assert spec.load(ROOT / spec.LIMITS).corner("ss").res == "wcs"


def test_temperature_overrides_the_corner(tmp_path):
    corner = limits(tmp_path, CORNERS.replace("KIT", kit.KIT)).corner("ss", 85)
    assert (corner.process, corner.temp, corner.cap) == ("ss", 85.0, "wcs")


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        limits(tmp_path, CORNERS.replace("KIT", "nokit"))


def test_corner_without_a_process_is_refused(tmp_path):
    text = CORNERS.replace("KIT", kit.KIT).replace('process = "ss"\n', "", 1)
    with pytest.raises(spec.SpecError, match="lacks process"):
        limits(tmp_path, text)


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="no corner 'sf'"):
        limits(tmp_path, CORNERS.replace("KIT", kit.KIT)).corner("sf")


def test_row_without_a_bound_is_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="no bound"):
        limits(tmp_path, CORNERS.replace("KIT", kit.KIT).replace("min = 240\n", ""))


def test_garbled_file_is_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        limits(tmp_path, CORNERS.replace("KIT", kit.KIT).replace("vdd = 1.2", "vdd = = 1.2", 1))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.load(tmp_path / "absent.toml")
