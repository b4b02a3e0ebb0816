# ==============================================================================
# test_characterise.py : the read-timing characteriser's walk, decks and judges
# ==============================================================================

import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import ROOT
from copcolumnsizer import characterise, liberty, simulate, spec
from copcolumnsizer.characterise import CharacteriseError
from copcolumnsizer.liberty import INPUTS
from copcolumnsizer.simulate import Run

VDD = 1.2
PS, NS = 1e-12, 1e-9


def config(tmp_path, vectors='["SAMPLE_N=1 WE=1 DIN=1 WWL_15=1", "WWL_15=0 X_15=1 PRE_N=1", "PULSE=1"]', step="30"):
    path = tmp_path / "read.toml"
    path.write_text(f'[[cell]]\nname = "cim_column"\nstep_ns = {step}\nvectors = {vectors}\n')
    return path


# ------------------------------------------------------------------------------
# Walk
# ------------------------------------------------------------------------------

def test_walk_of_the_configuration_reads_row_15_after_its_write():
    walk = characterise.read_walk(ROOT / characterise.CONFIG)
    assert walk.step == pytest.approx(30 * NS)
    read = walk.event("PULSE", 1)
    assert walk.row(read) == 15 and walk.vectors[read]["SAMPLE"] == 0 and walk.vectors[read]["SAMPLE_N"] == 1
    assert walk.moved(walk.event("PRE_N", 0, read)) == ["PRE_N"]


def test_walk_levels_carry_over_and_start_at_zero(tmp_path):
    walk = characterise.read_walk(config(tmp_path))
    assert walk.vectors[0]["PULSE"] == 0 and walk.vectors[0]["WE"] == 1
    assert walk.vectors[2]["WE"] == 1 and walk.vectors[2]["WWL_15"] == 0
    assert walk.moved(1) == ["PRE_N", "WWL_15", "X_15"]


def test_walk_quick_slew_follows_the_step(tmp_path):
    assert characterise.read_walk(config(tmp_path, step="30")).quick == pytest.approx(150 * PS)
    assert characterise.read_walk(config(tmp_path, step="4")).quick == pytest.approx(50 * PS)


def test_walk_moved_to_another_row_swaps_x_and_wwl(tmp_path):
    walk = characterise.read_walk(config(tmp_path)).moved_to(15, 3)
    assert walk.row(2) == 3 and walk.vectors[0]["WWL_3"] == 1 and walk.vectors[0]["WWL_15"] == 0


@pytest.mark.parametrize("vectors, message", [
    ('["PULSE=2"]', "PIN=0 or PIN=1"),
    ('["FOO=1"]', "PIN=0 or PIN=1"),
    ("[]", "no vectors"),
])
def test_walk_refuses_a_bad_vector_list(tmp_path, vectors, message):
    with pytest.raises(CharacteriseError, match=message):
        characterise.read_walk(config(tmp_path, vectors))


def test_walk_refuses_garbled_or_missing_configuration(tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[cell]\nname = ")
    with pytest.raises(CharacteriseError, match="not valid TOML"):
        characterise.read_walk(garbled)
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.read_walk(tmp_path / "absent.toml")


def test_event_that_is_not_there_fails(tmp_path):
    walk = characterise.read_walk(config(tmp_path))
    with pytest.raises(CharacteriseError, match="PRE_N alone"):
        walk.event("PRE_N", 0, 2)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_pwl_turns_over_at_each_edge_centred_on_its_half_swing():
    text = characterise.pwl(0, [(1 * NS, 60 * PS), (2 * NS, 60 * PS)], VDD)
    points = [float(word) for word in text[4:-1].split()]
    times, volts = points[0::2], points[1::2]
    # a 60 ps slew from 20 to 80% is a 100 ps ramp
    assert times[1:5] == pytest.approx([0.95 * NS, 1.05 * NS, 1.95 * NS, 2.05 * NS])
    assert volts[:6] == [0, 0, VDD, VDD, 0, 0]


def test_pwl_refuses_overlapping_edges():
    with pytest.raises(CharacteriseError, match="overlaps"):
        characterise.pwl(0, [(1 * NS, 60 * PS), (1.05 * NS, 60 * PS)], VDD)


def test_solvable_raises_resistors_below_the_rigs_least():
    text = "R1 a b 0.0499\nR2 a c 0.05\nR3 c d 12.5\nRx#1 e f 1m\nR5 g h 0\n"
    lines = characterise.solvable(text).split("\n")
    assert lines[0] == "R1 a b 0.05" and lines[1] == "R2 a c 0.05" and lines[2] == "R3 c d 12.5"
    assert lines[3] == "Rx_h1 e f 0.05" and lines[4] == "R5 g h 0"


def test_ports_must_be_those_of_the_column():
    with pytest.raises(CharacteriseError, match="ports"):
        characterise.ports(".subckt cim_column A B VDD VSS\n.ends\n")
    with pytest.raises(CharacteriseError, match="no .subckt"):
        characterise.ports(".subckt other A\n.ends\n")


def test_ports_read_continued_lines():
    names = " ".join(INPUTS[:20]) + "\n+ " + " ".join(INPUTS[20:] + ["VOUT", "DOUT", "VDD", "VSS"])
    assert len(characterise.ports(f".subckt cim_column {names}\n.ends\n")) == len(INPUTS) + 4


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def test_measures_missing_or_not_a_number_fail(tmp_path):
    run = Run(tmp_path, "", {"dout_cross": 1e-9, "dout_low": float("nan")})
    assert characterise.measures(run, ["dout_cross"]) == {"dout_cross": 1e-9}
    with pytest.raises(CharacteriseError, match="no dout_high"):
        characterise.measures(run, ["dout_high"])
    with pytest.raises(CharacteriseError, match="no dout_low"):
        characterise.measures(run, ["dout_low"])


def test_a_failed_measure_fails_the_run(tmp_path):
    log = "dout_cross          =  6.35e-08\n meas tran dout_low when v(dout)=0.24 rise=1 from=6e-08 failed!\n"
    assert simulate.errors(log)
    assert "dout_low" not in simulate.values(log)


def test_edge_figures_take_delay_from_the_event_and_slew_from_20_to_80(tmp_path):
    run = Run(tmp_path, "", {"dout_cross": 63.5 * NS, "dout_low": 63.25 * NS, "dout_high": 63.7 * NS})
    delay, slew = characterise.edge_figures(run, "dout", 60.1 * NS)
    assert delay == pytest.approx(3.4 * NS) and slew == pytest.approx(0.45 * NS)


def test_wave_reads_columns_and_refuses_a_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 0 1.2\n1e-9 0.6 1.2\n2e-9 1.2 1.2\n")
    time, columns = characterise.wave(good, ["dout", "pulse"])
    assert list(time) == [0, 1e-9, 2e-9] and columns["dout"][1] == 0.6
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 1.2\n1e-9 x 1.2\n")
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.wave(garbled, ["dout", "pulse"])
    with pytest.raises(CharacteriseError, match="columns"):
        characterise.wave(good, ["dout"])
    single = tmp_path / "single.txt"
    single.write_text("0 0 1.2\n")
    with pytest.raises(CharacteriseError, match="1 rows"):
        characterise.wave(single, ["dout", "pulse"])
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("1e-9 0 1.2\n0 0.6 1.2\n")
    with pytest.raises(CharacteriseError, match="forward"):
        characterise.wave(backwards, ["dout", "pulse"])
    with pytest.raises(CharacteriseError, match="cannot read"):
        characterise.wave(tmp_path / "absent.txt", ["dout", "pulse"])


def test_crossing_in_each_sense_and_after_a_time():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.2, 0.0, 1.2, 1.2])
    assert characterise.crossing(time, volts, 0.6, True) == pytest.approx(0.5)
    assert characterise.crossing(time, volts, 0.6, False) == pytest.approx(1.5)
    assert characterise.crossing(time, volts, 0.6, True, after=1.0) == pytest.approx(2.5)
    assert characterise.crossing(time, volts, 1.3, True) is None


# ------------------------------------------------------------------------------
# Judges
# ------------------------------------------------------------------------------

HIGH, LOW = 0.88, 1.20          # code 16 and code 0, so an LSB of 20 mV


@pytest.mark.parametrize("kind, vout, holds", [
    ("rise", HIGH + 0.0999 * 0.02, True),
    ("rise", HIGH + 0.1001 * 0.02, False),
    ("rise", HIGH - 0.1001 * 0.02, False),
    ("fall", LOW - 0.0999 * 0.02, True),
    ("fall", LOW - 0.1001 * 0.02, False),
])
def test_setup_tolerance_just_within_and_just_past(kind, vout, holds):
    assert characterise.setup_holds(characterise.setup_error(kind, vout, HIGH, LOW)) is holds


def test_setup_error_signs_lost_and_added_charge_as_positive():
    assert characterise.setup_error("rise", HIGH + 0.01, HIGH, LOW) == pytest.approx(0.5)
    assert characterise.setup_error("fall", LOW - 0.01, HIGH, LOW) == pytest.approx(0.5)


def test_setup_error_without_an_lsb_fails():
    with pytest.raises(CharacteriseError, match="LSB"):
        characterise.setup_error("rise", 1.0, 1.2, 1.2)
    with pytest.raises(CharacteriseError, match="LSB"):
        characterise.setup_error("rise", 1.0, 1.2, 0.9)


def read_wave(cross, end):
    time = np.array([0.0, 1 * NS, cross - 0.1 * NS, cross + 0.1 * NS, 20 * NS])
    return time, np.array([0.0, 0.0, 0.5, 0.7, end])


@pytest.mark.parametrize("cross, end, right", [
    (3.4 * 1.0099 * NS, 1.2, True),
    (3.4 * 1.0101 * NS, 1.2, False),
    (3.0 * NS, 0.8 * VDD + 1e-4, True),
    (3.0 * NS, 0.8 * VDD - 1e-4, False),
])
def test_read_push_out_and_final_level_just_within_and_just_past(cross, end, right):
    time, dout = read_wave(cross, end)
    assert characterise.read_right(time, dout, 0.0, 3.4 * NS, VDD) is right


def test_read_without_a_dout_edge_is_wrong():
    time = np.array([0.0, 10 * NS])
    assert not characterise.read_right(time, np.array([0.0, 0.1]), 0.0, 3.4 * NS, VDD)


@pytest.mark.parametrize("peak, right", [(0.2 * VDD - 1e-4, True), (0.2 * VDD + 1e-4, False)])
def test_read_of_zero_just_within_and_just_past_a_valid_zero(peak, right):
    time = np.array([0.0, 0.5 * NS, characterise.READ_PULSE, 5 * NS, 10 * NS])
    dout = np.array([0.0, 0.6, 0.0, peak, 0.01])
    assert characterise.read_undisturbed(time, dout, VDD) is right


def test_read_of_zero_looks_only_after_the_pulse():
    time = np.array([0.0, 0.5 * NS, characterise.READ_PULSE, 5 * NS])
    assert characterise.read_undisturbed(time, np.array([0.0, 1.2, 0.1, 0.1]), VDD)


def test_reference_read_delay_and_a_reference_without_an_edge():
    time = np.array([0.0, characterise.READ_PULSE, characterise.READ_PULSE + 3 * NS, characterise.READ_PULSE + 4 * NS])
    assert characterise.read_delay(time, np.array([0.0, 0.0, 0.0, 1.2]), VDD) == pytest.approx(3.5 * NS)
    with pytest.raises(CharacteriseError, match="never turns DOUT over"):
        characterise.read_delay(time, np.array([0.0, 0.0, 0.0, 0.5]), VDD)


@pytest.mark.parametrize("bit, q, qb, right", [
    (1, 0.8 * VDD + 1e-4, 0.0, True),
    (1, 0.8 * VDD - 1e-4, 0.0, False),
    (0, 0.0, 0.8 * VDD + 1e-4, True),
    (0, 0.8 * VDD + 1e-4, 0.0, False),
])
def test_write_just_within_and_just_past(bit, q, qb, right):
    assert characterise.write_right(bit, q, qb, VDD) is right


def test_bisect_finds_the_least_value_that_holds():
    found = characterise.bisect(lambda x: x >= 12.34e-12, 300e-12, -150e-12, 0.1e-12, "a step")
    assert 12.34e-12 <= found <= 12.44e-12


def test_bisect_refuses_a_bracket_that_does_not_hold_or_does_not_fail():
    with pytest.raises(CharacteriseError, match="fails even"):
        characterise.bisect(lambda x: False, 1.0, 0.0, 0.1, "a check")
    with pytest.raises(CharacteriseError, match="still holds"):
        characterise.bisect(lambda x: True, 1.0, 0.0, 0.1, "a check")


def test_round_up_keeps_a_value_on_the_grid_and_raises_one_off_it():
    assert characterise.round_up(61e-12, 1e-12) == pytest.approx(61e-12)
    assert characterise.round_up(61.2e-12, 1e-12) == pytest.approx(62e-12)
    assert characterise.round_up(-4.25e-12, 0.1e-12) == pytest.approx(-4.2e-12)


def test_settled_value_is_rounded_up_and_raised_until_its_own_run_holds():
    runs = []

    def holds(value):
        runs.append(round(value * 1e12, 3))
        return value >= 437e-12 and round(value * 1e12) != 440

    assert characterise.settled(holds, 434.6e-12, 5e-12, "a setup") == pytest.approx(445e-12)
    assert runs == [435.0, 440.0, 445.0]
    assert characterise.settled(lambda value: True, 12.0e-12, 1e-12, "a setup") == pytest.approx(12e-12)


def test_settled_value_that_never_holds_fails():
    with pytest.raises(CharacteriseError, match="does not hold"):
        characterise.settled(lambda value: False, 1e-12, 1e-12, "a width")


def test_slowest_row_in_either_order():
    assert characterise.slowest({0: 3.39e-9, 15: 3.42e-9}) == (15, 3.42e-9)
    assert characterise.slowest({15: 3.42e-9, 0: 3.39e-9}) == (15, 3.42e-9)
    assert characterise.slowest({4: 3.4e-9, 2: 3.4e-9})[0] == 2
    with pytest.raises(CharacteriseError):
        characterise.slowest({})


def test_widest_write_in_either_order():
    assert characterise.widest({0: 40e-12, 1: 55e-12}) == 55e-12
    assert characterise.widest({1: 55e-12, 0: 40e-12}) == 55e-12
    with pytest.raises(CharacteriseError):
        characterise.widest({})


def test_capacitance_is_the_mean_charge_of_both_edges_over_the_swing(tmp_path):
    values = {f"q_{characterise.node(pin)}_{label}": charge for pin in INPUTS for label, charge in (("a", -6e-15), ("b", 4.8e-15))}
    found = characterise.capacitances(Run(tmp_path, "", values), VDD)
    assert found["PULSE"] == pytest.approx(4.5e-15)
    del values["q_pre_n_b"]
    with pytest.raises(CharacteriseError, match="q_pre_n_b"):
        characterise.capacitances(Run(tmp_path, "", values), VDD)


def arc_tables(delay, transition):
    table = lambda value: liberty.Table([10 * PS, 200 * PS], [1e-15, 20e-15], [[value, 2 * value], [value, 2 * value]])
    return SimpleNamespace(read_delay=table(delay), read_transition=table(transition),
                           clear_delay=table(0.4 * NS), clear_transition=table(0.1 * NS))


def test_step_fits_just_within_and_just_past():
    # at 20 fF: 4 x 2 x 3.5 ns and 5 x 2 x 0.199 ns = 29.99 ns, then 30.01 ns
    characterise.step_fits(arc_tables(3.5 * NS, 0.199 * NS), 30 * NS)
    with pytest.raises(CharacteriseError, match="past step_ns"):
        characterise.step_fits(arc_tables(3.5 * NS, 0.201 * NS), 30 * NS)


def test_chosen_corners_keep_the_limits_order_and_refuse_an_unknown_name():
    limits = ROOT / characterise.LIMITS
    assert [corner.name for corner in characterise.chosen_corners(limits)] == ["tt", "ss", "ff", "sf", "fs"]
    assert [corner.name for corner in characterise.chosen_corners(limits, ["fs", "tt"])] == ["tt", "fs"]
    with pytest.raises(CharacteriseError, match="no corner nocorner"):
        characterise.chosen_corners(limits, ["tt", "nocorner"])


def test_lef_area_of_the_column():
    assert characterise.lef_area(ROOT / "views" / "lef" / "cim_column.lef") == pytest.approx(7.215 * 59.345)


def test_lef_without_a_size_fails(tmp_path):
    path = tmp_path / "bare.lef"
    path.write_text("MACRO cim_column\nEND cim_column\n")
    with pytest.raises(CharacteriseError, match="SIZE"):
        characterise.lef_area(path)


# ------------------------------------------------------------------------------
# One delay against a second reading of its waveform
# ------------------------------------------------------------------------------

def half_swing_time(time, volts, level, after):
    """Second reading: the last sample below level and the first at or above it after `after`, joined by a line."""
    later = np.flatnonzero((time > after) & (volts >= level))
    first = int(later[0])
    return float(np.interp(level, volts[first - 1:first + 1], time[first - 1:first + 1]))


@pytest.fixture(scope="module")
def schematic_read(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    netlist = ROOT / "build" / "netlist" / "cim_column.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make views first")
    work = tmp_path_factory.mktemp("read")
    corner = spec.load(ROOT / characterise.LIMITS).corner("tt")
    walk = characterise.read_walk(ROOT / characterise.CONFIG)
    target, port_list = characterise.netlist_for(netlist, work)
    setup = characterise.Setup(corner, walk, target, port_list, 145e-12, work)
    index = walk.event("PULSE", 1)
    deck, event = characterise.arc_trial(setup, index, 50e-12, 2e-15)
    run = characterise.run(deck, setup.folder("read"), setup.files())
    return run, event, corner


def test_one_read_delay_equals_a_second_reading_of_its_waveform(schematic_read):
    run, event, corner = schematic_read
    delay, slew = characterise.edge_figures(run, "dout", event)
    data = np.loadtxt(Path(run.folder) / "wave.txt")
    time, dout, pulse = data[:, 0], data[:, 1], data[:, 2]
    rise = half_swing_time(time, pulse, corner.vdd / 2, 0.0)
    second = half_swing_time(time, dout, corner.vdd / 2, rise) - rise
    assert rise == pytest.approx(event, abs=0.5e-12)
    assert delay == pytest.approx(second, abs=1e-12)
    # a read of a stored 1 takes nanoseconds through one stack on the RBL plate, and DOUT rises
    assert 1e-9 < delay < 10e-9 and dout[-1] > 0.9 * corner.vdd and 50e-12 < slew < 2e-9
