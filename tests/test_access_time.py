# ==============================================================================
# test_access_time.py : Verilog ACCESS_PS against the Liberty read delays
# ==============================================================================

import re
from pathlib import Path

import pytest

from conftest import liberty_table as table, liberty_timing as timing
from copcolumnsizer import array_bench, characterise, datasheet, liberty, verilog_bench
from copcolumnsizer.liberty import LibertyError, NS

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "views" / "lib"
CORNERS = characterise.chosen_corners(ROOT / characterise.LIMITS)
MODELS = [ROOT / "views" / "verilog" / name for name in
          ("cim_column.v", "cim_column_count.v", "cim_array16x8.v", "cim_array16x8_count.v")]
TESTBENCHES = [ROOT / "tests" / "verilog" / name for name in ("cim_column_tb.v", "cim_array16x8_tb.v")]
PS = 1e-12

_ACCESS = re.compile(r"\b(?:parameter|localparam)\s+ACCESS_PS\s*=\s*(\d+)\s*[;,]")


class AccessError(ValueError):
    pass


def access_ps(source):
    """The one ACCESS_PS that a Verilog text sets, in ps."""
    found = _ACCESS.findall(source)
    if len(found) != 1:
        raise AccessError(f"the text sets ACCESS_PS {len(found)} times")
    return int(found[0])


def slowest_read(timings):
    """Corner and value (s) of the greatest PULSE-to-DOUT cell_rise over the Liberty timings given."""
    if not timings:
        raise AccessError("no Liberty file to read")
    worst = None
    for found in timings:
        delay = max(value for row in found.read_delay.values for value in row)
        if worst is None or delay > worst[1]:
            worst = (found.corner, delay)
    return worst


def check(timings, access):
    """Fails where a Liberty read delay is longer than the models' access time (ps)."""
    corner, delay = slowest_read(timings)
    if round(delay / PS, 3) > access:
        raise AccessError(f"read delay {delay / PS:.1f} ps at {corner} is longer than ACCESS_PS ({access} ps)")
    return corner, delay


def timing_of(corner, base):
    """The timing read back from a Liberty whose read delay table peaks at base + 60 ps."""
    return liberty.read(liberty.text(timing(corner=corner, read_delay=table(base, 10 * PS, 40 * PS))))


# ------------------------------------------------------------------------------
# Shipped views
# ------------------------------------------------------------------------------

def test_every_model_and_testbench_sets_one_access_time():
    assert len({access_ps(path.read_text()) for path in MODELS + TESTBENCHES}) == 1


def test_access_time_covers_every_shipped_read_delay():
    timings = datasheet.read_library(LIBRARY, CORNERS)
    assert len(timings) == 5
    check(list(timings.values()), access_ps(MODELS[0].read_text()))


def test_column_verilog_samples_a_read_past_the_access_time():
    signals, timing = array_bench.schedule(145, [array_bench.Cycle("read", 15)], columns=1,
                                           read_pulse_ps=verilog_bench.READ_PULSE_PS, read_ps=verilog_bench.READ_PS)
    rise = timing.pulses[0] + array_bench.PULSE_EDGE_PS // 2
    assert timing.samples[0] - rise > access_ps(MODELS[0].read_text())
    assert signals["x15"].changes[-1][0] < timing.stop


# ------------------------------------------------------------------------------
# The check itself
# ------------------------------------------------------------------------------

def test_read_delay_at_the_access_time_passes_and_one_ps_past_fails():
    found = timing_of("ss", 5.94 * NS)
    assert check([found], 6000) == ("ss", pytest.approx(6.0 * NS))
    with pytest.raises(AccessError, match="6000.0 ps at ss"):
        check([found], 5999)


def test_slowest_corner_found_in_either_order():
    slow, fast = timing_of("ss", 5.94 * NS), timing_of("ff", 3.0 * NS)
    for order in ([slow, fast], [fast, slow]):
        assert slowest_read(order)[0] == "ss"
        with pytest.raises(AccessError, match="at ss"):
            check(order, 5500)


def test_garbled_or_missing_liberty_fails(tmp_path):
    shipped = (LIBRARY / f"{liberty.CELL}_{CORNERS[0].name}.lib").read_text()
    with pytest.raises(LibertyError):
        check([liberty.read(shipped[: len(shipped) // 2])], 6000)
    with pytest.raises(LibertyError):
        check([liberty.read(re.sub(r"cell_rise", "cell_ris", shipped))], 6000)
    with pytest.raises(AccessError):
        check([], 6000)
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_library(tmp_path, CORNERS)
    (tmp_path / f"{liberty.CELL}_{CORNERS[1].name}.lib").write_text(shipped)
    with pytest.raises(datasheet.DatasheetError, match=f"not {CORNERS[1].name}"):
        datasheet.read_library(tmp_path, CORNERS[1:2])


def test_access_time_missing_or_twice_fails():
    with pytest.raises(AccessError):
        access_ps("module m; endmodule")
    with pytest.raises(AccessError):
        access_ps("parameter ACCESS_PS = 10;\nparameter ACCESS_PS = 20;")
    assert access_ps("    parameter ACCESS_PS = 6000,\n") == 6000
