# ==============================================================================
# test_constraints.py : the constraint test's short cases and its report
# ==============================================================================

import pytest

from copcolumnsizer import constraints
from copcolumnsizer.characterise import CharacteriseError
from copcolumnsizer.constraints import Check, ConstraintError

PS = 1e-12


def test_short_of_a_positive_setup_is_less_lead():
    assert constraints.short_of(10 * PS, 1 * PS) == pytest.approx(7 * PS)


def test_short_of_a_negative_setup_is_later_still():
    assert constraints.short_of(-10 * PS, 1 * PS) == pytest.approx(-13 * PS)


def test_short_of_a_value_near_zero_is_two_steps_of_the_resolution():
    # 30% of 6.6 ps is 1.98 ps, just under two 1 ps steps; 30% of 6.7 ps is 2.01 ps, just over
    assert constraints.short_of(6.6 * PS, 1 * PS) == pytest.approx(4.6 * PS)
    assert constraints.short_of(6.7 * PS, 1 * PS) == pytest.approx(6.7 * PS - 2.01 * PS)
    assert constraints.short_of(-1 * PS, 1 * PS) == pytest.approx(-3 * PS)


def check(works, fails_short):
    return Check("tt", "setup of X rise", 10 * PS, 7 * PS, "+0.090 LSB", "+0.160 LSB", works, fails_short)


@pytest.mark.parametrize("works, fails_short, passed", [
    (True, True, True), (True, False, False), (False, True, False), (False, False, False)])
def test_a_check_passes_only_when_it_works_as_stated_and_fails_short(works, fails_short, passed):
    assert check(works, fails_short).passed is passed


def test_report_counts_and_returns_the_failed_checks_in_either_order():
    good, bad = check(True, True), check(True, False)
    for order in ([good, bad], [bad, good]):
        text, failed = constraints.report(order)
        assert failed == [bad]
        assert "1 of 2 hold as stated and fail 30% short" in text
        assert text.count("FAIL") == 1 and text.count("PASS") == 1
        assert text.split("\n")[-1] == "constraints failed: tt setup of X rise"


def test_checks_need_every_liberty_file(tmp_path):
    with pytest.raises(ConstraintError, match="no Liberty file"):
        constraints.run_checks(tmp_path / "absent.spice", tmp_path, tmp_path / "work", ["tt"])


def test_checks_refuse_an_unknown_corner(tmp_path):
    with pytest.raises(CharacteriseError, match="nocorner"):
        constraints.run_checks(tmp_path / "absent.spice", tmp_path, tmp_path / "work", ["nocorner"])


def test_checks_refuse_an_unknown_kind(tmp_path):
    with pytest.raises(ConstraintError, match="not hold_time"):
        constraints.run_checks(tmp_path / "absent.spice", tmp_path, tmp_path / "work", ["tt"], kinds=("read_pulse", "hold_time"))
