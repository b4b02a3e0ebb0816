# ==============================================================================
# test_bitcell_benches.py : bitcell benches against second simulations
# ==============================================================================

import re
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from copcolumnsizer import benches, kit, simulate, sizes, spec
from copcolumnsizer.circuits import bitcell

LIMITS = spec.load(ROOT / spec.LIMITS)


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    rules = kit.rules()
    path = tmp_path_factory.mktemp("schematic") / "cim_bitcell.spice"
    return bitcell.write(sizes.load(ROOT / "design" / "sizes.toml", rules), rules, path)


def deck_bench(name, netlist, corner, folder):
    text = simulate.deck(benches.DECKS[name].read_text(), corner)
    return simulate.run(text, folder, {"cells.spice": netlist}).values


# ------------------------------------------------------------------------------
# Write trip
# ------------------------------------------------------------------------------

TRANSIENT_WRITE = """transient write of a stored 1 with WBL held at one level
.include cells.spice
xone wwl wbl vdd rwl vdd vdd 0 cim_bitcell
.ic v(xone.q)={vdd} v(xone.qb)=0
vvdd vdd 0 {vdd}
vwwl wwl 0 {vdd}
vrwl rwl 0 0
vwbl wbl 0 pwl(0 {vdd} 1n {vdd} 2n LEVEL)
.tran 10p 60n
.meas tran q_end find v(xone.q) at=60n
.meas tran qb_end find v(xone.qb) at=60n
"""


def test_write_trip_against_a_transient_write(schematic, tmp_path):
    corner = LIMITS.corner("sf", 27)
    trip = deck_bench("bitcell_write", schematic, corner, tmp_path / "sweep")["trip_one"]

    # 20 mV above the trip the cell keeps its 1 for 58 ns, 20 mV below it is written
    ends = {}
    for label, level in (("above", trip + 0.020), ("below", trip - 0.020)):
        text = simulate.deck(TRANSIENT_WRITE.replace("LEVEL", f"{level:.4f}"), corner)
        ends[label] = simulate.run(text, tmp_path / label, {"cells.spice": schematic}).values
    assert ends["above"]["q_end"] > ends["above"]["qb_end"] + 0.5
    assert ends["below"]["q_end"] < ends["below"]["qb_end"] - 0.5


@pytest.mark.parametrize("netlist, lower", [("cim_bitcell_wide_pu_q.spice", "trip_one"),
                                            ("cim_bitcell_wide_pu_qb.spice", "trip_zero")])
def test_write_trip_takes_the_lower_side(netlist, lower, tmp_path):
    figures = deck_bench("bitcell_write", CASES / netlist, LIMITS.corner("tt"), tmp_path)
    higher = {"trip_one", "trip_zero"} - {lower}
    assert figures[lower] < figures[higher.pop()] - 0.05
    assert figures["write_trip_mv"] == pytest.approx(1000 * figures[lower], rel=1e-6)


def test_write_with_no_crossing_fails(tmp_path):
    # a 5 um access device on Q flips a stored 0 as soon as WWL rises, so WBLB never writes it
    with pytest.raises(simulate.SimulationError, match="trip_zero"):
        deck_bench("bitcell_write", CASES / "cim_bitcell_wide_pg_q.spice", LIMITS.corner("tt"), tmp_path)


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

GROUND_RETURN = """hold current of a stored 1 returned through VSS
.include cells.spice
xone wwl vdd vdd wwl vdd vdd vss cim_bitcell
.nodeset v(xone.q)={vdd} v(xone.qb)=0
vvdd vdd 0 {vdd}
vwwl wwl 0 0
vvss vss 0 0
.control
op
let ground_pa = 1e12 * i(vvss)
print ground_pa
.endc
"""


def test_leakage_against_the_ground_return(schematic, tmp_path):
    # every line's current leaves through VSS, so a bench that missed a line would read low
    corner = LIMITS.corner("ff", 85)
    figures = deck_bench("bitcell_leakage", schematic, corner, tmp_path / "bench")
    text = simulate.deck(GROUND_RETURN, corner)
    ground = simulate.run(text, tmp_path / "ground", {"cells.spice": schematic}).values["ground_pa"]
    assert figures["leakage_one_pa"] == pytest.approx(ground, rel=0.01)
    assert figures["leakage_pa"] == pytest.approx(ground, rel=0.01)


@pytest.mark.parametrize("netlist, worse", [(None, "leakage_one_pa"), ("cim_bitcell_wide_pg_q.spice", "leakage_zero_pa")])
def test_leakage_takes_the_worse_state(netlist, worse, schematic, tmp_path):
    figures = deck_bench("bitcell_leakage", CASES / netlist if netlist else schematic, LIMITS.corner("tt"), tmp_path)
    other = ({"leakage_one_pa", "leakage_zero_pa"} - {worse}).pop()
    assert figures[worse] > 1.2 * figures[other]
    assert figures["leakage_pa"] == figures[worse]


# ------------------------------------------------------------------------------
# Command benches
# ------------------------------------------------------------------------------

def test_command_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(benches.BenchError, match="not run by signoff"):
        benches.Context.from_signoff()


def test_garbled_supply_fails():
    environment = {"SIGNOFF_DIR": "x", "SIGNOFF_HEADER": "x", "SIGNOFF_NETLIST": "x", "SIGNOFF_VDD": "one volt"}
    with pytest.raises(benches.BenchError, match="SIGNOFF_VDD"):
        benches.Context.from_signoff(environment)


def signoff_figures(bench, corner="tt", temp=27):
    done = subprocess.run(["signoff", "sim", "signoff/cim.toml", bench, "--corner", corner], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    line = re.search(rf"^{bench} {corner} temp={temp}: (.*)$", done.stdout, re.M)
    assert line, done.stdout
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+.\deE]+)", line[1])}


def own_figures(bench, folder):
    done = subprocess.run([sys.executable, "-m", "copcolumnsizer", "simulate", bench, "--corner", "tt", "--temp", "27",
                           "--folder", str(folder)], cwd=ROOT, capture_output=True, text=True, timeout=900)
    assert done.returncode == 0, done.stdout + done.stderr
    return simulate.values(done.stdout)


@pytest.mark.parametrize("bench, figure", [("bitcell_snm", "hold_snm_mv"), ("bitcell_write", "write_trip_mv")])
def test_schematic_run_against_signoff(bench, figure, tmp_path):
    # signoff simulates the extracted cell, this project's runner the schematic; both are DC, so they
    # differ only through the latch's junctions, which the schematic leaves at the kit's defaults
    assert shutil.which("signoff"), "the signoff command is not installed"
    extracted = signoff_figures(bench)[figure]
    schematic = own_figures(bench, tmp_path)[figure]
    assert schematic == pytest.approx(extracted, rel=0.01)


# ------------------------------------------------------------------------------
# Retention
# ------------------------------------------------------------------------------

STATIC_HOLD = """operating points of two cells started in opposite states at one supply
.include cells.spice
xone 0 vdd vdd 0 vdd vdd 0 cim_bitcell
xzero 0 vdd vdd 0 vdd vdd 0 cim_bitcell
.nodeset v(xone.q)=SUPPLY v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)=SUPPLY
vvdd vdd 0 SUPPLY
.control
op
let one_end = v(xone.q) - v(xone.qb)
let zero_end = v(xzero.q) - v(xzero.qb)
print one_end zero_end
.endc
"""


def test_retention_against_the_operating_points(schematic, tmp_path):
    # A transient is no check here: near the retention voltage a cell leaves its state so slowly that
    # 20 us still showed both states 10 mV below it. The operating points have no such delay.
    corner = LIMITS.corner("tt", 27)
    (tmp_path / "header.spice").write_text(simulate.header(corner))
    context = benches.Context(tmp_path, tmp_path / "header.spice", schematic, corner.vdd)
    drv = benches.bitcell_retention(context)["drv_mv"] / 1000

    # at the retention voltage the cell has two stable points; 10 mV below it both starts end in one
    ends = {}
    for label, supply in (("at", drv), ("below", drv - 0.010)):
        text = simulate.deck(STATIC_HOLD.replace("SUPPLY", f"{supply:.4f}"), corner)
        ends[label] = simulate.run(text, tmp_path / label, {"cells.spice": schematic}).values
    assert ends["at"]["one_end"] > 0.005 and ends["at"]["zero_end"] < -0.005
    assert abs(ends["below"]["one_end"] - ends["below"]["zero_end"]) < 0.001


@pytest.mark.parametrize("eyes, wide", [((0.001, 0.0009999), False), ((0.0009999, 0.001), False), ((0.001, 0.001), True)])
def test_eye_width_that_counts_as_open(eyes, wide):
    from copcolumnsizer.measure import butterfly

    assert benches.is_open(butterfly.Eyes(*eyes)) is wide


def test_cell_with_no_latch_fails(tmp_path):
    # the inverters' gates tied to their own outputs: no eye at any supply
    corner = LIMITS.corner("tt", 27)
    (tmp_path / "header.spice").write_text(simulate.header(corner))
    context = benches.Context(tmp_path, tmp_path / "header.spice", CASES / "cim_bitcell_no_feedback.spice", corner.vdd)
    with pytest.raises(benches.BenchError, match="closed"):
        benches.bitcell_retention(context)
    with pytest.raises(benches.BenchError, match="closed eye"):
        benches.bitcell_snm(context)


def test_unfilled_deck_field_fails(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\nvvdd vdd 0 @supply@\n.include @netlist@\n")
    with pytest.raises(benches.BenchError, match="@netlist@"):
        benches._fill(template, supply=1.2)
