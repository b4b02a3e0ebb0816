# ==============================================================================
# test_column_sizer.py : column constraints, best trial and sizer runs
# ==============================================================================

import shutil

import pytest

from conftest import ROOT
from copcolumnsizer import column_sizer, sizes, spec
from copcolumnsizer.column_sizer import Outcome
from copcolumnsizer.floorplan import FloorplanError

BOUNDS = column_sizer.limits_of(spec.load(ROOT / "signoff" / "cim.limits.toml"))


def margins(**figures):
    return {name: margin for name, _, _, margin in column_sizer.check({key: ("tt 27 C", value) for key, value in figures.items()}, BOUNDS)}


def test_bounds_come_from_the_limits_and_the_budgets():
    assert BOUNDS["inl_lsb"].value == pytest.approx(0.5)
    assert BOUNDS["spread_pct"].value == pytest.approx(20)
    assert BOUNDS["step_over_sigma"].value == pytest.approx(3)
    assert BOUNDS["rbl_least_mv"].value == pytest.approx(600)
    assert (BOUNDS["step_low_mv"].value, BOUNDS["step_high_mv"].value) == pytest.approx((22.5, 27.5))


@pytest.mark.parametrize("figure, past, within", [
    ("inl_lsb", 0.51, 0.50), ("rbl_least_mv", 599.0, 600.0), ("spread_pct", 20.1, 20.0),
    ("step_over_sigma", 2.99, 3.0)])
def test_each_constraint_just_past_and_just_within(figure, past, within):
    assert margins(**{figure: past})[figure] < 0
    assert margins(**{figure: within})[figure] >= 0


@pytest.mark.parametrize("step, met", [(22.4, False), (22.5, True), (27.5, True), (27.6, False)])
def test_unit_step_window(step, met):
    assert all(margin >= 0 for margin in margins(step_mv=step).values()) is met


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.4", None, True])
def test_a_garbled_figure_fails(value):
    with pytest.raises(column_sizer.SizerError, match="not a number"):
        column_sizer.check({"inl_lsb": ("sf 85 C", value)}, BOUNDS)


def test_unmeasured_figures_are_not_judged():
    assert list(margins(inl_lsb=0.3)) == ["inl_lsb"]


def outcome(energy, area, inl=0.4, verified=True):
    result = Outcome({}, area_um2=area, verified=verified)
    result.figures = {"energy_pj": ("ff 27 C", energy), "inl_lsb": ("sf 85 C", inl)}
    result.checks = column_sizer.check(result.figures, BOUNDS)
    return result


def test_best_in_both_orders():
    low, high = outcome(0.30, 200), outcome(0.35, 150)
    assert column_sizer.best([low, high]) is low
    assert column_sizer.best([high, low]) is low


def test_equal_energy_goes_to_the_smaller_area_in_both_orders():
    small, large = outcome(0.3001, 150), outcome(0.3002, 200)
    assert column_sizer.best([small, large]) is small
    assert column_sizer.best([large, small]) is small


def test_a_design_that_misses_is_never_best():
    cheap_but_missing, dear = outcome(0.20, 100, inl=0.51), outcome(0.40, 300)
    assert column_sizer.best([cheap_but_missing, dear]) is dear
    assert column_sizer.best([cheap_but_missing]) is None
    assert column_sizer.best([outcome(0.3, 100, verified=False)]) is None


@pytest.fixture(scope="module")
def committed(rules):
    path = ROOT / "design" / "sizes.toml"
    return sizes.load(path, rules), sizes.load_column(path)


def test_plan_is_the_drawn_column(committed, rules):
    from copcolumnsizer.floorplan import cim_column

    devices, table = committed
    plan = column_sizer.plan_of(devices, rules, table)
    cell, driver, strip, _ = cim_column.parts(devices, table, None, rules)
    drawn = cim_column.column(cell, driver, strip, table, rules)
    assert (plan.pitch_um, plan.height_um) == pytest.approx((drawn.box.x1 / 1000, drawn.box.y1 / 1000))
    # the pitch is the bitcell and the driver side by side, the height the periphery, 16 rows and the cap strip
    rows = 16 * (cell.box.y1 - cell.box.y0)
    assert 1000 * plan.height_um == pytest.approx(strip.box.y1 - strip.box.y0 + rows + (drawn.box.y1 - rows - strip.box.y1))
    assert plan.area_um2 == pytest.approx(plan.pitch_um * plan.height_um)
    x0, x1 = cim_column.mim_span(drawn.box.x1, rules)
    assert plan.mim_width_um == pytest.approx((x1 - x0) / 1000)
    assert all(box.x1 - box.x0 == x1 - x0 for box in drawn.plates.values())


def test_mim_bound_just_within_and_just_past(committed, rules):
    devices, table = committed
    bound = column_sizer.mim_bound_ff(devices, rules, table)
    share = table["rbl_cs_ff"] / (table["cs_ff"] + table["rbl_cs_ff"])
    # the MIM over the rows is about 5.77 um by 49 um, some 425 fF (architecture section 1.5)
    assert 380 < bound < 480
    within = dict(table, cs_ff=(bound - 0.2) * (1 - share), rbl_cs_ff=(bound - 0.2) * share)
    column_sizer.plan_of(devices, rules, within)
    past = dict(table, cs_ff=(bound + 0.5) * (1 - share), rbl_cs_ff=(bound + 0.5) * share)
    with pytest.raises(FloorplanError, match="more than the 16 rows give"):
        column_sizer.plan_of(devices, rules, past)


def test_a_design_that_cannot_be_drawn_fails_without_a_run(committed, rules, tmp_path):
    devices, table = committed
    wide = dict(table, driver_nand_n_w=0.6)
    outcome = column_sizer.screen(wide, devices, rules, None, None, tmp_path / "trial", BOUNDS)
    assert outcome.failure.startswith("floorplan:") and outcome.runs == 0 and outcome.penalized == 1e3
    assert not (tmp_path / "trial").exists()


def test_every_corner_of_the_space_is_drawn(committed, rules):
    import itertools

    devices, base = committed
    least = column_sizer.least_plate_ff(devices, rules, base)
    keys = list(column_sizer.SPACE)
    for corner in itertools.product(*[(low, high) for low, high, _ in column_sizer.SPACE.values()]):
        column_sizer.plan_of(devices, rules, column_sizer.table_of(dict(zip(keys, corner)), base, least))


def test_the_space_ends_where_the_floorplans_refuse(committed, rules):
    devices, base = committed
    middle = {key: (low + high) / 2 for key, (low, high, _) in column_sizer.SPACE.items()}
    past = {"switch_w": 12.5 + 1.25, "precharge_w": 0.5, "driver_nand_n_w": 0.9, "driver_nand_p_w": 0.65,
            "driver_inv_n_w": 0.5, "driver_inv_p_w": 0.65}
    for key, value in past.items():
        point = dict(middle, **{key: value})
        if key in ("driver_nand_p_w", "driver_inv_p_w"):
            point["driver_nand_n_w"] = 1.15
        if key == "driver_inv_n_w":
            point["driver_nand_n_w"] = 0.95
        if key == "driver_nand_n_w":
            point["driver_inv_n_w"] = 0.45
        with pytest.raises(FloorplanError):
            column_sizer.plan_of(devices, rules, column_sizer.table_of(point, base))


def test_table_of_a_point(committed):
    base = committed[1]
    point = dict(cs_ff=200.0, rbl_share=0.25, t_pulse_ps=150.0, switch_w=7.0, driver_nand_n_w=1.1, driver_nand_p_w=0.45,
                 driver_inv_n_w=0.4, driver_inv_p_w=0.6, precharge_w=2.0)
    table = column_sizer.table_of(point, base, 10.4)
    assert (table["cs_ff"], table["rbl_cs_ff"]) == (150.0, 50.0)
    assert table["switch_fingers"] == 6 and table["t_pulse_ps"] == 150
    sizes.parse_column("[column]\n" + "\n".join(f"{key} = {value}" for key, value in table.items()))


@pytest.mark.parametrize("least, on_rbl", [(10.01, 0.0), (10.0, 10.0)])
def test_a_share_below_the_least_plate_goes_behind_the_switch(committed, least, on_rbl):
    point = dict(cs_ff=200.0, rbl_share=0.05, t_pulse_ps=150.0, switch_w=7.0, driver_nand_n_w=1.1, driver_nand_p_w=0.45,
                 driver_inv_n_w=0.4, driver_inv_p_w=0.6, precharge_w=2.0)
    table = column_sizer.table_of(point, committed[1], least)
    assert table["rbl_cs_ff"] == on_rbl and table["cs_ff"] + table["rbl_cs_ff"] == pytest.approx(200.0)


def test_least_rbl_plate_just_within_and_just_past(committed, rules):
    devices, table = committed
    least = column_sizer.least_plate_ff(devices, rules, table)
    # above Mim.a's 1.14 um (10.42 fF at 5.77 um), since the strip needs room for one Vmim on the plate
    assert 10.42 < least < 30
    column_sizer.plan_of(devices, rules, dict(table, rbl_cs_ff=least))
    with pytest.raises(FloorplanError, match="no room for a Vmim"):
        column_sizer.plan_of(devices, rules, dict(table, rbl_cs_ff=least - 0.2))


def test_rwl_edges_just_past_and_just_within():
    assert margins(rwl_pulse_edges=4.99)["rwl_pulse_edges"] < 0
    assert margins(rwl_pulse_edges=5.0)["rwl_pulse_edges"] >= 0


def test_the_rwl_limit_is_the_own_row():
    import tomllib

    rows = tomllib.loads((ROOT / "signoff" / "cim.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "rwl_pulse_edges")
    assert BOUNDS["rwl_pulse_edges"].value == row["min"]


# ------------------------------------------------------------------------------
# Analytic first cut
# ------------------------------------------------------------------------------

def test_first_cut_by_hand():
    from copcolumnsizer import wiring

    found = wiring.Wiring({"RBL": 21.5, "VOUT": 8.5, **{f"RWL_{row}": 0.7 for row in range(16)}},
                          {("RBL", "WBL"): 0.0, ("RBL", "WBLB"): 7.8, ("RBL", "VOUT"): 3.4})
    point, inputs = column_sizer.first_cut(35.0, found)
    # pulse 5 x 31 x 1.25 - 42 = 151.75 ps; 35 uA x 193.75 ps / 25 mV = 271.25 fF, less 30 fF of wiring and
    # 1.76 x 6 = 10.56 fF of switch: 230.69 fF, 230 fF on the 5 fF grid
    assert inputs["pulse_ps"] == pytest.approx(151.75) and inputs["total_ff"] == pytest.approx(271.25)
    assert point["t_pulse_ps"] == 150 and point["cs_ff"] == 230 and point["switch_w"] == 6.0 and point["rbl_share"] == 0.5
    assert point["precharge_w"] == pytest.approx(2.3) and point["driver_nand_n_w"] == pytest.approx(1.05)
    without, _ = column_sizer.first_cut(35.0)
    assert without["cs_ff"] == 260


# ------------------------------------------------------------------------------
# Search cost
# ------------------------------------------------------------------------------

def screened(energy, inl=0.4, runs=5, cpu_s=10.0):
    result = outcome(energy, 100, inl=inl, verified=False)
    result.runs, result.cpu_s = runs, cpu_s
    return result


def test_first_design_meeting_every_row_on_the_screen():
    trials = [screened(0.3, inl=0.6), screened(0.3), screened(0.2)]
    assert column_sizer.first_met(trials) == (1, 10, 20.0)
    assert column_sizer.first_met(trials[:1]) == (None, 5, 10.0)


def test_runs_to_an_energy_in_both_orders():
    low, high = screened(0.2000), screened(0.3000)
    assert column_sizer.reached([high, low], 0.2) == (1, 10, 20.0)
    assert column_sizer.reached([low, high], 0.2) == (0, 5, 10.0)
    # to the energy's resolution, and a design that misses does not count
    assert column_sizer.reached([screened(0.2014), screened(0.2004)], 0.2) == (1, 10, 20.0)
    assert column_sizer.reached([screened(0.1, inl=0.51), screened(0.2016)], 0.2)[0] is None


# ------------------------------------------------------------------------------
# Sizer runs with stand-ins for the simulations
# ------------------------------------------------------------------------------
# The stand-ins give figures from the table alone, so these runs test the search, the choice and the
# written table, not ngspice.

def stand_in_screen(table, devices, rules, limits, runner, folder, bounds, loads=()):
    result = Outcome(table, area_um2=column_sizer.plan_of(devices, rules, table).area_um2)
    capacitance = table["cs_ff"] + table["rbl_cs_ff"] + (30 if loads else 0)
    result.figures = {"energy_pj": ("ff 27 C", 0.1 + capacitance / 1000 + table["switch_n_w"] / 100),
                      "inl_lsb": ("sf 85 C", 75 / capacitance), "step_mv": ("tt 27 C", 25.0)}
    result.checks = column_sizer.check(result.figures, bounds)
    result.runs, result.cpu_s = 5, 50.0
    return result


def stand_in_verify(outcome, devices, rules, limits, runner, folder, bounds, samples, loads=()):
    result = stand_in_screen(outcome.table, devices, rules, limits, runner, folder, bounds, loads)
    result.parameters, result.verified = outcome.parameters, True
    return result


def missing_screen(table, devices, rules, limits, runner, folder, bounds, loads=()):
    result = stand_in_screen(table, devices, rules, limits, runner, folder, bounds, loads)
    result.figures["inl_lsb"] = ("sf 85 C", 0.6 + table["t_pulse_ps"] / 10000)
    result.checks = column_sizer.check(result.figures, bounds)
    return result


def stand_in_reader(devices, rules, limits, folder):
    from copcolumnsizer import simulate

    return 35.0, simulate.Run(folder, "", {"read_ua": 35.0}, 1.5)


def sized(tmp_path, name, screener=stand_in_screen, trials=6, wiring=None):
    path = tmp_path / name / "sizes.toml"
    path.parent.mkdir()
    shutil.copy(ROOT / "design" / "sizes.toml", path)
    result = column_sizer.size_column(ROOT / "signoff" / "cim.limits.toml", path, tmp_path / name / "runs", trials, 1,
                                      True, 2, 4, screener=screener, verifier=stand_in_verify, wiring=wiring,
                                      reader=stand_in_reader)
    column_sizer.write_sizes(path, result.chosen.table, "test", trials, 1, wiring is not None)
    return result, path.read_text()


def test_a_seeded_run_gives_the_same_table_twice(tmp_path):
    first, text = sized(tmp_path, "one")
    second, again = sized(tmp_path, "two")
    assert text == again
    assert first.chosen.met and first.chosen.verified
    assert list(first.searches) == ["tpe", "random", "first_cut"] and len(first.searches["tpe"]) == 6
    # the first cut is the first trial of its study, and the table as it stood is verified without wiring
    assert first.searches["first_cut"][0].parameters == first.start["point"]
    assert first.baseline.verified and first.baseline.table == sizes.load_column(ROOT / "design" / "sizes.toml")
    # the bitcell's tables stay as they were
    original = (ROOT / "design" / "sizes.toml").read_text()
    assert text[:text.index("[column]")] == original[:original.index("[column]")]
    assert "# Generated by `test`" in text
    report = column_sizer.report_text(first, "test")
    assert f"{first.chosen.energy_pj:.4f} pJ" in report and "| TPE |" in report and "| random search |" in report
    assert report.index("| TPE |") < report.index("| random search |") < report.index("| TPE from the first cut |")
    assert "without wiring" in report


def test_a_space_where_every_design_misses_says_so(tmp_path):
    with pytest.raises(column_sizer.SizerError, match=r"no design met every column row .* nearest .* inl_lsb 0\.6\d+ at sf 85 C"):
        sized(tmp_path, "none", missing_screen, trials=3)


def test_sizes_without_a_column_table_are_refused(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[PU]\nw = 0.15\nl = 0.13\n")
    with pytest.raises(column_sizer.SizerError, match="no \\[column\\] table"):
        column_sizer.write_sizes(path, {}, "test", 1, 1)


# ------------------------------------------------------------------------------
# One screened trial on the schematic
# ------------------------------------------------------------------------------

def test_a_pulse_far_too_short_misses_the_unit_step(tmp_path, rules):
    # the starting column with a 60 ps pulse, well under half the unit step
    point = dict(cs_ff=130.0, rbl_share=0.0, t_pulse_ps=60.0, switch_w=12.5, driver_nand_n_w=1.1, driver_nand_p_w=0.45,
                 driver_inv_n_w=0.4, driver_inv_p_w=0.6, precharge_w=2.0)
    space = {key: (point[key], point[key], step) for key, (_, _, step) in column_sizer.SPACE.items()}
    path = tmp_path / "sizes.toml"
    shutil.copy(ROOT / "design" / "sizes.toml", path)
    with pytest.raises(column_sizer.SizerError, match=r"no design met every column row on the screen in 1 trials; the nearest "
                                                      r"\(0\.\d+ pJ\) missed: .*step_low_mv \d+\.\d+ at tt 27 C"):
        column_sizer.size_column(ROOT / "signoff" / "cim.limits.toml", path, tmp_path / "runs", 1, 1, False, 1, 2,
                                 space=space, baseline=False)


def test_compass_search_goes_downhill_and_keeps_the_constraints():
    space = {"a": (0.0, 16.0, 1.0), "b": (0.0, 16.0, 1.0)}

    def one(parameters):
        total = parameters["a"] + parameters["b"]
        result = Outcome({}, area_um2=100.0)
        # energy grows with a + b, and the INL budget needs a + b of at least 6
        result.figures = {"energy_pj": ("ff 27 C", total / 10), "inl_lsb": ("sf 85 C", 3 / max(total, 1e-9))}
        result.checks = column_sizer.check(result.figures, BOUNDS)
        result.parameters = parameters
        return result

    start = one({"a": 12.0, "b": 12.0})
    moved, tried = column_sizer.polish(start, lambda points, label: [one(point) for point in points], space, passes=8)
    assert moved.met and moved.parameters["a"] + moved.parameters["b"] == pytest.approx(6)
    assert tried and all(outcome.parameters for outcome in tried)


@pytest.mark.parametrize("name, pick, values, kept", [
    ("rwl_pulse_edges", min, ((("ff", 27.0), 6.2), (("ss", 85.0), 5.3)), ("ss 85 C", 5.3)),
    ("rwl_pulse_edges", min, ((("ss", 85.0), 5.3), (("ff", 27.0), 6.2)), ("ss 85 C", 5.3)),
    ("inl_lsb", max, ((("ff", 27.0), 0.31), (("sf", 85.0), 0.41)), ("sf 85 C", 0.41)),
    ("inl_lsb", max, ((("sf", 85.0), 0.41), (("ff", 27.0), 0.31)), ("sf 85 C", 0.41)),
])
def test_the_worse_point_is_kept_in_both_orders(name, pick, values, kept):
    figures = {}
    for point, value in values:
        column_sizer._worse(figures, name, point, value, pick)
    assert figures[name] == kept
