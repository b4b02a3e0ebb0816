# ==============================================================================
# array_bench.py : write-and-read pattern deck of the array and its post script
# ==============================================================================

import re
from dataclasses import dataclass

from . import column_bench

ROWS = 16
COLUMNS = 8
TITLE = "* array_pattern : checkerboard and march over 16 cycles, then one compute read"

# Every cell holds 1 before the first cycle, as the .ic lines set it.
BACKGROUND = 1

# rows of each pattern, reads after every write and in falling row order
CHECKERBOARD_ROWS = (12, 13, 14, 15)
MARCH_ROWS = (0, 1, 2, 3)
READ_ORDER = (15, 14, 13, 12, 3, 2, 1, 0)

# X of the compute read, on march, background and checkerboard rows, so neighbouring columns count differently
COMPUTE_X = (0, 1, 4, 5, 6, 7, 12, 14)

# Phase lengths and edges in ps. A read holds PULSE for 5 ns, against the longest read access time of
# 2.95 ns that the bench found (sf 85 C). An evaluation precharges RBL and C_S for 4 ns, because a read
# of 1 leaves RBL at 0 V: with 0.6 ns the compute read came out 0.5 to 2.5 LSB high on the schematic.
EVALUATE_PS = 4700
PRECHARGE_PS = 4000
WRITE_PS = 2000
READ_PS = 6500
READ_PULSE_PS = 5000
EDGE_PS = 20
PULSE_EDGE_PS = 10
SETTLE_PS = 200
STEP_PS = 10

# A DOUT level between these fractions of VDD is no logic value, so such a read counts as wrong.
LOW, HIGH = 0.2, 0.8


class PatternError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Program
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Cycle:
    """One cycle: a row written with word where enable (every column when empty) raises WE, or a row read
    through its X alone."""
    kind: str
    row: int
    word: tuple = ()
    enable: tuple = ()


@dataclass(frozen=True)
class Evaluation:
    """A compute evaluation with X high on the rows listed."""
    name: str
    rows: tuple


def checkerboard(row):
    return tuple((row + column) % 2 for column in range(COLUMNS))


def march(row):
    """A pair of ones that moves two columns on with each row."""
    return tuple(int(column // 2 == row % (COLUMNS // 2)) for column in range(COLUMNS))


PROGRAM = ([Cycle("write", row, checkerboard(row)) for row in CHECKERBOARD_ROWS]
           + [Cycle("write", row, march(row)) for row in MARCH_ROWS]
           + [Cycle("read", row) for row in READ_ORDER])

# VOUT with X all 0 and with X all 1 on the background give each column's VOUT(0) and LSB before the cycles.
EVALUATIONS = {"zero": Evaluation("zero", ()), "full": Evaluation("full", tuple(range(ROWS))),
               "compute": Evaluation("compute", COMPUTE_X)}
PHASES = [EVALUATIONS["zero"], EVALUATIONS["full"], *PROGRAM, EVALUATIONS["compute"]]


def stored(program=PROGRAM, cycles=None):
    """The array's bits [row][column] after the first cycles of program (all of them when None)."""
    bits = [[BACKGROUND] * COLUMNS for _ in range(ROWS)]
    for cycle in program[:cycles]:
        if cycle.kind == "write":
            bits[cycle.row] = list(cycle.word)
    return bits


def expected_reads(program=PROGRAM):
    """{cycle number: (row, word)} of every read, the cycles numbered from 1."""
    found = {}
    for index, cycle in enumerate(program):
        if cycle.kind == "read":
            found[index + 1] = (cycle.row, tuple(stored(program, index)[cycle.row]))
    return found


def counts(bits, rows):
    """The products that each column sums with X high on rows."""
    return [sum(bits[row][column] for row in rows) for column in range(COLUMNS)]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

class Waveform:
    """A digital input as a list of (time ps, level 0 or 1), written as a PWL source with finite edges."""

    def __init__(self, start=0, edge=EDGE_PS):
        self.changes = [(0, start)]
        self.edge = edge

    def at(self, time, level):
        last_time, last_level = self.changes[-1]
        if level == last_level:
            return
        if time < last_time + self.edge:
            raise PatternError(f"a change at {time} ps comes before the previous edge ends")
        self.changes.append((time, level))

    def inverse(self):
        other = Waveform(1 - self.changes[0][1], self.edge)
        other.changes += [(time, 1 - level) for time, level in self.changes[1:]]
        return other

    def pwl(self):
        points = [f"0 {{{self.changes[0][1]} * vdd}}"]
        for (time, level), (_, before) in zip(self.changes[1:], self.changes):
            points.append(f"{time}p {{{before} * vdd}} {time + self.edge}p {{{level} * vdd}}")
        return "pwl(" + " ".join(points) + ")"


@dataclass
class Timing:
    """Start of each phase and the moments that the measures read, in ps."""
    starts: list
    stop: int
    samples: dict
    pulses: dict


def schedule(t_pulse_ps, phases=PHASES, columns=COLUMNS, start_ps=0, read_pulse_ps=READ_PULSE_PS, read_ps=READ_PS):
    """The waveform of every input and the timing of each phase, the first starting at start_ps."""
    signals = {"pulse": Waveform(edge=PULSE_EDGE_PS), "sample": Waveform(1), "pre_n": Waveform()}
    for row in range(ROWS):
        signals[f"x{row}"], signals[f"wwl{row}"] = Waveform(), Waveform()
    for column in range(columns):
        signals[f"din{column}"], signals[f"we{column}"] = Waveform(), Waveform()

    time, starts, samples, pulses = start_ps, [], {}, {}
    for index, phase in enumerate(phases):
        starts.append(time)
        if isinstance(phase, Evaluation):
            # precharge with the switch closed, pulse, settle, and SAMPLE falls to hold VOUT
            signals["sample"].at(time, 1)
            signals["pre_n"].at(time, 0)
            for row in phase.rows:
                signals[f"x{row}"].at(time + 100, 1)
            signals["pre_n"].at(time + PRECHARGE_PS, 1)
            rise = time + PRECHARGE_PS + 100
            signals["pulse"].at(rise, 1)
            signals["pulse"].at(rise + t_pulse_ps, 0)
            sample = rise + t_pulse_ps + SETTLE_PS
            signals["sample"].at(sample, 0)
            samples[index] = sample + 60
            for row in phase.rows:
                signals[f"x{row}"].at(sample + 100, 0)
            time += EVALUATE_PS
        elif phase.kind == "write":
            signals["pre_n"].at(time, 0)
            for column in range(columns):
                signals[f"din{column}"].at(time, phase.word[column])
                signals[f"we{column}"].at(time, phase.enable[column] if phase.enable else 1)
            signals[f"wwl{phase.row}"].at(time + 300, 1)
            signals[f"wwl{phase.row}"].at(time + 1500, 0)
            for column in range(columns):
                signals[f"we{column}"].at(time + 1700, 0)
            time += WRITE_PS
        else:
            signals["pre_n"].at(time, 0)
            signals[f"x{phase.row}"].at(time + 400, 1)
            signals["pre_n"].at(time + 1000, 1)
            rise = time + 1100
            signals["pulse"].at(rise, 1)
            signals["pulse"].at(rise + read_pulse_ps, 0)
            pulses[index] = rise
            samples[index] = rise + read_pulse_ps - 100
            signals[f"x{phase.row}"].at(rise + read_pulse_ps + 200, 0)
            time += read_ps
    signals["sample_n"] = signals["sample"].inverse()
    return signals, Timing(starts, time, samples, pulses)


def _ports():
    rows = lambda name: [f"{name}{row}" for row in reversed(range(ROWS))]
    columns = lambda name: [f"{name}{column}" for column in reversed(range(COLUMNS))]
    return " ".join([*rows("x"), "pulse", *rows("wwl"), *columns("din"), *columns("we"), "pre_n", "sample", "sample_n",
                     *columns("vout"), *columns("dout"), "vdd", "0"])


def _background():
    lines = []
    for column in range(COLUMNS):
        for row in range(ROWS):
            cell = f"xdut.xcol_{column}.xrow_{row}"
            lines.append(f".ic v({cell}.q)={{{BACKGROUND} * vdd}} v({cell}.qb)={{{1 - BACKGROUND} * vdd}}")
    return lines


def _measures(phases, timing, prefix="array_pattern", columns=COLUMNS):
    """Control lines: VOUT of each evaluation, DOUT of each read and its access time where it reads 1."""
    lines = ["let half = 0.5 * v(vdd)[0]"]
    cycle = 0
    for index, phase in enumerate(phases):
        if isinstance(phase, Evaluation):
            for column in range(columns):
                name = f"vout_{phase.name}_{column}"
                lines += [f"meas tran {name} find v(vout{column}) at={timing.samples[index]}p",
                          f'echo "{prefix} evaluate {phase.name} column {column} vout $&{name}"']
            continue
        cycle += 1
        if phase.kind != "read":
            continue
        before = timing.pulses[index] - 50
        for column in range(columns):
            start, level, access = (f"{name}_{cycle}_{column}" for name in ("start", "dout", "access"))
            lines += [f"meas tran {start} find v(dout{column}) at={before}p",
                      f"meas tran {level} find v(dout{column}) at={timing.samples[index]}p",
                      f'echo "{prefix} read {cycle} row {phase.row} column {column} start $&{start} dout $&{level}"',
                      f"if {level} > half",
                      f"  if {start} < half",
                      f"    meas tran {access} trig v(pulse) val=$&half td={before}p rise=1 "
                      f"targ v(dout{column}) val=$&half td={before}p rise=1",
                      f'    echo "{prefix} access {cycle} column {column} $&{access}"',
                      "  end",
                      "end"]
    return lines


def deck(column, phases=PHASES, title=TITLE):
    """The array_pattern deck for the [column] table's compute pulse."""
    signals, timing = schedule(column["t_pulse_ps"], phases)
    lines = [title, f"* written by copcolumnsizer.array_bench for a {column['t_pulse_ps']:g} ps compute pulse", "",
             f"xdut {_ports()} cim_array16x8", "", "* background", *_background(), "", "* supply and inputs",
             "vvdd vdd 0 {vdd}"]
    for name, waveform in signals.items():
        lines.append(f"v{name} {name} 0 {waveform.pwl()}")
    lines += ["", ".control", f"tran {STEP_PS}p {timing.stop}p", *_measures(phases, timing), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

_NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


@dataclass
class Log:
    vout: dict
    start: dict
    dout: dict
    rows: dict
    access: dict


def _store(found, key, value, line):
    if key in found:
        raise PatternError(f"a second value for {key} in {line!r}")
    found[key] = value


def read(log, prefix="array_pattern"):
    """VOUT of each evaluation by (name, column), DOUT before the pulse and at its end and the row of each read
    by (cycle, column), and the access time in s of each read that rose, from the deck's log. Lines may come in
    any order."""
    evaluate = re.compile(rf"^{prefix} evaluate (\w+) column (\d+) vout {_NUMBER}$")
    reading = re.compile(rf"^{prefix} read (\d+) row (\d+) column (\d+) start {_NUMBER} dout {_NUMBER}$")
    timed = re.compile(rf"^{prefix} access (\d+) column (\d+) {_NUMBER}$")
    vout, start, dout, rows, access = {}, {}, {}, {}, {}
    for line in log.split("\n"):
        line = line.strip()
        if not line.startswith(prefix):
            continue
        if match := evaluate.match(line):
            _store(vout, (match[1], int(match[2])), float(match[3]), line)
        elif match := reading.match(line):
            key = (int(match[1]), int(match[3]))
            _store(dout, key, float(match[5]), line)
            start[key] = float(match[4])
            rows[key] = int(match[2])
        elif match := timed.match(line):
            _store(access, (int(match[1]), int(match[2])), float(match[3]), line)
        else:
            raise PatternError(f"cannot read the line {line!r}")
    return Log(vout, start, dout, rows, access)


def bit(level, vdd):
    """1 or 0 for a DOUT level, None between the two bands."""
    if level >= HIGH * vdd:
        return 1
    if level <= LOW * vdd:
        return 0
    return None


def judge(log, vdd, program=PROGRAM):
    """Figures of one run: errors (wrong bits and wrong counts), the longest read access time and the misses."""
    found = read(log)
    misses, access = [], []

    # reads
    for cycle, (row, word) in expected_reads(program).items():
        for column in range(COLUMNS):
            key = (cycle, column)
            if key not in found.dout:
                raise PatternError(f"the log has no read of column {column} in cycle {cycle}")
            if found.rows[key] != row:
                raise PatternError(f"cycle {cycle} read row {found.rows[key]}, not row {row}")
            start, level = found.start[key], found.dout[key]

            # the deck times a read that rose from below half VDD to above it
            if (start < vdd / 2 < level) != (key in found.access):
                raise PatternError(f"cycle {cycle}, column {column}: DOUT {start:.3f} V to {level:.3f} V does not agree "
                                   f"with {'an' if key in found.access else 'no'} access time")
            if bit(start, vdd) != 0:
                misses.append(f"cycle {cycle} row {row} column {column}: DOUT {start:.3f} V before the pulse, so RBL "
                              "was not precharged")
            elif bit(level, vdd) != word[column]:
                misses.append(f"cycle {cycle} row {row} column {column}: DOUT {level:.3f} V, stored {word[column]}")
            elif word[column] == 1:
                access.append(found.access[key])
    made = {(cycle, column) for cycle in expected_reads(program) for column in range(COLUMNS)}
    extra = sorted(set(found.dout) - made) + sorted(set(found.access) - made)
    if extra:
        raise PatternError(f"the log has reads that the program does not make: {extra}")
    evaluations = sorted(set(found.vout) - {(name, column) for name in EVALUATIONS for column in range(COLUMNS)})
    if evaluations:
        raise PatternError(f"the log has evaluations that the deck does not make: {evaluations}")

    # compute read against VOUT(0) and the LSB of each column
    expected = counts(stored(program), COMPUTE_X)
    worst = 0.0
    for column in range(COLUMNS):
        try:
            zero, full, compute = (found.vout[(name, column)] for name in ("zero", "full", "compute"))
        except KeyError as missing:
            raise PatternError(f"the log has no VOUT of the {missing.args[0][0]} evaluation in column {column}") from None
        lsb = (zero - full) / ROWS
        error = abs((zero - compute) / lsb - expected[column]) if lsb > 0 else float("inf")
        worst = max(worst, error)
        if error > 0.5:
            misses.append(f"compute read column {column}: {1000 * (zero - compute):.2f} mV against "
                          f"{expected[column]} LSB of {1000 * lsb:.2f} mV")

    reads = sum(1 for miss in misses if not miss.startswith("compute"))
    figures = {"errors": len(misses), "wrong_bits": reads, "wrong_counts": len(misses) - reads,
               "count_error_lsb": worst}
    if access:
        figures["access_ns"] = 1e9 * max(access)
    return figures, misses


def post(folder, vdd):
    return judge(column_bench.run_log(folder, PatternError), vdd)
