# ==============================================================================
# test_column_sizer.py : column constraints, best trial and sizer runs
# ==============================================================================

import shutil

import pytest

from conftest import ROOT
from copcolumnsizer import column_sizer, sizes, spec
from copcolumnsizer.column_sizer import Outcome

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


def test_mim_length_against_the_area_and_edge():
    # 1.78 um by 47.6 um: 1.5 x 84.73 + 0.04 x 2 x 49.38 = 131.05 fF
    assert column_sizer.mim_ff(1.78, 47.6) == pytest.approx(131.05, abs=0.01)
    assert column_sizer.mim_length(131.05, 1.78) == pytest.approx(47.6, abs=0.01)


def test_plates_longer_than_the_cells_add_periphery():
    plan = column_sizer.Plan(3.225, 3.055)
    assert plan.mim_width_um == pytest.approx(1.78) and plan.mim_bound_um == pytest.approx(47.68)
    table = {"cs_l": 40.0, "rbl_cs_w": 1.78, "rbl_cs_l": 10.0}
    assert column_sizer.periphery_um(table, plan) == pytest.approx(40 + 10 + 1.44 - 47.68)
    assert column_sizer.periphery_um({"cs_l": 40.0, "rbl_cs_w": 0, "rbl_cs_l": 0}, plan) == 0


def test_table_of_a_point(rules):
    base = sizes.load_column(ROOT / "design" / "sizes.toml")
    plan = column_sizer.Plan(3.225, 3.055)
    point = dict(cs_ff=200.0, rbl_share=0.25, t_pulse_ps=150.0, switch_w=7.0, driver_nand_n_w=0.6, driver_nand_p_w=0.6,
                 driver_inv_n_w=0.6, driver_inv_p_w=1.2, precharge_w=2.0)
    table = column_sizer.table_of(point, plan, base)
    total = column_sizer.mim_ff(table["cs_w"], table["cs_l"]) + column_sizer.mim_ff(table["rbl_cs_w"], table["rbl_cs_l"])
    assert total == pytest.approx(200, abs=0.2)
    assert table["switch_fingers"] == 6 and table["t_pulse_ps"] == 150
    sizes.parse_column("[column]\n" + "\n".join(f"{key} = {value}" for key, value in table.items()))


# ------------------------------------------------------------------------------
# Sizer runs with stand-ins for the simulations
# ------------------------------------------------------------------------------
# The stand-ins give figures from the table alone, so these runs test the search, the choice and the
# written table, not ngspice.

def stand_in_screen(table, devices, rules, limits, runner, folder, bounds):
    result = Outcome(table, area_um2=column_sizer.area_um2(table, column_sizer.plan_of(devices, rules)))
    capacitance = column_sizer.mim_ff(table["cs_w"], table["cs_l"])
    result.figures = {"energy_pj": ("ff 27 C", 0.1 + capacitance / 1000 + table["switch_n_w"] / 100),
                      "inl_lsb": ("sf 85 C", 75 / capacitance), "step_mv": ("tt 27 C", 25.0)}
    result.checks = column_sizer.check(result.figures, bounds)
    result.runs = 5
    return result


def stand_in_verify(outcome, devices, rules, limits, runner, folder, bounds, samples):
    result = stand_in_screen(outcome.table, devices, rules, limits, runner, folder, bounds)
    result.parameters, result.verified = outcome.parameters, True
    return result


def missing_screen(table, devices, rules, limits, runner, folder, bounds):
    result = stand_in_screen(table, devices, rules, limits, runner, folder, bounds)
    result.figures["inl_lsb"] = ("sf 85 C", 0.6 + table["t_pulse_ps"] / 10000)
    result.checks = column_sizer.check(result.figures, bounds)
    return result


def sized(tmp_path, name, screener=stand_in_screen, trials=6):
    path = tmp_path / name / "sizes.toml"
    path.parent.mkdir()
    shutil.copy(ROOT / "design" / "sizes.toml", path)
    result = column_sizer.size_column(ROOT / "signoff" / "cim.limits.toml", path, tmp_path / name / "runs", trials, 1,
                                      True, 2, 4, screener=screener, verifier=stand_in_verify)
    column_sizer.write_sizes(path, result.chosen.table, "test", trials, 1)
    return result, path.read_text()


def test_a_seeded_run_gives_the_same_table_twice(tmp_path):
    first, text = sized(tmp_path, "one")
    second, again = sized(tmp_path, "two")
    assert text == again
    assert first.chosen.met and first.chosen.verified
    assert sorted(first.searches) == ["random", "tpe"] and len(first.searches["tpe"]) == 6
    # the bitcell's tables stay as they were
    original = (ROOT / "design" / "sizes.toml").read_text()
    assert text[:text.index("[column]")] == original[:original.index("[column]")]
    assert "# Generated by `test`" in text
    report = column_sizer.report_text(first, "test")
    assert f"{first.chosen.energy_pj:.4f} pJ" in report and "| tpe |" in report and "| random |" in report
    assert report.index("| tpe |") < report.index("| random |")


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
    point = dict(cs_ff=130.0, rbl_share=0.0, t_pulse_ps=60.0, switch_w=12.5, driver_nand_n_w=0.6, driver_nand_p_w=0.6,
                 driver_inv_n_w=0.6, driver_inv_p_w=1.2, precharge_w=2.0)
    space = {key: (point[key], point[key], step) for key, (_, _, step) in column_sizer.SPACE.items()}
    path = tmp_path / "sizes.toml"
    shutil.copy(ROOT / "design" / "sizes.toml", path)
    with pytest.raises(column_sizer.SizerError, match=r"no design met every column row on the screen in 1 trials; the nearest "
                                                      r"\(0\.\d+ pJ\) missed: .*step_low_mv \d+\.\d+ at tt 27 C"):
        column_sizer.size_column(ROOT / "signoff" / "cim.limits.toml", path, tmp_path / "runs", 1, 1, False, 1, 2,
                                 space=space)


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


def test_first_design_meeting_every_row_on_the_screen():
    trials = [outcome(0.3, 100, inl=0.6, verified=False), outcome(0.3, 100, verified=False), outcome(0.2, 100, verified=False)]
    for trial in trials:
        trial.runs = 5
    assert column_sizer.first_met(trials) == (1, 10)
    assert column_sizer.first_met(trials[:1]) == (None, 5)
