# ==============================================================================
# test_butterfly.py : largest square of the hold butterfly
# ==============================================================================

import pytest

from conftest import CASES
from copcolumnsizer.measure import butterfly

LIMIT_V = 0.200


def measure(name):
    return butterfly.measure(CASES / f"butterfly_{name}.txt")


# ------------------------------------------------------------------------------
# Hand-worked squares
# ------------------------------------------------------------------------------
# An inverter that holds its output at the supply up to an input of a and then
# falls straight to 0 at VDD - a leaves, with its mirror, a square of side a in
# each eye: the diagonal from (0, VDD - a) to (a, VDD) touches both curves and a
# longer one meets the falling segments, whose slope is steeper than -1.

def test_linear_inverters_give_their_knee():
    eyes = measure("linear_400")
    assert eyes.zero == pytest.approx(0.400, abs=1e-6)
    assert eyes.one == pytest.approx(0.400, abs=1e-6)
    assert eyes.snm == pytest.approx(0.400, abs=1e-6)


def test_one_millivolt_each_side_of_the_row():
    assert measure("linear_199").snm == pytest.approx(0.199, abs=1e-6)
    assert measure("linear_199").snm < LIMIT_V
    assert measure("linear_201").snm == pytest.approx(0.201, abs=1e-6)
    assert measure("linear_201").snm > LIMIT_V


def test_unequal_eyes_and_the_smaller_one():
    # steps at 500 mV and 400 mV: the eyes are 500 by 700 mV and 700 by 400 mV rectangles,
    # and the 1 mV grid slants each step by less than 1 mV
    eyes = measure("steps_500_400")
    assert eyes.zero == pytest.approx(0.500, abs=1e-3)
    assert eyes.one == pytest.approx(0.400, abs=1e-3)
    assert eyes.snm == eyes.one


def test_curves_in_the_other_order():
    sweep, qb_of_q, q_of_qb = butterfly.read(CASES / "butterfly_steps_500_400.txt")

    # the two curves exchanged: the eyes exchange, the smaller one stays
    swapped = butterfly.eyes(sweep, q_of_qb, qb_of_q)
    assert swapped.zero == pytest.approx(0.400, abs=1e-3)
    assert swapped.one == pytest.approx(0.500, abs=1e-3)
    assert swapped.snm == pytest.approx(0.400, abs=1e-3)

    # the sweep written from the top down
    reverse = butterfly.eyes(sweep[::-1], qb_of_q[::-1], q_of_qb[::-1])
    assert reverse == butterfly.eyes(sweep, qb_of_q, q_of_qb)


# ------------------------------------------------------------------------------
# Closed eyes
# ------------------------------------------------------------------------------

def test_one_crossing_has_no_eye():
    # below unity gain the curves cross once; the wedges beside the crossing are open
    assert measure("low_gain") == butterfly.Eyes(0.0, 0.0)


def test_one_eye_closed_gives_zero_not_the_open_eye():
    # the eye at Q low alone would give about 500 mV
    eyes = measure("one_eye")
    assert eyes.one == 0.0
    assert eyes.snm == 0.0


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(butterfly.ButterflyError, match="cannot read"):
        butterfly.measure(tmp_path / "absent.txt")


def test_garbled_number_fails():
    with pytest.raises(butterfly.ButterflyError, match="line 3"):
        measure("garbled")


def test_missing_column_fails():
    with pytest.raises(butterfly.ButterflyError, match="columns"):
        measure("one_column")


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(butterfly.ButterflyError, match="empty"):
        butterfly.measure(tmp_path / "empty.txt")


def test_curve_that_turns_back_fails():
    sweep = [0.0, 0.1, 0.2, 0.3]
    with pytest.raises(butterfly.ButterflyError, match="not monotonic"):
        butterfly.eyes(sweep, [1.2, 1.0, 1.2, 0.5], [1.2, 1.0, 0.0, 0.0])
