# ==============================================================================
# test_stack_diffusion.py : read stack middle node, drawn against extracted
# ==============================================================================

import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, draw
from copcolumnsizer import floorplan, sizes
from copcolumnsizer.circuits import bitcell
from copcolumnsizer.measure import junction

CASE = (CASES / "junction_extracted.spice").read_text()
DRAWN = junction.Diffusion(0.054, 0.96, 2)


def changed(old, new):
    assert old in CASE
    return CASE.replace(old, new)


def middle(text):
    return junction.node(text, "cim_bitcell", "stack")


# ------------------------------------------------------------------------------
# Reading a net's diffusion
# ------------------------------------------------------------------------------

def test_case_node_summed_over_both_devices():
    found = middle(CASE)
    assert found.terminals == 2
    assert found.area_um2 == pytest.approx(0.054)
    assert found.perimeter_um == pytest.approx(0.96)


def test_drain_and_source_read_from_their_own_keys():
    # ad and pd of X1 sit on RBL, so moving them must leave the stack node alone
    found = middle(changed("X1 RBL RWL stack VSS sg13_lv_nmos ad=0.102p pd=1.28u",
                           "X1 RBL RWL stack VSS sg13_lv_nmos ad=0.9p pd=9u"))
    assert found.area_um2 == pytest.approx(0.054)
    assert found.perimeter_um == pytest.approx(0.96)


@pytest.mark.parametrize("text, message", [
    (CASE.replace("as=27f", "as=27x"), "unreadable value"),
    (CASE.replace("as=27f", "as='w*0.09'"), "unreadable value"),
    (CASE.replace(" as=27f", ""), "X1 has no as on stack"),
    (CASE.replace(" pd=0.48u", ""), "X7 has no pd on stack"),
    (CASE.replace("stack", "middle"), "no MOS drain or source on stack"),
    (CASE.replace(".subckt cim_bitcell", ".subckt other_cell"), "no subcircuit cim_bitcell"),
    (CASE.replace("Cw6 RBL", "M9 RBL"), "unparsed line"),
    (CASE.replace("X7 stack q VSS VSS", "X7 stack q VSS"), "has 3 terminals"),
    (CASE.replace("X7 stack q VSS VSS sg13_lv_nmos", "X7 stack q VSS VSS other_device"), "not a kit MOS device"),
    ("", "no subcircuit cim_bitcell"),
    ("+ w=1\n" + CASE, "continuation with nothing to continue"),
    (CASE.replace("Cw6 RBL stack 2.22e-18", "X9 w=1"), "X9 names no subcircuit"),
    (CASE.replace("X7 stack", "X1 stack"), "X1 appears twice"),
])
def test_garbled_or_missing_netlist_refused(text, message):
    with pytest.raises(junction.JunctionError, match=message):
        middle(text)


# ------------------------------------------------------------------------------
# Comparing drawn with extracted
# ------------------------------------------------------------------------------

def test_equal_figures_agree():
    assert junction.compare(DRAWN, middle(CASE)) == []


# The case's RA source is 0.027 um2 and 0.48 um of the node's 0.054 um2 and 0.96 um, and a
# departure is taken against the extracted figure.
@pytest.mark.parametrize("old, new, name", [
    ("as=27f", "as=22.2f", "area"),         # 0.054 drawn, 0.0492 extracted, 9.8%
    ("as=27f", "as=32.9f", "area"),         # 0.0599 extracted, 9.8%
    ("ps=0.48u", "ps=0.393u", "perimeter"), # 0.96 drawn, 0.873 extracted, 9.97%
    ("ps=0.48u", "ps=0.586u", "perimeter"), # 1.066 extracted, 9.94%
])
def test_just_inside_tolerance_agrees(old, new, name):
    assert junction.compare(DRAWN, middle(changed(old, new))) == []


@pytest.mark.parametrize("old, new, name", [
    ("as=27f", "as=22f", "area"),           # 0.049 extracted, 10.2%
    ("as=27f", "as=33.1f", "area"),         # 0.0601 extracted, 10.1%
    ("ps=0.48u", "ps=0.392u", "perimeter"), # 0.872 extracted, 10.09%
    ("ps=0.48u", "ps=0.588u", "perimeter"), # 1.068 extracted, 10.11%
])
def test_just_past_tolerance_fails(old, new, name):
    problems = junction.compare(DRAWN, middle(changed(old, new)))
    assert len(problems) == 1 and problems[0].startswith(name)


def test_factor_of_two_fails_both_ways():
    doubled = middle(CASE.replace("as=27f", "as=54f").replace("ad=27f", "ad=54f")
                     .replace("ps=0.48u", "ps=0.96u").replace("pd=0.48u", "pd=0.96u"))
    assert len(junction.compare(DRAWN, doubled)) == 2
    assert len(junction.compare(doubled, DRAWN)) == 2


def test_area_and_perimeter_judged_apart():
    area_only = middle(CASE.replace("as=27f", "as=54f"))
    perimeter_only = middle(CASE.replace("ps=0.48u", "ps=0.96u"))
    assert [line.split()[0] for line in junction.compare(DRAWN, area_only)] == ["area"]
    assert [line.split()[0] for line in junction.compare(DRAWN, perimeter_only)] == ["perimeter"]


def test_empty_extracted_figure_refused():
    with pytest.raises(junction.JunctionError, match="cannot be compared"):
        junction.compare(DRAWN, junction.Diffusion(0.0, 0.96, 2))


# ------------------------------------------------------------------------------
# Floorplan, netlist and extraction
# ------------------------------------------------------------------------------

def test_middle_node_against_hand_figure(rules):
    # 0.18 um of gate space (Gat.b) across a 0.30 um stack, both gate edges in the perimeter
    plan = floorplan.bitcell(sizes.load(ROOT / "design" / "sizes.toml", rules), rules)
    ra, rd = plan.junctions["RA"].params, plan.junctions["RD"].params
    assert ra["as"] + rd["ad"] == pytest.approx(0.18 * 0.30)
    assert ra["ps"] + rd["pd"] == pytest.approx(2 * (0.18 + 0.30))
    assert ra["ad"] == rd["as"] == pytest.approx(0.34 * 0.30)


def test_junctions_netlisted_on_their_own_terminals(rules):
    # unequal figures on every key, so a swapped pair shows
    table = sizes.load(ROOT / "design" / "sizes.toml", rules)
    junctions = {"RA": floorplan.Junction(11000, 22000, 330, 440), "RD": floorplan.Junction(55000, 66000, 770, 880)}
    text = bitcell.netlist(table, junctions)
    stack = middle(text)
    assert stack.area_um2 == pytest.approx(0.011 + 0.066)
    assert stack.perimeter_um == pytest.approx(0.33 + 0.88)
    assert junction.node(text, "cim_bitcell", "RBL").area_um2 == pytest.approx(0.022)
    assert junction.node(text, "cim_bitcell", "RBL").perimeter_um == pytest.approx(0.44)


def extract(sizes_path, rules, folder):
    """signoff's extracted netlist of the cell drawn from sizes_path, and the schematic beside it."""
    table = sizes.load(sizes_path, rules)
    for part in ("signoff", "build/gds", "build/netlist"):
        (folder / part).mkdir(parents=True)
    for name in ("cim.toml", "cim.limits.toml"):
        shutil.copy(ROOT / "signoff" / name, folder / "signoff" / name)
    draw(sizes_path, folder / "build" / "gds" / "cim_bitcell.gds")
    schematic = bitcell.write(table, rules, folder / "build" / "netlist" / "cim_bitcell.spice").read_text()
    result = subprocess.run(["signoff", "extract", "signoff/cim.toml", "cim_bitcell"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return schematic, (folder / "build" / "extracted" / "cim_bitcell.spice").read_text()


@pytest.mark.parametrize("path, most", [(ROOT / "design" / "sizes.toml", 0.07), (CASES / "sizes_long_stack.toml", 0.07),
                                        (CASES / "sizes_narrow_rd.toml", 0.09)])
def test_netlisted_middle_node_matches_extraction(path, most, rules, tmp_path):
    schematic, extracted = extract(path, rules, tmp_path)
    drawn, found = middle(schematic), middle(extracted)
    assert drawn.terminals == found.terminals == 2
    assert junction.compare(drawn, found) == []
    assert found.area_um2 < most, "the middle node carries more diffusion than the stack's gap"

    # the driver's channel is as wide as the sizes give, also where the diffusion steps beside it
    table = sizes.load(path, rules)
    driver = [instance for instance in junction.instances(extracted, "cim_bitcell").values()
              if instance.nodes[0].lower() == "stack" and instance.model == "sg13_lv_nmos"]
    assert len(driver) == 1
    assert junction.value(driver[0].params["w"]) == pytest.approx(table["RD"].w * 1e-6)
