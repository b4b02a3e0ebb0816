# ==============================================================================
# test_worst.py : worst corner and margin of a row
# ==============================================================================

import pytest

from copcolumnsizer.measure import worst

SNM_ROW = {"name": "hold_snm", "min": 200}
AREA_ROW = {"name": "bitcell_area", "max": 12}


@pytest.mark.parametrize("values", [{"ff 85 C": 437.9, "ss 27 C": 511.9}, {"ss 27 C": 511.9, "ff 85 C": 437.9}])
def test_least_is_worst_for_a_min_row(values):
    assert worst.worst(values, "min") == ("ff 85 C", 437.9)


@pytest.mark.parametrize("values", [{"ff 85 C": 7514.0, "ss 27 C": 32.9}, {"ss 27 C": 32.9, "ff 85 C": 7514.0}])
def test_greatest_is_worst_for_a_max_row(values):
    assert worst.worst(values, "max") == ("ff 85 C", 7514.0)


def test_margin_just_each_side_of_a_min_row():
    assert worst.judge(SNM_ROW, {"tt": 199.0})[2] == pytest.approx(-0.005)
    assert worst.judge(SNM_ROW, {"tt": 201.0})[2] == pytest.approx(0.005)
    assert worst.judge(SNM_ROW, {"tt": 250.0})[2] == pytest.approx(0.25)


def test_margin_just_each_side_of_a_max_row():
    assert worst.judge(AREA_ROW, {"layout": 12.06})[2] == pytest.approx(-0.005)
    assert worst.judge(AREA_ROW, {"layout": 11.94})[2] == pytest.approx(0.005)


def test_no_value_fails():
    with pytest.raises(worst.WorstError, match="no value"):
        worst.worst({}, "min")


def test_garbled_value_fails():
    with pytest.raises(worst.WorstError, match="not a number"):
        worst.worst({"tt": "437 mV"}, "min")
    with pytest.raises(worst.WorstError, match="not a number"):
        worst.worst({"tt": float("nan")}, "min")


def test_row_needs_one_bound():
    with pytest.raises(worst.WorstError, match="exactly one"):
        worst.bound({"name": "x"})
    with pytest.raises(worst.WorstError, match="exactly one"):
        worst.bound({"name": "x", "min": 1, "max": 2})
    with pytest.raises(worst.WorstError, match="not a number"):
        worst.bound({"name": "x", "min": "200"})


def test_unknown_sense_and_zero_limit_fail():
    with pytest.raises(worst.WorstError, match="sense"):
        worst.worst({"tt": 1.0}, "least")
    with pytest.raises(worst.WorstError, match="other than 0"):
        worst.margin(1.0, "max", 0)
