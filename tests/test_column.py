# ==============================================================================
# test_column.py : column table and netlist
# ==============================================================================

import re

import pytest

from conftest import ROOT
from copcolumnsizer import kit, sizer, sizes
from copcolumnsizer.circuits import column
from copcolumnsizer.measure import junction, noise_injection

SIZES = ROOT / "design" / "sizes.toml"


def plates(rules, table):
    from copcolumnsizer import floorplan
    from copcolumnsizer.floorplan import cim_column, cim_tile

    cell = floorplan.bitcell(sizes.load(SIZES, rules), rules)
    return cim_column.plate_sizes(table, cim_tile.pitch(cell, floorplan.rwl_driver(table, rules, cell)), rules)


@pytest.fixture(scope="module")
def text(rules):
    table = sizes.load_column(SIZES)
    return column.netlist(sizes.load(SIZES, rules), {"RA": None, "RD": None}, table, plates(rules, table))


def column_table(**changes):
    table = sizes.column_text(SIZES)
    for key, value in changes.items():
        table = re.sub(rf"(?m)^{key}\s*=.*$", f"{key} = {value}" if value is not None else "", table)
    return table


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_ports_in_architecture_order(text):
    header = re.search(r"\.SUBCKT cim_column\n\+ (.*)\n", text)[1].split()
    assert header == ([f"X_{row}" for row in range(15, -1, -1)] + ["PULSE"] + [f"WWL_{row}" for row in range(15, -1, -1)]
                      + ["DIN", "WE", "PRE_N", "SAMPLE", "SAMPLE_N", "VOUT", "DOUT", "VDD", "VSS"])


def test_sixteen_rows_repeated_never_multiplied(text):
    found = junction.instances(text, "cim_column")
    rows = [name for name, instance in found.items() if instance.model == "cim_bitcell"]
    drivers = [name for name, instance in found.items() if instance.model == "cim_rwl_driver"]
    assert len(rows) == len(drivers) == 16
    for name, instance in found.items():
        if not instance.model.startswith("sg13_") and instance.model != "cap_cmim":
            assert "m" not in instance.params, name


def test_periphery_from_the_table(text):
    table = sizes.load_column(SIZES)
    found = junction.instances(text, "cim_column")
    strip = junction.instances(text, "cim_periphery")
    assert found["xperiphery"].model == "cim_periphery"
    assert junction.value(strip["xswitch_n"].params["w"]) == pytest.approx(table["switch_n_w"] * 1e-6)
    assert junction.value(strip["xswitch_n"].params["ng"]) == table["switch_fingers"]
    assert ("xcs_rbl" in found) is (table["rbl_cs_ff"] > 0)


def test_plates_hold_the_table_capacitances(text, rules):
    from copcolumnsizer.floorplan import cim_column

    table = sizes.load_column(SIZES)
    found = junction.instances(text, "cim_column")
    for instance, key in (("xcs", "cs_ff"), ("xcs_rbl", "rbl_cs_ff")):
        w, l = (1e6 * junction.value(found[instance].params[side]) for side in ("w", "l"))
        assert cim_column.capacitance(w, l, rules) == pytest.approx(table[key], rel=0.01)


def test_no_rbl_plate_at_zero_femtofarad(rules):
    table = dict(sizes.load_column(SIZES), rbl_cs_ff=0.0)
    found = junction.instances(column.netlist(sizes.load(SIZES, rules), {"RA": None, "RD": None}, table,
                                              plates(rules, table)), "cim_column")
    assert "xcs" in found and "xcs_rbl" not in found


# ------------------------------------------------------------------------------
# Column table
# ------------------------------------------------------------------------------

def test_table_reads():
    fingers = int(re.search(r"(?m)^switch_fingers\s*=\s*(\d+)", sizes.column_text(SIZES))[1])
    assert sizes.parse_column(column_table())["switch_fingers"] == fingers


@pytest.mark.parametrize("changes, words", [
    ({"cs_ff": None}, "lacks cs_ff"),
    ({"cs_ff": 0.5}, "below its least"),
    ({"rbl_cs_ff": -0.01}, "below its least"),
    ({"switch_n_w": -1}, "below its least"),
    ({"t_pulse_ps": '"120 ps"'}, "must be a number"),
    ({"switch_fingers": 2.5}, "whole number"),
])
def test_bad_tables_are_refused(changes, words):
    with pytest.raises(sizes.SizesError, match=words):
        sizes.parse_column(column_table(**changes))


def test_unknown_key_and_missing_table_are_refused():
    with pytest.raises(sizes.SizesError, match="unknown c_hold"):
        sizes.parse_column(column_table() + "c_hold = 1\n")
    with pytest.raises(sizes.SizesError, match="no \\[column\\]"):
        sizes.parse_column("[PU]\nw = 0.15\nl = 0.13\n")


def test_cell_sizer_keeps_the_table(rules):
    devices = sizes.load(SIZES, rules)
    written = sizer.sizes_text(devices, "copcolumnsizer size-cell", "tpe", 150, 1, sizes.column_text(SIZES))
    assert sizes.parse(written, rules) == devices
    assert sizes.parse_column(written) == sizes.load_column(SIZES)


# ------------------------------------------------------------------------------
# Noise sources in one row
# ------------------------------------------------------------------------------

def test_row_zero_alone_gets_the_sources(text):
    edited = noise_injection.inject_instance(text, "cim_column", "xrow_0")
    rows = {name: instance.model for name, instance in junction.instances(edited, "cim_column").items()
            if name.startswith("xrow_")}
    assert rows.pop("xrow_0") == "cim_bitcell_noisy"
    assert set(rows.values()) == {"cim_bitcell"}
    copy = edited[edited.index(".SUBCKT cim_bitcell_noisy"):]
    assert copy.count("noise_q ") >= 3 and copy.count("vnoise_qb ") == 1
    assert "noise_qb" not in text


def test_missing_row_or_wrong_cell_fails(text):
    with pytest.raises(noise_injection.InjectionError, match="0 instances named xrow_16"):
        noise_injection.inject_instance(text, "cim_column", "xrow_16")
    with pytest.raises(noise_injection.InjectionError, match="not a cim_bitcell"):
        noise_injection.inject_instance(text, "cim_column", "xdriver_0")


def test_read_snm_at_ss_27_holds_both_states(rules, tmp_path):
    # the sized column's latch went metastable here while only the latches and RBL had starts
    from copcolumnsizer import benches, simulate, spec

    devices = sizes.load(SIZES, rules)
    netlist = column.write(devices, sizes.load_column(SIZES), rules, tmp_path / "cim_column.spice")
    corner = spec.load(ROOT / "signoff" / "cim.limits.toml").corner("ss", 27)
    (tmp_path / "header.spice").write_text(simulate.header(corner))
    figures = benches.column_snm(benches.Context(tmp_path, tmp_path / "header.spice", netlist, corner.vdd))
    assert figures["read_snm_mv"] > 400 and figures["disagreement_pct"] < 1
