# ==============================================================================
# test_latchup.py : LU.b distance from N+ Activ to substrate ties
# ==============================================================================

import math
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from copcolumnsizer import kit
from copcolumnsizer.measure import latchup

TOLERANCE = 0.005


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latchup")
    subprocess.run([sys.executable, str(CASES / "make_latchup_cases.py"), str(folder)], check=True, timeout=60)
    return folder


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "copcolumnsizer.measure.latchup", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------

def test_limit_is_the_kit_rule(rules):
    assert kit.rule(rules, "LU_b") == 20.0


@pytest.mark.parametrize("name, figure, status, verdict", [
    ("lu_b_199.gds", 19.9, 0, "LU.b pass"),
    ("lu_b_201.gds", 20.1, 1, "LU.b fail"),
])
def test_either_side_of_the_limit(cases, name, figure, status, verdict):
    distance, (x, _) = latchup.measure(cases / name, "top")
    assert distance == pytest.approx(figure, abs=TOLERANCE)
    assert x == pytest.approx(figure + 1, abs=TOLERANCE)

    done = run(cases / name, "--top", "top")
    assert done.returncode == status, done.stdout + done.stderr
    first, second = done.stdout.splitlines()
    assert first.startswith(f"lu_b_um = {figure:.3f} at (") and first.endswith(") in top")
    assert second.startswith(verdict)


def test_limit_from_the_command_line(cases):
    assert run(cases / "lu_b_199.gds", "--top", "top", "--limit", "19.8").returncode == 1
    assert run(cases / "lu_b_201.gds", "--top", "top", "--limit", "20.2").returncode == 0


# ------------------------------------------------------------------------------
# Farthest point
# ------------------------------------------------------------------------------

def test_farthest_point_inside_the_strip(cases):
    # ties end at x = 1 and start at x = 31, so the strip's top edge at x = 16 is 15 um across and 3 um up
    distance, (x, y) = latchup.measure(cases / "lu_b_middle.gds", "top")
    assert distance == pytest.approx(math.hypot(15, 3), abs=TOLERANCE)
    assert (x, y) == pytest.approx((16, 4), abs=TOLERANCE)


@pytest.mark.parametrize("first, second, figure", [
    ("lu_b_nplus_order_ab.gds", "lu_b_nplus_order_ba.gds", 7.0),
    ("lu_b_tie_order_ab.gds", "lu_b_tie_order_ba.gds", 4.0),
])
def test_drawing_order_does_not_matter(cases, first, second, figure):
    one = latchup.measure(cases / first, "top")
    other = latchup.measure(cases / second, "top")
    assert one[0] == pytest.approx(figure, abs=TOLERANCE)
    assert other[0] == pytest.approx(figure, abs=TOLERANCE)


# ------------------------------------------------------------------------------
# What counts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, figure", [
    ("lu_b_pplus_in_nwell.gds", 9.0),    # 5.5 if the P+ Activ in NWell were a tie
    ("lu_b_nplus_in_nwell.gds", 4.0),    # 20 if the N+ Activ in NWell were counted
    ("lu_b_tie_no_cont.gds", 11.0),      # 3 if the P+ Activ without Cont were a tie
    ("lu_b_tie_gate.gds", 5.0),          # 4 if the tie area under GatPoly counted
    ("lu_b_both_implants.gds", 5.0),     # nothing to measure if pSD won over nSD
])
def test_what_counts(cases, name, figure):
    distance, _ = latchup.measure(cases / name, "top")
    assert distance == pytest.approx(figure, abs=TOLERANCE)


def test_no_nplus_outside_nwell_passes_at_zero(cases):
    assert latchup.measure(cases / "lu_b_no_nplus.gds", "top") == (0.0, None)
    done = run(cases / "lu_b_no_nplus.gds", "--top", "top")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "no N+ Activ outside NWell in top" in done.stdout
    assert "LU.b pass" in done.stdout


# ------------------------------------------------------------------------------
# A check that cannot run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, top, message", [
    ("lu_b_absent.gds", "top", "no GDS file"),
    ("lu_b_199.gds", "nocell", "no cell nocell"),
    ("lu_b_no_tie.gds", "top", "no pSD-PWell tie"),
    ("lu_b_garbled.gds", "top", "cannot read"),
])
def test_check_that_cannot_run_fails(cases, name, top, message):
    with pytest.raises(latchup.LatchupError, match=message):
        latchup.measure(cases / name, top)

    done = run(cases / name, "--top", top)
    assert done.returncode not in (0, 1)
    assert message in done.stderr
    assert "lu_b_um" not in done.stdout
