# ==============================================================================
# test_array_pattern.py : pattern program, deck and error count of array_pattern
# ==============================================================================

import re
import shutil
import subprocess

import pytest

from conftest import ROOT
from copcolumnsizer import array_bench, simulate, spec
from copcolumnsizer.array_bench import COLUMNS, ROWS, PatternError

VDD = 1.2
LSB = 0.025


def clean_lines(program=array_bench.PROGRAM, access=2.0e-9):
    """Log lines of a run in which every read and the compute read are right, in the deck's order."""
    lines = []
    zero, full = 1.15, 1.15 - ROWS * LSB
    expected = array_bench.counts(array_bench.stored(program), array_bench.COMPUTE_X)
    for name, values in (("zero", [zero] * COLUMNS), ("full", [full] * COLUMNS)):
        lines += [f"array_pattern evaluate {name} column {column} vout {value:.6f}" for column, value in enumerate(values)]
    for cycle, (row, word) in array_bench.expected_reads(program).items():
        for column in range(COLUMNS):
            lines.append(f"array_pattern read {cycle} row {row} column {column} start 0.0001 dout {VDD * word[column]:.4f}")
            if word[column]:
                lines.append(f"array_pattern access {cycle} column {column} {access:.5e}")
    lines += [f"array_pattern evaluate compute column {column} vout {zero - count * LSB:.6f}"
              for column, count in enumerate(expected)]
    return lines


def flip(lines, cycle, column):
    """The lines with one read's DOUT inverted, and its access line added or removed to match."""
    result = []
    for line in lines:
        if line.startswith(f"array_pattern read {cycle} ") and line.split()[6] == str(column):
            was = float(line.split()[-1])
            result.append(" ".join(line.split()[:-1] + [f"{VDD - was:.4f}"]))
            if was < VDD / 2:
                result.append(f"array_pattern access {cycle} column {column} 2.1e-09")
        elif line == f"array_pattern access {cycle} column {column} 2.00000e-09":
            continue
        else:
            result.append(line)
    return result


def judge(lines):
    return array_bench.judge("\n".join(["ngspice header", *lines, "done"]), VDD)


# ------------------------------------------------------------------------------
# Program
# ------------------------------------------------------------------------------

def test_program_is_sixteen_cycles_of_one_row_each():
    program = array_bench.PROGRAM
    assert len(program) == 16
    assert [cycle.kind for cycle in program] == ["write"] * 8 + ["read"] * 8
    written = [cycle.row for cycle in program if cycle.kind == "write"]
    read = [cycle.row for cycle in program if cycle.kind == "read"]
    assert sorted(written) == sorted(read) and len(set(written)) == 8
    assert read == sorted(read, reverse=True)


def test_checkerboard_differs_from_every_neighbour():
    for row in array_bench.CHECKERBOARD_ROWS:
        word = array_bench.checkerboard(row)
        assert all(word[column] != word[column + 1] for column in range(COLUMNS - 1))
        if row + 1 in array_bench.CHECKERBOARD_ROWS:
            assert all(a != b for a, b in zip(word, array_bench.checkerboard(row + 1)))
    assert array_bench.checkerboard(12) == (0, 1, 0, 1, 0, 1, 0, 1)


def test_march_moves_a_pair_of_ones_across_the_columns():
    words = [array_bench.march(row) for row in array_bench.MARCH_ROWS]
    assert words[0] == (1, 1, 0, 0, 0, 0, 0, 0)
    assert words[3] == (0, 0, 0, 0, 0, 0, 1, 1)
    assert [sum(column) for column in zip(*words)] == [1] * COLUMNS


def test_reads_expect_what_the_writes_left():
    reads = array_bench.expected_reads()
    assert sorted(reads) == list(range(9, 17))
    assert reads[9] == (15, (1, 0, 1, 0, 1, 0, 1, 0))
    assert reads[16] == (0, (1, 1, 0, 0, 0, 0, 0, 0))


def test_compute_counts_by_hand():
    # X on rows 0, 1, 4 to 7, 12 and 14: the march gives columns 0 to 3 one product, the background four,
    # and the checkerboard rows 12 and 14 hold 1 in the odd columns
    assert array_bench.counts(array_bench.stored(), array_bench.COMPUTE_X) == [5, 7, 5, 7, 4, 6, 4, 6]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def deck():
    return array_bench.deck({"t_pulse_ps": 145})


def pwl(deck, name):
    line = next(line for line in deck.split("\n") if line.startswith(f"v{name} {name} 0 pwl("))
    points = re.findall(r"(\d+)p? \{(\d) \* vdd\}", line[line.index("(") + 1:line.rindex(")")])
    return [(float(time), float(value)) for time, value in points]


def level(points, time):
    """The level of a PWL source at time ps, where it is not on an edge."""
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time < t1:
            assert v0 == v1, f"{time} ps lies on an edge"
            return v0
    return points[-1][1]


def test_deck_drives_every_port(deck):
    line = next(line for line in deck.split("\n") if line.startswith("xdut "))
    ports = line.split()[1:-1]
    assert len(ports) == 2 * ROWS + 1 + 4 * COLUMNS + 3 + 2
    assert line.split()[-1] == "cim_array16x8"
    for port in ports[:-2]:
        if not port.startswith(("vout", "dout")):
            assert f"v{port} {port} 0 pwl(" in deck


def test_each_read_holds_one_x_over_its_pulse_and_samples_inside_it(deck):
    signals, timing = array_bench.schedule(145)
    pulse = pwl(deck, "pulse")
    for index, phase in enumerate(array_bench.PHASES):
        if getattr(phase, "kind", None) != "read":
            continue
        start = timing.pulses[index]
        sample = timing.samples[index]
        assert level(pulse, start + 20) == 1 and level(pulse, sample) == 1
        assert sample - start == array_bench.READ_PULSE_PS - 100
        high = [row for row in range(ROWS) if level(pwl(deck, f"x{row}"), sample) == 1]
        assert high == [phase.row]
        assert level(pwl(deck, "pre_n"), start) == 1 and level(pwl(deck, "sample"), start) == 0


def test_each_write_raises_one_wwl_inside_we(deck):
    signals, timing = array_bench.schedule(145)
    for index, phase in enumerate(array_bench.PHASES):
        if getattr(phase, "kind", None) != "write":
            continue
        middle = timing.starts[index] + 900
        assert [row for row in range(ROWS) if level(pwl(deck, f"wwl{row}"), middle)] == [phase.row]
        assert [level(pwl(deck, f"din{column}"), middle) for column in range(COLUMNS)] == list(phase.word)
        assert all(level(pwl(deck, f"we{column}"), middle) for column in range(COLUMNS))


def test_background_sets_every_cell(deck):
    assert deck.count(".ic v(xdut.xcol_") == ROWS * COLUMNS
    assert ".ic v(xdut.xcol_7.xrow_15.q)={1 * vdd} v(xdut.xcol_7.xrow_15.qb)={0 * vdd}" in deck


def test_waveform_refuses_a_change_inside_an_edge():
    wave = array_bench.Waveform()
    wave.at(100, 1)
    wave.at(110, 1)
    with pytest.raises(PatternError, match="before the previous edge ends"):
        wave.at(119, 0)
    wave.at(120, 0)
    assert wave.inverse().changes == [(0, 1), (100, 0), (120, 1)]


# ------------------------------------------------------------------------------
# Error count
# ------------------------------------------------------------------------------

def test_clean_log_has_no_error():
    figures, misses = judge(clean_lines())
    assert figures["errors"] == 0 and misses == []
    assert figures["access_ns"] == pytest.approx(2.0)
    assert figures["count_error_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_one_flipped_bit_counts_one_in_either_order_of_rows(order):
    lines = flip(clean_lines(), 11, 4)
    reads = [line for line in lines if " read " in line or " access " in line]
    others = [line for line in lines if line not in reads]
    reads.sort(key=lambda line: int(line.split()[4]) if " read " in line else -1, reverse=order == "descending")
    figures, misses = judge(others + reads)
    assert (figures["errors"], figures["wrong_bits"], figures["wrong_counts"]) == (1, 1, 0)
    assert misses == ["cycle 11 row 13 column 4: DOUT 0.000 V, stored 1"]


def test_a_zero_read_as_one_counts_one():
    figures, misses = judge(flip(clean_lines(), 16, 7))
    assert figures["errors"] == 1 and misses[0].startswith("cycle 16 row 0 column 7: DOUT 1.200 V, stored 0")


def test_undecided_level_counts_as_wrong():
    lines = [line.replace("dout 1.2000", "dout 0.6000") if line.startswith("array_pattern read 9 row 15 column 0 ")
             else line for line in clean_lines() if line != "array_pattern access 9 column 0 2.00000e-09"]
    figures, _ = judge(lines)
    assert figures["wrong_bits"] == 1

    # above half VDD the deck times the read, which still gives no logic value
    lines = [line.replace("dout 1.2000", "dout 0.9000") if line.startswith("array_pattern read 9 row 15 column 0 ")
             else line for line in clean_lines()]
    figures, misses = judge(lines)
    assert figures["wrong_bits"] == 1 and misses == ["cycle 9 row 15 column 0: DOUT 0.900 V, stored 1"]


def test_read_that_starts_high_counts_as_wrong():
    # the precharge left DOUT high, so a read of 1 was never timed and a read of 0 reads high
    for cycle, column, stored in ((9, 0, 1), (9, 1, 0)):
        lines = [line.replace("start 0.0001 dout 0.0000", "start 1.1000 dout 1.2000").replace("start 0.0001", "start 1.1000")
                 if line.startswith(f"array_pattern read {cycle} row 15 column {column} ") else line
                 for line in clean_lines() if line != f"array_pattern access {cycle} column {column} 2.00000e-09"]
        figures, misses = judge(lines)
        assert figures["wrong_bits"] == 1
        assert misses == [f"cycle 9 row 15 column {column}: DOUT 1.100 V before the pulse, so RBL was not precharged"]


def test_access_time_that_the_levels_deny_fails():
    lines = [line.replace("start 0.0001", "start 1.1000") if line.startswith("array_pattern read 9 row 15 column 0 ")
             else line for line in clean_lines()]
    with pytest.raises(PatternError, match="does not agree with an access time"):
        judge(lines)
    assert array_bench.bit(0.8 * VDD, VDD) == 1 and array_bench.bit(0.7999 * VDD, VDD) is None
    assert array_bench.bit(0.2 * VDD, VDD) == 0 and array_bench.bit(0.2001 * VDD, VDD) is None


@pytest.mark.parametrize("off, wrong", [(0.499, 0), (0.501, 1), (-0.501, 1), (-0.499, 0)])
def test_count_just_either_side_of_half_an_lsb(off, wrong):
    lines = clean_lines()
    target = "array_pattern evaluate compute column 3 vout "
    lines = [f"{target}{float(line.split()[-1]) - off * LSB:.6f}" if line.startswith(target) else line for line in lines]
    figures, misses = judge(lines)
    assert figures["wrong_counts"] == wrong and figures["errors"] == wrong
    assert figures["count_error_lsb"] == pytest.approx(abs(off), abs=1e-3)


def test_column_without_a_step_is_a_wrong_count():
    lines = [line.replace("vout 0.750000", "vout 1.150000") if line.startswith("array_pattern evaluate full column 2 ") else line
             for line in clean_lines()]
    figures, misses = judge(lines)
    assert figures["wrong_counts"] == 1 and "column 2" in misses[0]


@pytest.mark.parametrize("order", [1, -1])
def test_longest_access_and_largest_count_error_in_either_order(order):
    lines = clean_lines()
    lines = [line.replace("2.00000e-09", "2.90000e-09") if line == "array_pattern access 12 column 1 2.00000e-09" else line
             for line in lines]
    target = "array_pattern evaluate compute column 6 vout "
    lines = [f"{target}{float(line.split()[-1]) - 0.3 * LSB:.6f}" if line.startswith(target) else line for line in lines]
    figures, _ = judge(lines[::order])
    assert figures["access_ns"] == pytest.approx(2.9)
    assert figures["count_error_lsb"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("drop", ["array_pattern read 13 row 3 column 5 start 0.0001 dout 0.0000",
                                  "array_pattern evaluate zero column 0 vout 1.150000",
                                  "array_pattern evaluate compute column 7 vout 1.000000",
                                  "array_pattern access 10 column 1 2.00000e-09"])
def test_missing_line_fails(drop):
    lines = clean_lines()
    assert drop in lines
    with pytest.raises(PatternError):
        judge([line for line in lines if line != drop])


@pytest.mark.parametrize("bad", ["array_pattern read 13 row 3 column 5 start 0.0001 dout nan",
                                 "array_pattern read 13 row 3 column 5 start 0.0001 dout",
                                 "array_pattern read 13 row 3 column 5 dout 0.0000",
                                 "array_pattern evaluate zero column 0 vout 1.1.5",
                                 "array_pattern access 10 column 1 2.0e-09 extra",
                                 "array_pattern read 13 row 3 column 5 start 0.0001 dout 0.0000",
                                 "array_pattern read 99 row 3 column 5 start 0.0001 dout 0.0000",
                                 "array_pattern access 13 column 5 2.0e-09",
                                 "array_pattern access 99 column 5 2.0e-09",
                                 "array_pattern read 9 row 15 column 8 start 0.0001 dout 0.0000",
                                 "array_pattern evaluate half column 0 vout 1.1",
                                 "array_pattern evaluate zero column 8 vout 1.1"])
def test_garbled_duplicate_or_extra_line_fails(bad):
    with pytest.raises(PatternError):
        judge(clean_lines() + [bad])


def test_read_of_another_row_fails():
    lines = [line.replace("read 9 row 15 ", "read 9 row 14 ") for line in clean_lines()]
    with pytest.raises(PatternError, match="read row 14, not row 15"):
        judge(lines)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(PatternError, match="cannot read"):
        array_bench.post(tmp_path, VDD)


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------
# Cycle 11 reads row 13, where the checkerboard holds 1 in column 4 and 0 beside it. The same read is run
# as a deck of its own on one extracted column, against the array's DOUT and read access time in the log of
# signoff's array_pattern run at tt 27 C (tests/fixtures/array_pattern_tt_27.txt).

FIXTURE = ROOT / "tests" / "fixtures" / "array_pattern_tt_27.txt"
CYCLE, COLUMN = 11, 4


def column_read_deck(row, bits):
    """One read of row on a lone column that holds bits [row], precharged for 1 ns, PULSE high for 5 ns.

    A measure named after a node would hide the node from later measures, so the names differ from every node.
    """
    ports = " ".join([*(f"x{index}" if index == row else "0" for index in range(ROWS - 1, -1, -1)), "pulse",
                      *["0"] * ROWS, "0 0 pre_n 0 vdd vout dout vdd 0"])
    lines = ["* array_pattern cycle on one column", f"xdut {ports} cim_column"]
    lines += [f".ic v(xdut.xrow_{index}_q)={{{bit} * vdd}} v(xdut.xrow_{index}_qb)={{{1 - bit} * vdd}}"
              for index, bit in enumerate(bits)]
    lines += ["vvdd vdd 0 {vdd}", f"vx x{row} 0 pwl(0 0 400p 0 420p {{vdd}})", "vpre pre_n 0 pwl(0 0 1000p 0 1020p {vdd})",
              "vpulse pulse 0 pwl(0 0 1100p 0 1110p {vdd} 6100p {vdd} 6110p 0)",
              ".control", "tran 10p 6300p", "meas tran read_level find v(dout) at=6000p",
              "meas tran read_access trig v(pulse) val=0.6 td=1050p rise=1 targ v(dout) val=0.6 td=1050p rise=1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_one_cycle_on_one_column_agrees_with_the_array(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the column cannot be extracted")
    result = subprocess.run(["signoff", "extract", "signoff/cim.toml", "cim_column"], cwd=ROOT, capture_output=True,
                            text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    row, word = array_bench.expected_reads()[CYCLE]
    assert (row, word[COLUMN - 1:COLUMN + 2]) == (13, (0, 1, 0))

    found = array_bench.read(FIXTURE.read_text())
    corner = spec.load(ROOT / "signoff" / "cim.limits.toml").corner("tt", 27)
    bits = [line[COLUMN] for line in array_bench.stored(cycles=CYCLE - 1)]
    deck = simulate.deck(column_read_deck(row, bits), corner)
    run = simulate.run(deck, tmp_path, {"cells.spice": ROOT / "build" / "extracted" / "cim_column.spice"})

    assert array_bench.bit(run.values["read_level"], corner.vdd) == array_bench.bit(found.dout[(CYCLE, COLUMN)], corner.vdd) == 1
    assert array_bench.bit(found.dout[(CYCLE, COLUMN - 1)], corner.vdd) == 0
    assert run.values["read_access"] == pytest.approx(found.access[(CYCLE, COLUMN)], rel=0.05)


def test_post_command_prints_the_figures_and_names_the_miss(tmp_path, monkeypatch, capsys):
    from copcolumnsizer import cli

    (tmp_path / "run.log").write_text("\n".join(flip(clean_lines(), 14, 2)) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert cli.main(["post", "array_pattern"]) == 0
    printed = capsys.readouterr().out.split("\n")
    assert "array_pattern miss: cycle 14 row 2 column 2: DOUT 1.200 V, stored 0" in printed
    assert "errors = 1" in printed and "wrong_bits = 1" in printed


def test_post_command_fails_on_a_garbled_log(tmp_path, monkeypatch):
    from copcolumnsizer import cli

    (tmp_path / "run.log").write_text("\n".join(clean_lines() + ["array_pattern read 9 row 15"]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert cli.main(["post", "array_pattern"]) == 2
