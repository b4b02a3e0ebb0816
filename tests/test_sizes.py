# ==============================================================================
# test_sizes.py : sizes file, kit name and netlisted sizes
# ==============================================================================

import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from copcolumnsizer import floorplan, kit, sizes
from copcolumnsizer.circuits import bitcell
from copcolumnsizer.measure import junction

DEVICE = {"pu_q": "PU", "pu_qb": "PU", "pd_q": "PD", "pd_qb": "PD", "pg_q": "PG", "pg_qb": "PG", "ra": "RA", "rd": "RD"}


# ------------------------------------------------------------------------------
# Netlisted sizes
# ------------------------------------------------------------------------------

# The distinct sizes cannot be drawn, so their stack junctions are made up
JUNCTIONS = {"RA": floorplan.Junction(27000, 102000, 480, 1280), "RD": floorplan.Junction(102000, 27000, 1280, 480)}


@pytest.mark.parametrize("path", [ROOT / "design" / "sizes.toml", CASES / "sizes_distinct.toml"])
def test_netlisted_sizes_match_file(path, rules):
    table = sizes.load(path, rules)
    found = {name[1:]: instance for name, instance in junction.instances(bitcell.netlist(table, JUNCTIONS), "cim_bitcell").items()}
    assert set(found) == set(DEVICE)
    for name, instance in found.items():
        want = table[DEVICE[name]]
        assert instance.model == ("sg13_lv_pmos" if name.startswith("pu") else "sg13_lv_nmos")
        assert junction.value(instance.params["w"]) == pytest.approx(want.w * 1e-6, rel=1e-9), name
        assert junction.value(instance.params["l"]) == pytest.approx(want.l * 1e-6, rel=1e-9), name


def test_netlist_ports_in_table_order(rules):
    text = bitcell.netlist(sizes.load(ROOT / "design" / "sizes.toml", rules), JUNCTIONS)
    header = re.search(r"\.SUBCKT\s+cim_bitcell\s+(.*?)\n\*", text, re.S)
    assert header.group(1).replace("+", " ").split() == list(bitcell.PORTS)


# ------------------------------------------------------------------------------
# Refused files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("sizes_missing_ra.toml", "device RA is missing"),
    ("sizes_negative_width.toml", "PD.w must be positive"),
    ("sizes_garbled.toml", "not valid TOML"),
    ("sizes_below_min_width.toml", "PD width 0.145 um is below the kit's minimum 0.15 um"),
    ("sizes_below_min_length.toml", "PG length 0.125 um is below the kit's minimum 0.13 um"),
    ("sizes_pcell_grid.toml", "not a multiple of 10 nm"),
])
def test_bad_sizes_refused(case, message, rules):
    with pytest.raises(sizes.SizesError, match=re.escape(message)):
        sizes.load(CASES / case, rules)


def test_minimum_width_accepted(rules):
    assert sizes.load(CASES / "sizes_at_min_width.toml", rules)["PD"].w == 0.15


def test_missing_file_refused(tmp_path):
    with pytest.raises(sizes.SizesError, match="cannot read sizes file"):
        sizes.load(tmp_path / "absent.toml")


def test_unknown_device_refused():
    text = (CASES / "sizes_distinct.toml").read_text() + "\n[PX]\nw = 0.3\nl = 0.13\n"
    with pytest.raises(sizes.SizesError, match="unknown device PX"):
        sizes.parse(text)


# ------------------------------------------------------------------------------
# Kit name
# ------------------------------------------------------------------------------

def test_other_kit_refused():
    with pytest.raises(kit.KitError, match="'nokit' is not supported"):
        kit.rules("nokit")


def test_other_kit_refused_on_command_line():
    result = subprocess.run([sys.executable, "-m", "copcolumnsizer", "--kit", "nokit", "floorplan"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "'nokit' is not supported" in result.stderr


def test_off_grid_size_refused():
    text = (CASES / "sizes_distinct.toml").read_text().replace("w = 0.41", "w = 0.4125")
    with pytest.raises(sizes.SizesError, match="off the 5 nm grid"):
        sizes.parse(text)


def test_unset_kit_root_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.rules()


def test_missing_rule_refused():
    with pytest.raises(kit.KitError, match="no numeric rule Act_a"):
        kit.rule({"Act_b": 0.21}, "Act_a")
    with pytest.raises(kit.KitError, match="no numeric rule Act_a"):
        kit.rule({"Act_a": "wide"}, "Act_a")
