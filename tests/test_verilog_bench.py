# ==============================================================================
# test_verilog_bench.py : vector list, count reading and the Verilog comparison
# ==============================================================================

import re
import shutil

import pytest

from conftest import ROOT
from copcolumnsizer import verilog_bench
from copcolumnsizer.array_bench import Cycle, Evaluation
from copcolumnsizer.verilog_bench import PREFIX, ROWS, VerilogError

VDD = 1.2
LSB = 0.025
ZERO = 1.15
COLUMN = {"t_pulse_ps": 145}


def spice_lines(shift=None, level=None):
    """Log lines of a column that gives every stored count and bit; shift moves one evaluation's VOUT by a
    number of LSB, level sets one read's DOUT."""
    counts, reads = verilog_bench.expected()
    lines = []
    for name, want in counts.items():
        vout = ZERO - (want + (shift or {}).get(name, 0.0)) * LSB
        lines.append(f"{PREFIX} evaluate {name} column 0 vout {vout:.6f}")
    for cycle, want in reads.items():
        row = [phase for phase in verilog_bench.PROGRAM if not isinstance(phase, Evaluation)][cycle - 1].row
        value = (level or {}).get(cycle, VDD * want)
        lines.append(f"{PREFIX} read {cycle} row {row} column 0 start 0.0001 dout {value:.4f}")
        if value > VDD / 2:
            lines.append(f"{PREFIX} access {cycle} column 0 2.1e-09")
    return lines


def verilog_lines(counts=None, reads=None):
    want_counts, want_reads = verilog_bench.expected()
    lines = [f"{PREFIX} evaluate {name} count {format(value, '05b') if isinstance(value, int) else value}"
             for name, value in {**want_counts, **(counts or {})}.items()]
    lines += [f"{PREFIX} read {cycle} dout {value}" for cycle, value in {**want_reads, **(reads or {})}.items()]
    return lines + [f"{PREFIX} done", f"{PREFIX}_tb.v:900: $finish called at 336510 (1ps)"]


def judge(spice=None, verilog=None):
    spice_log = "\n".join(["ngspice header", *(spice if spice is not None else spice_lines()), "done"])
    return verilog_bench.judge(spice_log, "\n".join(verilog if verilog is not None else verilog_lines()), VDD)


# ------------------------------------------------------------------------------
# Vector list
# ------------------------------------------------------------------------------

def test_vector_list_makes_every_code_and_each_row_alone():
    counts, _ = verilog_bench.expected()
    assert set(counts.values()) == set(range(ROWS + 1))
    alone = [phase for phase in verilog_bench.PROGRAM if isinstance(phase, Evaluation) and len(phase.rows) == 1]
    assert sorted(phase.rows[0] for phase in alone) == list(range(ROWS))
    assert all(counts[phase.name] == 1 for phase in alone)


def test_every_row_is_written_and_read_back_as_a_checkerboard():
    _, reads = verilog_bench.expected()
    read_rows = [phase.row for phase in verilog_bench.PROGRAM if isinstance(phase, Cycle) and phase.kind == "read"]
    assert sorted(read_rows) == list(range(ROWS))
    assert [reads[cycle] for cycle in sorted(reads)] == [row % 2 for row in read_rows]


def test_writes_with_we_low_leave_the_bit():
    low = [phase for phase in verilog_bench.PROGRAM if isinstance(phase, Cycle) and phase.enable == (0,)]
    assert [(phase.row, phase.word) for phase in low] == [(3, (0,)), (4, (1,))]
    bits = verilog_bench.stored()
    assert bits[3] == 1 and bits[4] == 0


# ------------------------------------------------------------------------------
# Count from VOUT
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("position, want", [(2.501, 3), (2.499, 2), (15.499, 15), (15.501, 16), (-0.499, 0),
                                            (-0.501, -1)])
def test_count_just_either_side_of_half_an_lsb(position, want):
    assert verilog_bench.count(ZERO, ZERO - position * LSB, LSB) == want


def test_count_without_a_step_fails():
    with pytest.raises(VerilogError, match="LSB"):
        verilog_bench.count(ZERO, ZERO, 0.0)


@pytest.mark.parametrize("position, want", [(2.3, 0.2), (2.7, 0.2), (3.0, 0.5), (2.5, 0.0)])
def test_margin_to_the_nearest_boundary(position, want):
    assert verilog_bench.margin(ZERO, ZERO - position * LSB, LSB) == pytest.approx(want)


# ------------------------------------------------------------------------------
# Judge
# ------------------------------------------------------------------------------

def test_agreeing_runs_have_no_mismatch():
    figures, misses = judge()
    assert misses == [] and figures["mismatches"] == 0
    assert figures["lsb_mv"] == pytest.approx(1000 * LSB)
    assert figures["count_margin_lsb"] == pytest.approx(0.5)
    assert figures["access_ns"] == pytest.approx(2.1)


@pytest.mark.parametrize("shift, wrong", [(0.51, True), (0.49, False), (-0.51, True), (-0.49, False)])
def test_vout_just_past_half_an_lsb_either_side_is_a_mismatch(shift, wrong):
    figures, misses = judge(spice_lines(shift={"code7": shift}))
    assert figures["count_mismatches"] == int(wrong)
    assert figures["count_margin_lsb"] == pytest.approx(abs(0.5 - abs(shift)), abs=1e-6)
    if wrong:
        assert misses[0].startswith("evaluation code7: transistor count")


@pytest.mark.parametrize("shift", [{"code3": 0.2, "code12": 0.3}, {"code3": 0.3, "code12": 0.2}])
def test_least_margin_whichever_evaluation_holds_it(shift):
    figures, misses = judge(spice_lines(shift=shift))
    assert misses == [] and figures["count_margin_lsb"] == pytest.approx(0.2)


@pytest.mark.parametrize("times", [(2.1e-9, 3.4e-9), (3.4e-9, 2.1e-9)])
def test_longest_access_whichever_read_holds_it(times):
    lines = spice_lines()
    changed = {f"{PREFIX} access 36 column 0 2.1e-09": f"{PREFIX} access 36 column 0 {times[0]:.3e}",
               f"{PREFIX} access 38 column 0 2.1e-09": f"{PREFIX} access 38 column 0 {times[1]:.3e}"}
    figures, _ = judge([changed.get(line, line) for line in lines])
    assert figures["access_ns"] == pytest.approx(3.4)


def test_verilog_x_count_is_a_mismatch():
    figures, misses = judge(verilog=verilog_lines(counts={"board": "xxxxx"}))
    assert figures["count_mismatches"] == 1 and "Verilog X" in misses[0]


@pytest.mark.parametrize("cycles", [(35, 36), (36, 35)])
def test_one_flipped_read_counts_one_in_either_order(cycles):
    flipped, kept = cycles
    _, reads = verilog_bench.expected()
    level = {flipped: VDD * (1 - reads[flipped]), kept: VDD * reads[kept]}
    figures, misses = judge(spice_lines(level=level))
    assert figures["dout_mismatches"] == 1
    assert misses[0].startswith(f"read {flipped} ")


def test_verilog_read_that_disagrees_counts_one():
    figures, _ = judge(verilog=verilog_lines(reads={40: "x"}))
    assert figures["dout_mismatches"] == 1


def test_read_between_the_levels_counts_one():
    figures, _ = judge(spice_lines(level={37: 0.5 * VDD}))
    assert figures["dout_mismatches"] == 1


def test_missing_vector_fails():
    with pytest.raises(VerilogError, match="code9"):
        judge([line for line in spice_lines() if " code9 " not in line])
    with pytest.raises(VerilogError, match="row4"):
        judge(verilog=[line for line in verilog_lines() if " row4 " not in line])
    with pytest.raises(VerilogError, match="reads missing"):
        judge([line for line in spice_lines() if not line.startswith(f"{PREFIX} read 40 ")])


@pytest.mark.parametrize("bad", [f"{PREFIX} evaluate code3 count 0011", f"{PREFIX} read 40 dout 2",
                                 f"{PREFIX} evaluate code3 count 00011"])
def test_garbled_or_repeated_verilog_line_fails(bad):
    with pytest.raises(VerilogError):
        judge(verilog=verilog_lines() + [bad])


def test_garbled_deck_line_fails():
    from copcolumnsizer.array_bench import PatternError

    with pytest.raises(PatternError):
        judge(spice_lines() + [f"{PREFIX} evaluate code3 column 0 vout"])


# ------------------------------------------------------------------------------
# Deck and testbench
# ------------------------------------------------------------------------------

def test_deck_instantiates_the_column_with_every_port_driven():
    deck = verilog_bench.deck(COLUMN)
    ports = re.search(r"^xdut (.*) cim_column$", deck, re.M)[1].split()
    assert len(ports) == 2 * ROWS + 10
    sources = {line.split()[1] for line in deck.split("\n") if line.startswith("v")}
    assert set(ports) - {"vout0", "dout0", "0"} <= sources


def test_testbench_drives_the_same_changes_as_the_deck():
    bench = verilog_bench.testbench(COLUMN)
    deck = verilog_bench.deck(COLUMN)
    wwl3 = re.search(r"^vwwl3 wwl3 0 pwl\((.*)\)$", deck, re.M)[1]
    rises = [int(start) for start in re.findall(r"(\d+)p \{0 \* vdd\} \d+p \{1 \* vdd\}", wwl3)]
    assert len(rises) == 3

    # each change at the middle of its 20 ps edge
    times, now = [], 0
    for line in bench.split("\n"):
        if match := re.match(r"\s+#(\d+) (.*)$", line):
            now += int(match[1])
            times.append((now, match[2]))
    assert [time for time, statement in times if statement == "wwl[3] = 1'b1;"] == [rise + 10 for rise in rises]


def test_verilog_models_give_the_stored_counts_and_bits(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    counts, reads = verilog_bench.read_verilog(verilog_bench.run_verilog(verilog_bench.testbench(COLUMN), tmp_path))
    assert (counts, reads) == verilog_bench.expected()


def test_missing_verilog_model_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(verilog_bench, "VERILOG", [ROOT / "views" / "verilog" / "absent.v"])
    with pytest.raises(VerilogError, match="no Verilog model"):
        verilog_bench.run_verilog(verilog_bench.testbench(COLUMN), tmp_path)


def test_post_command_fails_on_a_missing_log(tmp_path, monkeypatch):
    from copcolumnsizer import cli

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert cli.main(["post", "column_verilog"]) == 2
