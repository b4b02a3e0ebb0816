# ==============================================================================
# test_mismatch.py : statistics and the per-stack comparison of make mc500
# ==============================================================================

import math
import statistics

import pytest

from copcolumnsizer import mismatch, sizes
from copcolumnsizer.mismatch import Corner, MismatchError
from conftest import ROOT


def test_sigma_against_the_standard_library():
    values = [1.0, 4.0, 2.5, 7.0, 3.25]
    mean, sigma = mismatch.mean_sigma(values)
    assert mean == pytest.approx(statistics.mean(values))
    assert sigma == pytest.approx(statistics.stdev(values), rel=1e-12)


def test_sigma_by_hand():
    # 2 and 4: mean 3, squares 1 + 1 over n - 1 = 1, sigma sqrt(2)
    assert mismatch.mean_sigma([2.0, 4.0]) == pytest.approx((3.0, math.sqrt(2)))


@pytest.mark.parametrize("values", [[], [3.0], [1.0, float("nan")], [1.0, "2.0"], [1.0, float("inf")]])
def test_too_few_or_garbled_samples_fail(values):
    with pytest.raises(MismatchError):
        mismatch.mean_sigma(values)


def corner(out8, step8, charge=(4.0, 4.2)):
    return Corner("tt", 27, list(out8), list(step8), list(charge))


def test_column_ratio_and_first_samples():
    figures = corner([200.0, 202.0, 198.0, 250.0], [24.0, 26.0, 25.0, 100.0])
    step, sigma, ratio = figures.column(3)
    assert (step, sigma) == pytest.approx((25.0, 2.0))
    assert ratio == pytest.approx(12.5)
    assert figures.column()[0] == pytest.approx(43.75)


def test_samples_that_do_not_vary_fail():
    with pytest.raises(MismatchError, match="do not vary"):
        corner([200.0, 200.0], [25.0, 25.0]).column()


def test_a_stack_that_draws_nothing_fails():
    with pytest.raises(MismatchError, match="draws nothing"):
        corner([1.0, 2.0], [1.0, 1.0], charge=(-1.0, 0.5)).stack()


def test_estimate_by_hand():
    # eight stacks of 1% each at 25 mV a step: sqrt(8) x 0.25 mV = 0.7071 mV
    assert mismatch.estimate_mv(0.01, 25.0) == pytest.approx(0.70711, rel=1e-4)


@pytest.mark.parametrize("estimate, measured, ok", [
    (1.41, 1.0, True), (1.42, 1.0, False), (1.0, 1.41, True), (1.0, 1.42, False),
    (2.0, 1.0, False), (1.0, 2.0, False), (1.0, 1.0, True)])
def test_agreement_each_side_of_the_factor_in_both_orders(estimate, measured, ok):
    assert mismatch.agrees(estimate, measured) is ok


@pytest.mark.parametrize("estimate, measured", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0)])
def test_agreement_of_a_sigma_that_is_not_positive_fails(estimate, measured):
    with pytest.raises(MismatchError):
        mismatch.agrees(estimate, measured)


def test_report_marks_a_factor_of_two():
    # column sigma 2 mV; stack 1% at a 25 mV step estimates 0.707 mV, a factor of 2.8 below
    out8 = [200.0 + (2.0 if index % 2 else -2.0) for index in range(40)]
    figures = Corner("ss", 27, out8, [25.0] * 40, [4.0 * (1 + (0.01 if index % 2 else -0.01)) for index in range(40)])
    text, failed = mismatch.report([figures], 40, "test")
    assert failed == ["ss 27 C"]
    assert "FAIL" in text


def test_report_passes_a_matching_stack():
    # out8 sigma sqrt(8) x 1% x 25 mV when each sample moves by that much
    spread = mismatch.estimate_mv(0.01, 25.0)
    out8 = [200.0 + (spread if index % 2 else -spread) for index in range(40)]
    charge = [4.0 * (1 + (0.01 if index % 2 else -0.01)) for index in range(40)]
    text, failed = mismatch.report([Corner("tt", 27, out8, [25.0] * 40, charge)], 40, "test")
    assert failed == []
    assert "pass" in text


def test_table_of_unequal_rows_fails():
    with pytest.raises(MismatchError):
        mismatch.table([["a", "b"], ["1"]])


def test_stack_deck_holds_one_cell_and_driver():
    deck = mismatch.stack_deck(sizes.load_column(ROOT / "design" / "sizes.toml"))
    assert deck.count("cim_bitcell") == 1 and deck.count("cim_rwl_driver") == 2
    assert "-1e15 * rbl_charge" in deck


def test_a_run_without_a_corner_fails(tmp_path, capsys):
    from copcolumnsizer import cli

    code = cli.main(["mismatch", "--samples", "2", "--work", str(tmp_path), "--report", str(tmp_path / "report.rst")])
    assert code == 2 and "--corner" in capsys.readouterr().err
    assert not (tmp_path / "report.rst").exists()


def test_a_run_that_prints_no_figure_fails(tmp_path):
    from copcolumnsizer import simulate

    run = simulate.Run(tmp_path, "step8_mv = 24.1\n", {"step8_mv": 24.1})
    assert mismatch._value(run, "step8_mv") == 24.1
    with pytest.raises(MismatchError, match="prints no out8_mv"):
        mismatch._value(run, "out8_mv")
