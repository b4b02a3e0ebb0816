# ==============================================================================
# characterise.py : read timing of the extracted column at each Liberty corner
# ==============================================================================

import math
import re
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from . import liberty, simulate, sizes, spec
from .liberty import CELL, INPUTS, NS, ROWS, Table

CONFIG = "signoff/cim_read.toml"
LIMITS = "signoff/cim_read.limits.toml"

# Grids of the tables
READ_SLEWS = (10e-12, 25e-12, 50e-12, 100e-12, 200e-12)
LOADS = (1e-15, 2e-15, 5e-15, 10e-15, 20e-15)
SETUP_SLEWS = (10e-12, 100e-12)

# The point at which the rows are compared and the read pulse is found, and the write pulse's edges
MIDDLE_SLEW = 50e-12
MIDDLE_LOAD = 2e-15
WRITE_SLEW = 10e-12

# An evaluation with X moving at its setup to PRE_N may differ from one with X settled by this much at code 16.
# It keeps the nearest-LSB count of column_verilog, whose least margin was 0.167 LSB (fs 27 C).
SETUP_TOLERANCE_LSB = 0.1

# A read is right when DOUT reaches a valid 1 with its delay pushed out by no more than this share.
PUSH_OUT = 0.01

# Valid levels, in parts of VDD, as array_pattern reads DOUT and as a written latch must stand
HIGH_LEVEL = 0.8

# Bisection ends below this
WIDTH_RESOLUTION = 1e-12

# A constraint's short case, as the constraint test runs it
SHORT_SHARE = 0.3

# The rig's own: 20 to 80% slews, straight ramps, and signoff's transient options for its models checks
RAMP_PER_SLEW = 100 / (liberty.SLEW_UPPER_PCT - liberty.SLEW_LOWER_PCT)
RIG_OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
RIG_POINTS = 20
RIG_LEAST_OHMS = 0.05
# Evaluations read VOUT to a few microvolts, so they run with a tight tolerance.
FINE_OPTIONS = "klu reltol=1e-5"
WRITE_OPTIONS = "klu reltol=1e-4"


class CharacteriseError(RuntimeError):
    pass


_cpu = {"s": 0.0, "runs": 0}
_cpu_lock = threading.Lock()


def run(deck, folder, files):
    """One ngspice run through the project's runner, its CPU time counted."""
    done = simulate.run(deck, folder, files)
    with _cpu_lock:
        _cpu["s"] += done.cpu_s
        _cpu["runs"] += 1
    return done


def cpu_seconds():
    with _cpu_lock:
        return _cpu["s"], _cpu["runs"]


# ------------------------------------------------------------------------------
# Walk: the configured vectors, as signoff's models checks apply them
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Walk:
    vectors: tuple      # levels of every input after each vector
    step: float

    @property
    def quick(self):
        """The slew of edges that lead up to a measured one, as signoff's rig takes it."""
        return max(50e-12, self.step / 200)

    def moved(self, index):
        before, after = self.vectors[index - 1], self.vectors[index]
        return sorted(pin for pin in INPUTS if before[pin] != after[pin])

    def event(self, pin, level, after=0):
        """The first vector after `after` that moves pin alone to level."""
        for index in range(max(after, 0) + 1, len(self.vectors)):
            if self.moved(index) == [pin] and self.vectors[index][pin] == level:
                return index
        raise CharacteriseError(f"no vector moves {pin} alone to {level}")

    def row(self, index):
        rows = [row for row in range(ROWS) if self.vectors[index][f"X_{row}"]]
        if len(rows) != 1:
            raise CharacteriseError(f"vector {index} reads {len(rows)} rows")
        return rows[0]

    def moved_to(self, old, new):
        """The same vectors with row old's X and WWL given to row new."""
        names = {f"X_{old}": f"X_{new}", f"WWL_{old}": f"WWL_{new}", f"X_{new}": f"X_{old}", f"WWL_{new}": f"WWL_{old}"}
        return replace(self, vectors=tuple({names.get(pin, pin): level for pin, level in levels.items()}
                                           for levels in self.vectors))


def read_walk(config=CONFIG):
    """The vectors and step of cim_column in a signoff configuration."""
    try:
        table = tomllib.loads(Path(config).read_text())
    except OSError as problem:
        raise CharacteriseError(f"cannot read {config}: {problem.strerror}") from None
    except tomllib.TOMLDecodeError as problem:
        raise CharacteriseError(f"{config} is not valid TOML: {problem}") from None
    cells = [entry for entry in table.get("cell", []) if entry.get("name") == CELL]
    if len(cells) != 1 or not cells[0].get("vectors") or not cells[0].get("step_ns"):
        raise CharacteriseError(f"{config} gives {CELL} no vectors and step_ns")
    levels, vectors = dict.fromkeys(INPUTS, 0), []
    for row in cells[0]["vectors"]:
        for word in str(row).lstrip("?").replace(",", " ").split():
            pin, _, level = word.partition("=")
            if pin not in levels or level not in ("0", "1"):
                raise CharacteriseError(f"{config}: the vector word {word!r} is no PIN=0 or PIN=1 of {CELL}")
            levels[pin] = int(level)
        vectors.append(dict(levels))
    return Walk(tuple(vectors), float(cells[0]["step_ns"]) * NS)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def ramp(slew):
    return slew * RAMP_PER_SLEW


def node(port):
    return re.sub(r"\W", "_", port.lower())


def ports(netlist_text):
    match = re.search(rf"(?im)^\.subckt[ \t]+{CELL}\b([^\n]*(?:\n\+[^\n]*)*)", netlist_text)
    if not match:
        raise CharacteriseError(f"the netlist has no .subckt {CELL}")
    found = match[1].replace("\n+", " ").split()
    if set(INPUTS + ["DOUT", "VOUT", "VDD", "VSS"]) != set(found):
        raise CharacteriseError(f"the ports of {CELL} are {' '.join(found)}")
    return found


def solvable(text):
    """The netlist as signoff's models checks run it: no resistor below 0.05 ohm but a zero, which they leave, and no
    # in a node name."""
    def raise_small(match):
        value = _spice_number(match[2])
        return f"{match[1]}{RIG_LEAST_OHMS}" if value and value < RIG_LEAST_OHMS else match[0]

    text = re.sub(r"(?im)^(r\S* +\S+ +\S+ +)(\S+)", raise_small, text)
    return text.replace("#", "_h")


_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", word.lower())
    return float(match[1]) * _SUFFIX.get(match[2], 1) if match else None


def pwl(start, edges, vdd):
    """A source that starts at level start and turns over at each (time at half swing, slew)."""
    points, level = [(0.0, start * vdd)], start
    for time, slew in sorted(edges):
        half = ramp(slew) / 2
        if time - half <= points[-1][0]:
            raise CharacteriseError(f"an edge at {time * 1e12:.1f} ps overlaps the one before")
        points += [(time - half, level * vdd), (time + half, (1 - level) * vdd)]
        level = 1 - level
    points.append((1e-3, level * vdd))
    return "pwl(" + " ".join(f"{time:.12g} {volts:.6g}" for time, volts in points) + ")"


@dataclass
class Stimulus:
    start: dict                                  # level of every input at the operating point
    edges: dict = field(default_factory=dict)    # pin: [(time, slew)]

    def add(self, pin, time, slew):
        self.edges.setdefault(pin, []).append((time, slew))


def walk_stimulus(walk, upto):
    """Vectors 0 to upto - 1, each a step long, with the quick slew; the operating point is vector 0."""
    stimulus = Stimulus(dict(walk.vectors[0]))
    for index in range(1, upto):
        for pin in walk.moved(index):
            stimulus.add(pin, index * walk.step, walk.quick)
    return stimulus


def held(setup, ones):
    """Every latch at the operating point: rows in ones at 1, the rest at 0. A write of every row at once at
    the operating point is no start, since 16 latches holding 0 can pull WBL below the write driver (ss 85 C)."""
    vdd = setup.corner.vdd
    return [f".ic v(xdut.xrow_{row}_q)={vdd * (row in ones):g} v(xdut.xrow_{row}_qb)={vdd * (row not in ones):g}"
            for row in range(ROWS)]


def circuit(port_list, stimulus, vdd, load):
    lines = [f".include {CELL}.spice", f"xdut {' '.join(node(port) for port in port_list)} {CELL}",
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    lines += [f"v{node(pin)} {node(pin)} 0 {pwl(stimulus.start[pin], stimulus.edges.get(pin, []), vdd)}" for pin in INPUTS]
    lines.append(f"cload_dout dout 0 {load:.6g}")
    return lines


def rig_deck(title, port_list, stimulus, corner, load, watch, end, step, control):
    """A deck run as signoff's rig runs its trials: its options, time step and saved window."""
    longest = (end - watch) / RIG_POINTS
    abstol = MIDDLE_LOAD * corner.vdd / step / 1000
    lines = [title, *circuit(port_list, stimulus, corner.vdd, load), f".option {RIG_OPTIONS} abstol={abstol:.3g}",
             ".control", "set wr_singlescale", "save v(dout) v(pulse) v(pre_n)",
             f"tran {longest / 10:.6g} {end:.12g} {max(0.0, watch - longest):.12g} {longest:.6g}", *control,
             "wrdata wave.txt v(dout) v(pulse) v(pre_n)", ".endc"]
    return simulate.deck("\n".join(lines), corner, netlist=None)


# ------------------------------------------------------------------------------
# Measures
# ------------------------------------------------------------------------------

def measures(run, names):
    """The named figures of a run; a missing or unreadable one fails."""
    found = {}
    for name in names:
        value = run.values.get(name)
        if value is None or not math.isfinite(value):
            raise CharacteriseError(f"the run in {run.folder} printed no {name}")
        found[name] = value
    return found


def wave(path, columns):
    """Time and the named columns of an ngspice wrdata file written with wr_singlescale."""
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise CharacteriseError(f"cannot read the waveform {path}: {problem}") from None
    if data.shape[1] != 1 + len(columns) or data.shape[0] < 2 or not np.isfinite(data).all():
        raise CharacteriseError(f"the waveform {path} holds {data.shape[0]} rows of {data.shape[1]} columns, not at least 2 "
                                f"finite rows of {1 + len(columns)}")
    if (np.diff(data[:, 0]) <= 0).any():
        raise CharacteriseError(f"the waveform {path} does not run forward in time")
    return data[:, 0], dict(zip(columns, data[:, 1:].T))


def crossing(time, volts, level, rising, after=-math.inf):
    """The first time after `after` at which volts crosses level in the given sense, or None."""
    sign = 1 if rising else -1
    over = sign * (np.asarray(volts) - level)
    for at in range(len(time) - 1):
        if time[at + 1] <= after:
            continue
        if over[at] < 0 <= over[at + 1]:
            found = time[at] + (time[at + 1] - time[at]) * (-over[at]) / (over[at + 1] - over[at])
            if found >= after:
                return float(found)
    return None


def edge_lines(prefix, rising, vdd, after):
    """meas lines for an output edge's 50% crossing and its 20% and 80% points."""
    sense = "rise" if rising else "fall"
    lines = []
    for name, share in (("cross", 0.5), ("low", liberty.SLEW_LOWER_PCT / 100), ("high", liberty.SLEW_UPPER_PCT / 100)):
        lines.append(f"meas tran {prefix}_{name} when v(dout)={share * vdd:.6g} {sense}=1 from={after:.12g}")
    return lines


def edge_figures(run, prefix, event):
    found = measures(run, [f"{prefix}_cross", f"{prefix}_low", f"{prefix}_high"])
    return found[f"{prefix}_cross"] - event, abs(found[f"{prefix}_high"] - found[f"{prefix}_low"])


# ------------------------------------------------------------------------------
# Arc trials: the walk up to an event, then the event at a slew and a load
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Setup:
    """What every trial of one corner shares."""
    corner: object
    walk: Walk
    netlist: Path
    ports: tuple
    t_pulse: float
    base: Path

    def folder(self, *names):
        return self.base / self.corner.name / "_".join(names)

    def files(self):
        return {f"{CELL}.spice": self.netlist}


def arc_trial(setup, index, slew, load, walk=None, pulse_width=None):
    """(deck, event time) of the input change of vector index, after the walk up to it."""
    walk = walk or setup.walk
    stimulus = walk_stimulus(walk, index)
    watch = index * walk.step
    event = watch + ramp(slew)
    for pin in walk.moved(index):
        stimulus.add(pin, event, slew)
    if pulse_width is not None:
        stimulus.add("PULSE", event + pulse_width, slew)
    end = event + ramp(slew) + walk.step
    rising = walk.vectors[index]["PULSE"] == 1 and walk.moved(index) == ["PULSE"]
    control = edge_lines("dout", rising, setup.corner.vdd, event) if pulse_width is None else []
    title = f"* {CELL} {'read' if rising else 'precharge'} arc at {setup.corner.name}, slew {slew * 1e12:g} ps, load {load * 1e15:g} fF"
    return rig_deck(title, setup.ports, stimulus, setup.corner, load, watch, end, walk.step, control), event


def arc_point(setup, index, slew, load, name, walk=None):
    """(delay, transition) of DOUT at one point of an arc."""
    deck, event = arc_trial(setup, index, slew, load, walk)
    done = run(deck, setup.folder(name), setup.files())
    return edge_figures(done, "dout", event)


def arc_table(setup, pool, index, slews, loads, name):
    futures = {(i, j): pool.submit(arc_point, setup, index, slew, load, f"{name}_{i}_{j}")
               for i, slew in enumerate(slews) for j, load in enumerate(loads)}
    delay = [[futures[i, j].result()[0] for j in range(len(loads))] for i in range(len(slews))]
    transition = [[futures[i, j].result()[1] for j in range(len(loads))] for i in range(len(slews))]
    return Table(list(slews), list(loads), delay), Table(list(slews), list(loads), transition)


def slowest(delays):
    """(row, delay) of the largest delay of {row: delay}."""
    if not delays:
        raise CharacteriseError("no row was read")
    row = max(delays, key=lambda key: (delays[key], -key))
    return row, delays[row]


# ------------------------------------------------------------------------------
# Input capacitance: charge over swing of each input turned over at rest
# ------------------------------------------------------------------------------

# Precharge on, switch open, no row selected and WE low, so that no input's edge writes, reads or evaluates.
REST = dict.fromkeys(INPUTS, 0) | {"SAMPLE_N": 1}
CAPACITANCE_START = 1e-9
CAPACITANCE_SPACING = 1e-9


def capacitance_deck(setup):
    stimulus = Stimulus(dict(REST))
    control = []
    for number, pin in enumerate(INPUTS):
        first = CAPACITANCE_START + number * CAPACITANCE_SPACING
        second = first + CAPACITANCE_SPACING / 2
        stimulus.add(pin, first, setup.walk.quick)
        stimulus.add(pin, second, setup.walk.quick)
        half = CAPACITANCE_SPACING / 2
        for label, time in (("a", first), ("b", second)):
            control.append(f"meas tran q_{node(pin)}_{label} integ i(v{node(pin)}) from={time - half / 2:.12g} "
                           f"to={time + half / 2:.12g}")
    end = CAPACITANCE_START + len(INPUTS) * CAPACITANCE_SPACING
    lines = [f"* {CELL} input capacitance at {setup.corner.name}", *circuit(setup.ports, stimulus, setup.corner.vdd, MIDDLE_LOAD),
             *held(setup, ()), f".option {RIG_OPTIONS}", ".control", f"tran 1p {end:.12g} 0 20p", *control, ".endc"]
    return simulate.deck("\n".join(lines), setup.corner, netlist=None)


def capacitances(run, vdd):
    """{pin: F}, the mean of both edges' charge over the swing."""
    names = [f"q_{node(pin)}_{label}" for pin in INPUTS for label in ("a", "b")]
    found = measures(run, names)
    return {pin: (abs(found[f"q_{node(pin)}_a"]) + abs(found[f"q_{node(pin)}_b"])) / 2 / vdd for pin in INPUTS}


# ------------------------------------------------------------------------------
# Setup of X to PRE_N: code 16 with every X moving at the setup, against X settled
# ------------------------------------------------------------------------------
# X crosses over RBL on every row, so an X edge after the precharge has ended leaves its coupled charge on RBL
# and C_S: about 1 LSB at code 16 on the column of commit ddde703 at tt 27 C.

PREPARE_SLEW = 10e-12
EVALUATION_PRECHARGE_END = 3.2e-9
EVALUATION_GAP = 200e-12
EVALUATION_SETTLE = 200e-12
EVALUATION_LEADS = (3e-9, -150e-12)       # the bracket: X well inside the precharge, and X after it
EVALUATION_RESOLUTION = 5e-12


def evaluation_deck(setup, kind, related, constrained=None, lead=None):
    """An evaluation of every row storing 1, with the switch closed; VOUT is read at the end of the settle.

    kind is "high" or "low" (X steady) or "rise" or "fall" (every X turns over lead before PRE_N's rise).
    """
    vdd = setup.corner.vdd
    steady = {"high": 1, "low": 0, "rise": 0, "fall": 1}[kind]
    start = dict.fromkeys(INPUTS, 0) | {"SAMPLE": 1} | {f"X_{row}": steady for row in range(ROWS)}
    stimulus = Stimulus(start)
    stimulus.add("PRE_N", EVALUATION_PRECHARGE_END, related)
    pulse = EVALUATION_PRECHARGE_END + EVALUATION_GAP
    stimulus.add("PULSE", pulse, PREPARE_SLEW)
    stimulus.add("PULSE", pulse + setup.t_pulse, PREPARE_SLEW)
    if kind in ("rise", "fall"):
        for row in range(ROWS):
            stimulus.add(f"X_{row}", EVALUATION_PRECHARGE_END - lead, constrained)
    read = pulse + setup.t_pulse + EVALUATION_SETTLE
    lines = [f"* {CELL} evaluation with X {kind} at {setup.corner.name}", *circuit(setup.ports, stimulus, vdd, MIDDLE_LOAD),
             *held(setup, range(ROWS)), f".option {FINE_OPTIONS}", ".control", "save v(vout)", f"tran 1p {read + 5e-12:.12g} 0 5p",
             f"meas tran vout find v(vout) at={read:.12g}", ".endc"]
    return simulate.deck("\n".join(lines), setup.corner, netlist=None)


def evaluation_vout(setup, name, kind, related, constrained=None, lead=None):
    done = run(evaluation_deck(setup, kind, related, constrained, lead), setup.folder(name), setup.files())
    return measures(done, ["vout"])["vout"]


def setup_error(kind, vout, high, low):
    """The departure in LSB at code 16: charge lost by a late rise, or added by a late fall."""
    lsb = (low - high) / ROWS
    if not lsb > 0:
        raise CharacteriseError(f"the evaluation at code 16 gives an LSB of {lsb * 1e3:.3f} mV")
    return (vout - high) / lsb if kind == "rise" else (low - vout) / lsb


def setup_holds(error):
    return abs(error) <= SETUP_TOLERANCE_LSB


def bisect(holds, good, bad, resolution, what):
    """The least value that holds between bad (which must fail) and good (which must hold)."""
    if not holds(good):
        raise CharacteriseError(f"{what} fails even at {good * 1e12:.1f} ps")
    if holds(bad):
        raise CharacteriseError(f"{what} still holds at {bad * 1e12:.1f} ps")
    while abs(good - bad) > resolution:
        middle = (good + bad) / 2
        if holds(middle):
            good = middle
        else:
            bad = middle
    return good


def round_up(value, resolution):
    return math.ceil(value / resolution - 1e-9) * resolution


SETTLE_STEPS = 20


def settled(holds, value, resolution, what):
    """The stated value: value rounded up to the resolution, raised a step at a time until its own run holds.

    Close to a limit the figures move by a few tenths of a millivolt or picosecond from one time step to the
    next, so the bisection's last passing point does not vouch for the rounded value; the value that is written
    is always one that was run, which the constraint test runs again.
    """
    stated = round_up(value, resolution)
    for _ in range(SETTLE_STEPS):
        if holds(stated):
            return stated
        stated += resolution
    raise CharacteriseError(f"{what} does not hold within {SETTLE_STEPS} steps above {value * 1e12:.1f} ps")


def evaluation_setup(setup, kind, related, constrained, references):
    high, low = references
    name = f"evaluation_{kind}_{related * 1e12:g}_{constrained * 1e12:g}"
    count = iter(range(1000))

    def holds(lead):
        vout = evaluation_vout(setup, f"{name}_{next(count)}", kind, related, constrained, lead)
        return setup_holds(setup_error(kind, vout, high, low))

    what = f"the setup of X {kind} to PRE_N at {setup.corner.name}"
    return settled(holds, bisect(holds, *EVALUATION_LEADS, EVALUATION_RESOLUTION, what), EVALUATION_RESOLUTION, what)


# ------------------------------------------------------------------------------
# Setup of X to PULSE: a memory read of row 15 with its X, or another row's, moving at the setup
# ------------------------------------------------------------------------------

READ_ROW = 15
OTHER_ROW = 14
READ_PRECHARGE_END = 300e-12
READ_PULSE = 1e-9
READ_WINDOW = 12e-9
READ_LEADS = {"rise": (500e-12, -500e-12), "fall": (500e-12, -10e-9)}
READ_RESOLUTION = {"rise": 1e-12, "fall": 10e-12}

# A read of 0 is right while DOUT stays a valid 0, as array_pattern reads it
LOW_LEVEL = 0.2


def read_deck(setup, kind, related, constrained=None, lead=None):
    """A read with PULSE held high: of a 1 in row 15 whose X rises lead before PULSE ("rise"; "high" keeps X high), or of
    a 0 in row 15 while row 14, which holds 1, is deselected lead before PULSE ("fall"; "low" keeps row 14 off)."""
    vdd = setup.corner.vdd
    ones = {"rise": [READ_ROW], "high": [READ_ROW], "fall": [OTHER_ROW], "low": [OTHER_ROW]}[kind]
    start = dict.fromkeys(INPUTS, 0) | {"SAMPLE_N": 1}
    start |= {"rise": {}, "high": {f"X_{READ_ROW}": 1}, "fall": {f"X_{READ_ROW}": 1, f"X_{OTHER_ROW}": 1},
              "low": {f"X_{READ_ROW}": 1}}[kind]
    stimulus = Stimulus(start)
    stimulus.add("PRE_N", READ_PRECHARGE_END, PREPARE_SLEW)
    stimulus.add("PULSE", READ_PULSE, related)
    if kind in ("rise", "fall"):
        stimulus.add(f"X_{READ_ROW if kind == 'rise' else OTHER_ROW}", READ_PULSE - lead, constrained)
    end = READ_PULSE + READ_WINDOW + max(0.0, -(lead or 0.0))
    abstol = MIDDLE_LOAD * vdd / setup.walk.step / 1000
    lines = [f"* {CELL} read with X {kind} at {setup.corner.name}", *circuit(setup.ports, stimulus, vdd, MIDDLE_LOAD),
             *held(setup, ones),
             f".option {RIG_OPTIONS} abstol={abstol:.3g}", ".control", "set wr_singlescale", "save v(dout) v(pulse)",
             f"tran 1p {end:.12g} 0 20p", "wrdata wave.txt v(dout) v(pulse)", ".endc"]
    return simulate.deck("\n".join(lines), setup.corner, netlist=None)


def read_wave(setup, name, kind, related, constrained=None, lead=None):
    done = run(read_deck(setup, kind, related, constrained, lead), setup.folder(name), setup.files())
    time, columns = wave(Path(done.folder) / "wave.txt", ["dout", "pulse"])
    return time, columns["dout"]


def read_delay(time, dout, vdd):
    """PULSE to DOUT at half VDD of a reference read."""
    cross = crossing(time, dout, vdd / 2, True, READ_PULSE)
    if cross is None:
        raise CharacteriseError("the reference read of 1 never turns DOUT over")
    return cross - READ_PULSE


def read_undisturbed(time, dout, vdd):
    """DOUT stays a valid 0 from PULSE's rise to the end of the read."""
    after = np.asarray(time) >= READ_PULSE
    return bool(np.max(np.asarray(dout)[after]) <= LOW_LEVEL * vdd)


def read_setup(setup, kind, related, constrained, delay):
    name = f"select_{kind}_{related * 1e12:g}_{constrained * 1e12:g}"
    count = iter(range(1000))
    vdd = setup.corner.vdd

    def holds(lead):
        time, dout = read_wave(setup, f"{name}_{next(count)}", kind, related, constrained, lead)
        if kind == "rise":
            return read_right(time, dout, READ_PULSE, delay, vdd)
        return read_undisturbed(time, dout, vdd)

    what = f"the setup of X {kind} to PULSE at {setup.corner.name}"
    return settled(holds, bisect(holds, *READ_LEADS[kind], READ_RESOLUTION[kind], what), READ_RESOLUTION[kind], what)


# ------------------------------------------------------------------------------
# Least PULSE width of a read and least WWL width of a write
# ------------------------------------------------------------------------------

def read_right(time, dout, rise, delay, vdd):
    """DOUT crosses half VDD no later than the long pulse's delay pushed out by PUSH_OUT, and ends a valid 1."""
    cross = crossing(time, dout, vdd / 2, True, rise)
    return bool(cross is not None and cross - rise <= delay * (1 + PUSH_OUT) and dout[-1] >= HIGH_LEVEL * vdd)


def read_width_run(setup, index, width, name, walk=None):
    deck, event = arc_trial(setup, index, MIDDLE_SLEW, MIDDLE_LOAD, walk, pulse_width=width)
    done = run(deck, setup.folder(name), setup.files())
    time, columns = wave(Path(done.folder) / "wave.txt", ["dout", "pulse", "pre_n"])
    return time, columns["dout"], event


def read_width(setup, index, delay, walk=None):
    count = iter(range(1000))

    def holds(width):
        time, dout, rise = read_width_run(setup, index, width, f"read_width_{next(count)}", walk)
        return read_right(time, dout, rise, delay, setup.corner.vdd)

    what = f"the read pulse at {setup.corner.name}"
    return settled(holds, bisect(holds, 2 * delay, 0.1 * delay, WIDTH_RESOLUTION, what), WIDTH_RESOLUTION, what)


WRITE_ROW = 15
WRITE_PREPARE = 20e-12
WRITE_DATA = 100e-12
WRITE_START = 400e-12
WRITE_HOLD = 1e-9


def write_deck(setup, bit, width, row=WRITE_ROW):
    """Row holds the other bit at the operating point; WWL pulses for width with DIN at bit."""
    start = dict.fromkeys(INPUTS, 0) | {f"WWL_{row}": 1, "WE": 1, "DIN": 1 - bit, "SAMPLE_N": 1}
    stimulus = Stimulus(start)
    stimulus.add(f"WWL_{row}", WRITE_PREPARE, PREPARE_SLEW)
    stimulus.add("DIN", WRITE_DATA, PREPARE_SLEW)
    stimulus.add(f"WWL_{row}", WRITE_START, WRITE_SLEW)
    stimulus.add(f"WWL_{row}", WRITE_START + width, WRITE_SLEW)
    end = WRITE_START + width + WRITE_HOLD
    lines = [f"* {CELL} write of {bit} at {setup.corner.name}, WWL {width * 1e12:.1f} ps",
             *circuit(setup.ports, stimulus, setup.corner.vdd, MIDDLE_LOAD), f".option {WRITE_OPTIONS}", ".control",
             f"save v(xdut.xrow_{row}_q) v(xdut.xrow_{row}_qb)", f"tran 1p {end + 5e-12:.12g} 0 5p",
             f"meas tran q find v(xdut.xrow_{row}_q) at={end:.12g}", f"meas tran qb find v(xdut.xrow_{row}_qb) at={end:.12g}",
             ".endc"]
    return simulate.deck("\n".join(lines), setup.corner, netlist=None)


def write_right(bit, q, qb, vdd):
    """The latch stands on the written side with its two nodes at least HIGH_LEVEL of VDD apart."""
    difference = (q - qb) if bit else (qb - q)
    return bool(difference >= HIGH_LEVEL * vdd)


def write_run(setup, bit, width, name):
    done = run(write_deck(setup, bit, width), setup.folder(name), setup.files())
    found = measures(done, ["q", "qb"])
    return write_right(bit, found["q"], found["qb"], setup.corner.vdd)


def write_width(setup, bit):
    count = iter(range(1000))
    least = ramp(WRITE_SLEW) + WIDTH_RESOLUTION
    return bisect(lambda width: write_run(setup, bit, width, f"write{bit}_{next(count)}"), 1e-9, least,
                  WIDTH_RESOLUTION, f"the write of {bit} at {setup.corner.name}")


def widest(widths):
    """The largest of {bit: width}."""
    if not widths:
        raise CharacteriseError("no write was found")
    return max(widths.values())


# ------------------------------------------------------------------------------
# One corner
# ------------------------------------------------------------------------------

def netlist_for(source, folder):
    """The extracted column made solvable as the checks make it, written once into folder."""
    source = Path(source)
    if not source.is_file():
        raise CharacteriseError(f"no extracted netlist {source}; run signoff extract first")
    text = source.read_text()
    port_list = ports(text)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{CELL}.spice"
    target.write_text(solvable(text))
    return target, tuple(port_list)


@dataclass
class Result:
    timing: liberty.Timing
    rows: dict          # {row: read delay at the middle point}


def setup_tables(setup, pool, function, references, name):
    """Rise and fall tables of one setup over SETUP_SLEWS by SETUP_SLEWS; references[kind][related] feeds function."""
    futures = {(kind, i, j): pool.submit(function, setup, kind, related, constrained, references[kind][related])
               for kind in ("rise", "fall") for i, related in enumerate(SETUP_SLEWS) for j, constrained in enumerate(SETUP_SLEWS)}
    return {kind: Table(list(SETUP_SLEWS), list(SETUP_SLEWS), [[futures[kind, i, j].result() for j in range(len(SETUP_SLEWS))]
                                                               for i in range(len(SETUP_SLEWS))]) for kind in ("rise", "fall")}


def references(setup, pool):
    """Futures of the settled-X runs that the setups compare with: the code 16 pair and the read of 1, by slew."""
    pairs = {slew: (pool.submit(evaluation_vout, setup, f"evaluation_high_{slew * 1e12:g}", "high", slew),
                    pool.submit(evaluation_vout, setup, f"evaluation_low_{slew * 1e12:g}", "low", slew)) for slew in SETUP_SLEWS}
    reads = {slew: pool.submit(read_wave, setup, f"select_high_{slew * 1e12:g}", "high", slew) for slew in SETUP_SLEWS}
    return pairs, reads


def resolve(pairs, reads, vdd):
    evaluation = {slew: (high.result(), low.result()) for slew, (high, low) in pairs.items()}
    delays = {slew: read_delay(*future.result(), vdd) for slew, future in reads.items()}
    return {"rise": evaluation, "fall": evaluation}, {"rise": delays, "fall": delays}


def characterise(setup, pool, area_um2, command):
    """One corner's Liberty figures. Simulations go to pool; this waits on them, so it must not run in pool."""
    walk = setup.walk
    read_event = walk.event("PULSE", 1)
    clear_event = walk.event("PRE_N", 0, read_event)
    own_row = walk.row(read_event)
    walks = {row: walk.moved_to(own_row, row) for row in range(ROWS)}

    # rows, capacitance, references and writes
    row_futures = {row: pool.submit(arc_point, setup, read_event, MIDDLE_SLEW, MIDDLE_LOAD, f"row{row}", walks[row])
                   for row in range(ROWS)}
    capacitance_future = pool.submit(run, capacitance_deck(setup), setup.folder("capacitance"), setup.files())
    pairs, reads = references(setup, pool)
    writes = {bit: pool.submit(write_width, setup, bit) for bit in (0, 1)}

    # the read arc on the slowest row, and the precharge arc
    rows = {row: future.result()[0] for row, future in row_futures.items()}
    row, _ = slowest(rows)
    slow = replace(setup, walk=walks[row])
    read_delay_table, read_transition = arc_table(slow, pool, read_event, READ_SLEWS, LOADS, "read")
    clear_delay, clear_transition = arc_table(slow, pool, clear_event, READ_SLEWS, LOADS, "precharge")
    width_future = pool.submit(read_width, slow, read_event, read_delay_table.at(MIDDLE_SLEW, MIDDLE_LOAD))

    # setups of X
    evaluation, delays = resolve(pairs, reads, setup.corner.vdd)
    evaluation_tables = setup_tables(setup, pool, evaluation_setup, evaluation, "evaluation")
    read_tables = setup_tables(setup, pool, read_setup, delays, "select")

    capacitance = capacitances(capacitance_future.result(), setup.corner.vdd)
    spread = (max(rows.values()) - min(rows.values())) / min(rows.values())
    notes = [f"Read and precharge arcs of row {row}, the slowest of the {ROWS} rows at {MIDDLE_SLEW * 1e12:g} ps and "
             f"{MIDDLE_LOAD * 1e15:g} fF (all within {100 * spread:.2f}%), after the vectors of {CONFIG}.",
             f"Setup of X to PULSE: a read of 1 in row {READ_ROW} whose DOUT crosses half VDD at most {100 * PUSH_OUT:g}% later "
             f"than with X settled (rise), and a read of 0 that row {OTHER_ROW}, holding 1, leaves at a valid 0 (fall).",
             f"Setup of X to PRE_N: code 16 within {SETUP_TOLERANCE_LSB:g} LSB of the evaluation with X settled.",
             f"PULSE width: a read of 1 whose DOUT crosses half VDD at most {100 * PUSH_OUT:g}% later than with a long pulse "
             f"({MIDDLE_SLEW * 1e12:g} ps edges, {MIDDLE_LOAD * 1e15:g} fF).",
             f"WWL width: a write of either bit into row {WRITE_ROW} ({WRITE_SLEW * 1e12:g} ps edges)."]
    count = iter(range(1000))
    write = settled(lambda width: all(write_run(setup, bit, width, f"write{bit}_stated_{next(count)}") for bit in (0, 1)),
                    widest({bit: future.result() for bit, future in writes.items()}), WIDTH_RESOLUTION,
                    f"the write at {setup.corner.name}")
    corner = setup.corner
    timing = liberty.Timing(corner.name, corner.process, corner.vdd, corner.temp, area_um2, capacitance,
                            read_delay_table, read_transition, clear_delay, clear_transition,
                            read_tables["rise"], read_tables["fall"], evaluation_tables["rise"], evaluation_tables["fall"],
                            width_future.result(), write, command, notes)
    return Result(timing, rows)


def step_fits(timing, step):
    """signoff's rig gives each vector the longer of step_ns and 4 delays and 5 transitions of the slowest arc at the
    load, so the walk here is the rig's only while that stays within step_ns."""
    for delay, transition in ((timing.read_delay, timing.read_transition), (timing.clear_delay, timing.clear_transition)):
        for load in delay.index_2:
            needed = 4 * delay.at(delay.index_1[0], load) + 5 * transition.at(transition.index_1[0], load)
            if needed > step:
                raise CharacteriseError(f"the rig would give {needed * 1e9:.1f} ns a vector at {load * 1e15:g} fF, "
                                        f"past step_ns ({step * 1e9:g} ns)")


def t_pulse(sizes_path):
    return sizes.load_column(sizes_path)["t_pulse_ps"] * 1e-12


def lef_area(path):
    """Width times height of the macro's SIZE in a LEF abstract, um2."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise CharacteriseError(f"cannot read {path}: {problem.strerror}") from None
    match = re.search(rf"(?s)MACRO\s+{CELL}\b.*?\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text)
    if not match:
        raise CharacteriseError(f"{path} gives {CELL} no SIZE")
    return float(match[1]) * float(match[2])


def chosen_corners(limits, names=None):
    """The corners of the limits file, or those of them named."""
    corners = spec.load(limits).corners
    unknown = sorted(set(names or ()) - {corner.name for corner in corners})
    if unknown:
        raise CharacteriseError(f"no corner {', '.join(unknown)} in {limits}")
    return [corner for corner in corners if not names or corner.name in names]


def characterise_all(netlist, output, work, names=None, config=CONFIG, limits=LIMITS, sizes_path="design/sizes.toml",
                     lef="views/lef/cim_column.lef", workers=None, command="make liberty"):
    """A Liberty file a corner of the limits file, written into output; the results, by corner name."""
    corners = chosen_corners(limits, names)
    walk = read_walk(config)
    work = Path(work)
    target, port_list = netlist_for(netlist, work)
    pulse, area = t_pulse(sizes_path), lef_area(lef)
    Path(output).mkdir(parents=True, exist_ok=True)

    def corner_file(corner):
        result = characterise(Setup(corner, walk, target, port_list, pulse, work), pool, area, command)
        step_fits(result.timing, walk.step)
        (Path(output) / f"{CELL}_{corner.name}.lib").write_text(liberty.text(result.timing))
        return result

    results, failed = {}, {}
    with ThreadPoolExecutor(max_workers=simulate.workers(workers)) as pool, ThreadPoolExecutor(len(corners)) as leads:
        futures = {corner.name: leads.submit(corner_file, corner) for corner in corners}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (CharacteriseError, liberty.LibertyError, simulate.SimulationError) as problem:
                failed[name] = str(problem)
    if failed:
        raise CharacteriseError("; ".join(f"{name}: {text}" for name, text in failed.items())
                                + f" (written: {', '.join(results) or 'none'})")
    return results
