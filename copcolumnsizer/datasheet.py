# ==============================================================================
# datasheet.py : the column's datasheet from one sign-off run
# ==============================================================================

import argparse
import csv
import io
import json
import math
import os
import re
import shlex
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import benches, column_bench, kit, liberty, simulate, spec
from .column_bench import ROWS, Vector
from .liberty import CELL, FF, NS
from .measure import butterfly

PROGRAM = "python -m copcolumnsizer.datasheet"
PS = 1e-12

# Read arcs are quoted at this PULSE slew and DOUT load
READ_SLEW = 50e-12
READ_LOAD = 2e-15

# Figures that the plots need
HOLD_FIGURE = "bitcell_snm.hold_snm_mv"
READ_FIGURE = "column_snm.read_snm_mv"
INL_FIGURE = "column_inl.inl_lsb"
OUT8_FIGURE = "column_mc.out8_mv"
STEP8_FIGURE = "column_mc.step8_mv"

# The logs print six significant digits, so a figure read back from them agrees to this share.
PRINTED = 1e-5
# values.csv and report.json hold the same floats
STORED = 1e-9

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
BOUNDING_BOX = "the bounding box of "

GOAL_TITLES = {"step8_over_sigma": "Step at code 8 over the sigma of out8, least over the corners"}
PROCESSES = {"tt": "typical", "ss": "slow NMOS, slow PMOS", "ff": "fast NMOS, fast PMOS",
             "sf": "slow NMOS, fast PMOS", "fs": "fast NMOS, slow PMOS"}
PASSIVES = {"typ": "typical", "wcs": "worst case", "bcs": "best case"}

FIGURE_DPI = 100
TYPICAL_COLOUR = "black"
WORST_COLOUR = "tab:red"
OTHER_COLOUR = "0.75"


class DatasheetError(Exception):
    pass


def close(a, b, share):
    return abs(a - b) <= share * max(abs(a), abs(b)) + 1e-12


def picoseconds(value):
    """A time in s as ps, to 0.1 ps below 100 ps and to 1 ps above."""
    value /= PS
    return f"{value:.1f}" if abs(value) < 100 else f"{value:.0f}"


def number(value, digits=4):
    """value to digits significant figures, never in exponent form."""
    if value == 0:
        return "0"
    decimals = max(digits - 1 - math.floor(math.log10(abs(value))), 0)
    return f"{value:.{decimals}f}"


# ------------------------------------------------------------------------------
# Files of the run
# ------------------------------------------------------------------------------

def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise DatasheetError(f"cannot read {what} {path}: {problem.strerror}") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as problem:
        raise DatasheetError(f"{path} is not valid TOML: {problem}") from None


def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(read_text(path, "the sign-off report"))
    except json.JSONDecodeError as problem:
        raise DatasheetError(f"{path} is not JSON: {problem}") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) \
            or not isinstance(report.get("figures"), dict):
        raise DatasheetError(f"{path} holds no checks and figures")
    return report


def check_of(report, name, path):
    found = report["checks"].get(name)
    if not isinstance(found, dict) or not isinstance(found.get("items"), list):
        raise DatasheetError(f"{path} has no {name} section")
    return found


@dataclass(frozen=True)
class Value:
    value: float
    where: str
    unit: str
    netlist: str


def read_values(folder):
    """{row: [Value]} of spec/values.csv, in the order of the file."""
    path = Path(folder) / "spec" / "values.csv"
    lines = list(csv.reader(io.StringIO(read_text(path, "the specification's values"))))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    found = {}
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {line}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {line}: {text!r} is not a number") from None
        if not math.isfinite(value) or not name or not where:
            raise DatasheetError(f"{path}, line {line}: a row, a place and a finite value are needed")
        if netlist not in ("layout", "schematic", "configured"):
            raise DatasheetError(f"{path}, line {line}: netlist {netlist!r}")
        found.setdefault(name, []).append(Value(value, where, unit, netlist))
    return found


def folder_name(point):
    """signoff's run folder of a point such as 'ss temp=85'."""
    return re.sub(r"[^\w.+-]", "_", point)


def point_of(where):
    return where.partition(", ")[0]


def at_text(where):
    """'ss temp=85' as 'ss 85 C'."""
    if where.startswith(BOUNDING_BOX):
        return "layout"
    corner, *changes = point_of(where).split()
    words = [corner]
    for change in changes:
        name, _, value = change.partition("=")
        words.append({"temp": f"{value} C", "vdd": f"{value} V"}.get(name, change))
    return " ".join(words)


# ------------------------------------------------------------------------------
# Rows of the specification
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    least: float = None
    most: float = None
    stretch: bool = False
    samples: int = 0
    statistic: str = "worst"
    corners: tuple = ()
    temps: tuple = ()
    reason: str = ""

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    @property
    def title(self):
        return self.about or self.name

    @property
    def bounded(self):
        return self.least is not None or self.most is not None

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.least), (-1, self.most)) if bar is not None], default=0)

    @property
    def limit(self):
        return limit_text(self.least, self.most, self.unit)


def limit_text(least, most, unit=""):
    unit = f" {unit}" if unit else ""
    if least is not None and most is not None:
        return f"{least:g} to {most:g}{unit}"
    if least is not None:
        return f"at least {least:g}{unit}"
    if most is not None:
        return f"at most {most:g}{unit}"
    return "none"


def rows_of(table, path):
    found = []
    for entry in table.get("spec", []):
        if not isinstance(entry, dict) or not entry.get("name") or not entry.get("figure"):
            raise DatasheetError(f"a [[spec]] row of {path} lacks a name or a figure")
        temps = entry.get("at", {}).get("temp", [])
        found.append(Row(name=entry["name"], figure=entry["figure"], about=entry.get("about", ""),
                         unit=entry.get("unit", ""), least=entry.get("min"), most=entry.get("max"),
                         stretch=bool(entry.get("stretch", False)), samples=int(entry.get("samples", 0)),
                         statistic=entry.get("statistic", "worst"), corners=tuple(entry.get("corners", ())),
                         temps=tuple(float(temp) for temp in (temps if isinstance(temps, list) else [temps])),
                         reason=entry.get("reason", "")))
    return found


def worst(row, values):
    """The value of least margin, the first of equals, as signoff picks it."""
    if not values:
        raise DatasheetError(f"the row {row.name} has no value")
    return min(values, key=lambda value: row.margin(value.value))


def sample_folders(run, row, point):
    """The run folders of every sample at a point, in sample order."""
    base = Path(run) / "spec" / row.bench
    prefix = folder_name(point) + "_sample_"
    found = sorted(((int(path.name[len(prefix):]), path) for path in base.glob(prefix + "*")
                    if path.name[len(prefix):].isdigit()), key=lambda pair: pair[0])
    if len(found) != row.samples:
        raise DatasheetError(f"{base} holds {len(found)} sample folders of {point}, not the {row.samples} of row {row.name}")
    return [path for _, path in found]


def run_of(run, row, where):
    """The bench run that gave a value, as a folder of the sign-off run."""
    if where.startswith(BOUNDING_BOX):
        return f"layout of {where[len(BOUNDING_BOX):]}"
    point = point_of(where)
    if row.samples:
        sample_folders(run, row, point)
        return f"spec/{row.bench}/{folder_name(point)}_sample_*"
    folder = Path(run) / "spec" / row.bench / folder_name(point)
    if not folder.is_dir():
        raise DatasheetError(f"the run folder {folder} of row {row.name} is missing")
    return f"spec/{row.bench}/{folder.name}"


@dataclass(frozen=True)
class Entry:
    row: Row
    value: float
    where: str
    run: str
    status: str
    met: bool = None


def specification(run, rows, report, values):
    """An Entry for every row: its worst value, where and in which run, and its status."""
    path = Path(run) / "report.json"
    items = {item.get("name"): item for item in check_of(report, "spec", path)["items"]}
    known = {row.name for row in rows}
    strangers = sorted(set(values) - known)
    if strangers:
        raise DatasheetError(f"values.csv holds rows that no configuration names: {', '.join(strangers)}")

    entries = []
    for row in rows:
        found = values.get(row.name)
        if not found:
            raise DatasheetError(f"the row {row.name} has no figure in {Path(run) / 'spec' / 'values.csv'}")
        units = {value.unit for value in found}
        if units != {row.unit}:
            raise DatasheetError(f"the row {row.name} is in {row.unit!r}, and values.csv gives {', '.join(sorted(units))}")
        chosen = worst(row, found)
        schematic = any(value.netlist == "schematic" for value in found)
        key = f"spec.{row.name}" + ".schematic" * schematic
        reported = report["figures"].get(key)
        if not isinstance(reported, (int, float)):
            raise DatasheetError(f"{path} has no figure {key}")
        if not close(reported, chosen.value, STORED):
            raise DatasheetError(f"the worst {row.name} is {chosen.value:.7g} in values.csv and {reported:.7g} in {path}")

        met = row.margin(chosen.value) >= 0 if row.bounded else None
        if row.stretch:
            status = ("measured" if met is None else "met" if met else "missed") + " (stretch)"
        else:
            item = items.get(row.name)
            if item is None:
                raise DatasheetError(f"the spec section of {path} has no item {row.name}")
            status = "met" if item.get("status") == "pass" else "missed" if met is False else "failed"
            if "pending" in item:
                status += ", open on the pending list"
        if schematic:
            status += ", on the schematic"
        entries.append(Entry(row, chosen.value, chosen.where, run_of(run, row, chosen.where), status, met))
    return entries


def goal_entries(run, goals, report, entries):
    """An Entry for every [[goal]], placed at the ratio of rows that makes its figure."""
    if not goals:
        return []
    path = Path(run) / "report.json"
    items = {item.get("name"): item for item in check_of(report, "goals", path)["items"]}
    by_name = {entry.row.name: entry for entry in entries}
    found = []
    for goal in goals:
        name = goal.get("figure", "")
        value = report["figures"].get(name)
        if not isinstance(value, (int, float)):
            raise DatasheetError(f"{path} has no figure {name}")
        judged = [items[key] for key in (name, f"{name}/min", f"{name}/max") if key in items]
        if not judged:
            raise DatasheetError(f"the goals section of {path} has no item {name}")
        row = Row(name=name, figure=name, about=goal.get("about", GOAL_TITLES.get(name, "")),
                  least=goal.get("min"), most=goal.get("max"))

        ratios = re.findall(r"spec\.(\w+)\s*/\s*spec\.(\w+)", goal.get("value", ""))
        if not ratios or not re.match(r"\s*(min|max)\s*\(", goal.get("value", "")):
            raise DatasheetError(f"the goal {name} is no min or max of ratios of rows, so its place is unknown")
        missing = sorted({part for pair in ratios for part in pair} - set(by_name))
        if missing:
            raise DatasheetError(f"the goal {name} names rows with no figure: {', '.join(missing)}")
        candidates = [(by_name[top].value / by_name[bottom].value, by_name[top]) for top, bottom in ratios]
        pick = min if goal["value"].lstrip().startswith("min") else max
        ratio, source = pick(candidates, key=lambda pair: pair[0])
        if not close(ratio, value, STORED):
            raise DatasheetError(f"the goal {name} is {value:.7g} in {path}, and its rows give {ratio:.7g}")

        met = row.margin(value) >= 0
        status = "met" if all(item.get("status") == "pass" for item in judged) else "missed" if not met else "failed"
        found.append(Entry(row, value, source.where, source.run, status, met))
    return found


# ------------------------------------------------------------------------------
# Liberty and the read-timing run
# ------------------------------------------------------------------------------

def read_library(folder, corners):
    """{corner: Timing} of every corner's Liberty file, held to the corner's supply and temperature."""
    timings = {}
    for corner in corners:
        path = Path(folder) / f"{CELL}_{corner.name}.lib"
        try:
            timing = liberty.read(read_text(path, "the Liberty file"))
        except liberty.LibertyError as problem:
            raise DatasheetError(f"{path}: {problem}") from None
        if timing.corner != corner.name or not close(timing.temp, corner.temp, STORED) \
                or not close(timing.vdd, corner.vdd, STORED):
            raise DatasheetError(f"{path} is {timing.corner} at {timing.vdd:g} V {timing.temp:g} C, "
                                 f"not {corner.name} at {corner.vdd:g} V {corner.temp:g} C")
        timings[corner.name] = timing
    return timings


def table_at(table, what):
    if not (table.index_1[0] <= READ_SLEW <= table.index_1[-1] and table.index_2[0] <= READ_LOAD <= table.index_2[-1]):
        raise DatasheetError(f"{READ_SLEW / PS:g} ps and {READ_LOAD / FF:g} fF lie outside the table of {what}")
    return table.at(READ_SLEW, READ_LOAD)


def spread(table):
    values = [value for row in table.values for value in row]
    low, high = picoseconds(min(values)), picoseconds(max(values))
    return low if low == high else f"{low} to {high}"


def timing_rows(timings, corners):
    """Header and rows of the read timing in ps, one column a corner."""
    quantities = [
        ("Read delay, PULSE rising to DOUT", lambda t: picoseconds(table_at(t.read_delay, "read delay"))),
        ("DOUT rise transition", lambda t: picoseconds(table_at(t.read_transition, "read transition"))),
        ("Precharge delay, PRE_N falling to DOUT", lambda t: picoseconds(table_at(t.clear_delay, "precharge delay"))),
        ("DOUT fall transition", lambda t: picoseconds(table_at(t.clear_transition, "precharge transition"))),
        ("Setup of X to PULSE on a read, X rising", lambda t: spread(t.read_setup_rise)),
        ("Setup of X to PULSE on a read, X falling", lambda t: spread(t.read_setup_fall)),
        ("Setup of X to PRE_N rising before an evaluation, X rising", lambda t: spread(t.evaluation_setup_rise)),
        ("Setup of X to PRE_N rising before an evaluation, X falling", lambda t: spread(t.evaluation_setup_fall)),
        ("Least PULSE width of a read", lambda t: picoseconds(t.read_width)),
        ("Least WWL width of a write", lambda t: picoseconds(t.write_width)),
    ]
    header = ["Quantity", "Unit"] + [f"{corner.name} {corner.temp:g} C" for corner in corners]
    return header, [[name, "ps"] + [figure(timings[corner.name]) for corner in corners] for name, figure in quantities]


CAPACITANCE_PINS = [
    ("PULSE", ["PULSE"]),
    ("X[i], largest of the 16", [f"X_{row}" for row in range(ROWS)]),
    ("WWL[i], largest of the 16", [f"WWL_{row}" for row in range(ROWS)]),
    ("DIN", ["DIN"]), ("WE", ["WE"]), ("PRE_N", ["PRE_N"]), ("SAMPLE", ["SAMPLE"]), ("SAMPLE_N", ["SAMPLE_N"]),
]


def capacitance_rows(timings, corners):
    header = ["Pin", "Unit"] + [f"{corner.name} {corner.temp:g} C" for corner in corners]
    rows = [[label, "fF"] + [f"{max(timings[corner.name].capacitance[pin] for pin in pins) / FF:.2f}" for corner in corners]
            for label, pins in CAPACITANCE_PINS]
    return header, rows


@dataclass(frozen=True)
class Arc:
    table_ps: float
    low_ps: float
    high_ps: float
    slew_ps: float
    load_ff: float
    passed: bool


_ARC = re.compile(rf"^{CELL}/(\w+)/delay/PULSE-DOUT[^/]*/rise$")
_ARC_POINT = re.compile(r"at slew ([-+\d.eE]+) ps .*?load ([-+\d.eE]+) fF")


def read_arcs(folder, corners):
    """{corner: Arc} of the read arc's grid-point item in the arcs section of the read-timing report."""
    path = Path(folder) / "report.json"
    found = {}
    for item in check_of(read_report(folder), "arcs", path)["items"]:
        match = _ARC.match(str(item.get("name", "")))
        if not match:
            continue
        name, corner = item["name"], match[1]
        if corner in found:
            raise DatasheetError(f"{path} has two read-delay items at {corner}")
        table, measured = item.get("table_ps"), item.get("ngspice_ps")
        if not isinstance(table, (int, float)) or not isinstance(measured, list) or len(measured) != 2 \
                or not all(isinstance(value, (int, float)) for value in measured):
            raise DatasheetError(f"the item {name} of {path} carries no table_ps and ngspice_ps")
        point = _ARC_POINT.search(str(item.get("text", "")))
        if not point:
            raise DatasheetError(f"the item {name} of {path} names no slew and load")
        found[corner] = Arc(table, min(measured), max(measured), float(point[1]), float(point[2]), item.get("status") == "pass")
    missing = [corner.name for corner in corners if corner.name not in found]
    if missing:
        raise DatasheetError(f"{path} has no read-delay item at {', '.join(missing)}")
    return found


# ------------------------------------------------------------------------------
# Plot data
# ------------------------------------------------------------------------------

def row_with(rows, figure, statistic="worst"):
    found = [row for row in rows if row.figure == figure and row.statistic == statistic]
    if not found:
        raise DatasheetError(f"no row of the specification has the figure {figure}")
    return found


def butterfly_columns(path):
    """The recorded node names of the deck that wrote path: the bitcell's, or row 0's in the column."""
    header = next((line.split() for line in read_text(path, "butterfly data").splitlines() if line.strip()), [])
    for latch in (benches.BITCELL, benches.COLUMN, benches.FLAT_COLUMN):
        columns = (f"v({latch.node(latch.forced_q, 'qb')})", f"v({latch.node(latch.forced_qb, 'q')})")
        if [name.lower() for name in header[1:]] == [name.lower() for name in columns]:
            return columns
    raise DatasheetError(f"{path} records {' '.join(header[1:])}, which no butterfly deck writes")


@dataclass
class Butterfly:
    label: str
    sweep: list
    qb: list
    q: list
    worst: bool


def butterflies(run, row, values, typical):
    """The butterfly at the typical point and at the row's worst, each held to the row's figure there."""
    chosen = worst(row, values)
    points = [value for value in values if point_of(value.where) == typical]
    if not points:
        raise DatasheetError(f"the row {row.name} has no value at {typical}")
    found = []
    for value in dict.fromkeys([points[0], chosen]):
        path = Path(run) / "spec" / row.bench / folder_name(point_of(value.where)) / "butterfly" / "butterfly.txt"
        sweep, qb, q = butterfly.read(path, butterfly_columns(path))
        margin_mv = 1000 * butterfly.eyes(sweep, qb, q).snm
        if not close(margin_mv, value.value, PRINTED):
            raise DatasheetError(f"{path} gives an SNM of {margin_mv:.6g} mV, and the row {row.name} {value.value:.6g} mV")
        found.append(Butterfly(f"{at_text(value.where)}, {number(value.value, 3)} mV", sweep, qb, q, value is chosen))
    return found


@dataclass
class Transfer:
    label: str
    inl: dict
    worst: bool
    typical: bool


def transfers(run, row, values, typical):
    """Signed INL against code of each zero kind at every point of the column_inl row."""
    chosen = worst(row, values)
    found = []
    for value in values:
        log = column_bench.run_log(Path(run) / "spec" / row.bench / folder_name(point_of(value.where)))
        vout, _, _ = column_bench.read(log)
        largest, lsb = column_bench.inl(vout)
        if not close(max(largest.values()), value.value, PRINTED):
            raise DatasheetError(f"the log of {value.where} gives an INL of {max(largest.values()):.6g} LSB, "
                                 f"and the row {row.name} {value.value:.6g} LSB")
        reference = vout[Vector("x0", 0)]
        curves = {}
        for kind in ("x0", "x1"):
            levels = [vout[Vector(kind, code) if code < ROWS else Vector("x0", ROWS)] for code in range(ROWS + 1)]
            curves[kind] = [((reference - level) - code * lsb) / lsb for code, level in enumerate(levels)]
        found.append(Transfer(at_text(value.where), curves, value is chosen, point_of(value.where) == typical))
    if not any(transfer.typical for transfer in found):
        raise DatasheetError(f"the row {row.name} has no value at {typical}")
    return found


@dataclass
class Spread:
    label: str
    samples: list


def spreads(run, rows, values):
    """out8 of every sample at each point of the sigma rows, each set held to its row's sigma."""
    found = []
    for row in row_with(rows, OUT8_FIGURE, "sigma"):
        for value in values[row.name]:
            samples = []
            for folder in sample_folders(run, row, point_of(value.where)):
                printed = simulate.values(read_text(folder / "run.log", "the sample log"))
                if row.quantity not in printed:
                    raise DatasheetError(f"{folder / 'run.log'} prints no {row.quantity}")
                samples.append(printed[row.quantity])
            sigma = statistics.stdev(samples)
            if not close(sigma, value.value, PRINTED):
                raise DatasheetError(f"the samples of {value.where} give a sigma of {sigma:.6g} mV, "
                                     f"and the row {row.name} {value.value:.6g} mV")
            found.append(Spread(at_text(value.where), samples))
    return found


def mismatch_rows(entries):
    """Header and rows of the Monte Carlo table: the mean step and the sigma of out8 at each point."""
    steps = {point_of(entry.where): entry for entry in entries if entry.row.figure == STEP8_FIGURE and entry.row.statistic == "mean"}
    sigmas = {point_of(entry.where): entry for entry in entries if entry.row.figure == OUT8_FIGURE and entry.row.statistic == "sigma"}
    if set(steps) != set(sigmas) or not steps:
        raise DatasheetError("the mean-step and sigma rows of column_mc are not paired at the same points")
    header = ["At", "Samples", "Mean step (mV)", "Sigma of out8 (mV)", "Ratio", "Rows", "Runs"]
    rows = []
    for point, sigma in sigmas.items():
        step = steps[point]
        rows.append([at_text(point), str(sigma.row.samples), number(step.value), number(sigma.value),
                     number(step.value / sigma.value, 3), f"``{step.row.name}``, ``{sigma.row.name}``", f"``{sigma.run}``"])
    return header, rows


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def canvas(width, height):
    figure = Figure(figsize=(width, height))
    FigureCanvasAgg(figure)
    return figure


def save(figure, path):
    figure.tight_layout()
    # Without a Software entry the PNG does not change with the matplotlib version.
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": None})


def plot_butterflies(path, hold, read, vdd):
    figure = canvas(6.4, 3.3)
    axes = figure.subplots(1, 2)
    for axis, curves, title in ((axes[0], hold, "Hold, bitcell"), (axes[1], read, "Read, row 0 with 16 RWL on")):
        for curve in curves:
            colour = WORST_COLOUR if curve.worst else TYPICAL_COLOUR
            axis.plot(curve.sweep, curve.qb, color=colour, linewidth=1, label=curve.label)
            axis.plot(curve.q, curve.sweep, color=colour, linewidth=1)
        axis.set(xlim=(0, vdd), ylim=(0, vdd), xlabel="Q (V)", ylabel="QB (V)", title=title, aspect="equal")
        axis.legend(loc="upper right", fontsize=7, frameon=False)
    save(figure, path)


def plot_transfers(path, found, limit):
    figure = canvas(6.4, 3.2)
    axes = figure.subplots(1, 2, sharey=True)
    titles = {"x0": "Zero products as X = 0", "x1": "Zero products as X = 1 on weight 0"}
    for axis, kind in zip(axes, ("x0", "x1")):
        ordered = sorted(found, key=lambda transfer: (transfer.worst, transfer.typical))
        for transfer in ordered:
            if transfer.worst or transfer.typical:
                colour = WORST_COLOUR if transfer.worst else TYPICAL_COLOUR
                axis.plot(range(ROWS + 1), transfer.inl[kind], color=colour, linewidth=1.2, marker=".", label=transfer.label)
            else:
                axis.plot(range(ROWS + 1), transfer.inl[kind], color=OTHER_COLOUR, linewidth=0.8)
        for bar in limit:
            axis.axhline(bar, color="0.4", linestyle="--", linewidth=0.8)
        axis.set(xlim=(0, ROWS), xlabel="Code", title=titles[kind])
        axis.set_xticks(range(0, ROWS + 1, 4))
    axes[0].set_ylabel("INL (LSB)")
    axes[0].plot([], [], color=OTHER_COLOUR, linewidth=0.8, label="other corners")
    axes[0].legend(loc="lower left", fontsize=7, frameon=False)
    save(figure, path)


def plot_spreads(path, found):
    figure = canvas(6.4, 3.2)
    axis = figure.subplots()
    for place, spread_at in enumerate(found):
        mean, sigma = statistics.fmean(spread_at.samples), statistics.stdev(spread_at.samples)
        offsets = [((sample % 9) - 4) * 0.05 for sample in range(len(spread_at.samples))]
        axis.scatter([place + offset for offset in offsets], spread_at.samples, s=5, color="tab:blue", linewidths=0)
        axis.errorbar(place + 0.35, mean, yerr=3 * sigma, color=TYPICAL_COLOUR, capsize=3, marker="_", linewidth=1)
    axis.set_xticks(range(len(found)), [spread_at.label.replace(" ", "\n", 1) for spread_at in found], fontsize=7)
    axis.set(xlim=(-0.6, len(found) - 0.3), ylabel="VOUT(0) - VOUT(8) (mV)")
    axis.scatter([], [], s=5, color="tab:blue", label="one sample")
    axis.errorbar([], [], yerr=[], color=TYPICAL_COLOUR, capsize=3, marker="_", linewidth=1, label="mean and 3 sigma")
    axis.legend(loc="best", fontsize=7, frameon=False)
    save(figure, path)


def plot_access(path, timings, corners):
    figure = canvas(6.4, 3.2)
    axis = figure.subplots()
    for corner in corners:
        table = timings[corner.name].read_delay
        loads = table.index_2
        axis.plot([load / FF for load in loads], [table.at(READ_SLEW, load) / NS for load in loads], marker="o", markersize=3,
                  linewidth=1.2, label=f"{corner.name} {corner.temp:g} C")
    axis.set(xlabel="Load on DOUT (fF)", ylabel="PULSE to DOUT (ns)", ylim=(0, None),
             title=f"Read of a stored 1, PULSE slew {READ_SLEW / PS:g} ps")
    axis.legend(loc="lower right", ncol=5, fontsize=7, frameon=False)
    save(figure, path)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def series(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def heading(text, mark="="):
    return [text, mark * len(text), ""]


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        if len(row) != len(header):
            raise DatasheetError(f"a table row of {len(row)} cells under a header of {len(header)}")
        lines += [f"   * - {row[0]}", *[f"     - {cell}" for cell in row[1:]]]
    return lines + [""]


def paragraph(*sentences):
    return [*textwrap.wrap(" ".join(sentences), 100, break_long_words=False, break_on_hyphens=False), ""]


def figure_lines(target, caption):
    return [f".. figure:: {target}", "   :width: 100%", "", f"   {caption}", ""]


def block_section():
    phases = [["precharge", "low", "low", "high", "RBL and VOUT at VDD"],
              ["evaluate", "high", "high for T_pulse", "high", "each active product sinks I_cell"],
              ["settle", "high", "low", "high", "RBL and C_S share the charge"],
              ["hold", "high", "low", "low", "VOUT holds VDD minus the drop"]]
    memory = [["write", "WWL[i] and WE high", "Row i stores DIN. With WE low, nothing is written."],
              ["precharge", "PRE_N low", "RBL is at VDD and DOUT low."],
              ["read", "PRE_N high, one X[i] high, then PULSE high with SAMPLE low and SAMPLE_N high",
               "DOUT rises when row i holds 1 and stays low when it holds 0."]]
    return [
        *heading("1 Block"),
        *paragraph("cim_column is a compute-in-memory column of 16 rows on IHP SG13G2 at 1.2 V.",
                   "It multiplies an input vector X[15:0] bit by bit with 16 stored one-bit weights and gives the",
                   "number of ones among the products as the drop of an analog voltage on VOUT.",
                   "The same column can be written and read as a memory of 16 one-bit words."),
        *paragraph("Each row holds an 8T bitcell (cim_bitcell) and a read wordline driver (cim_rwl_driver).",
                   "The bitcell is a six-transistor latch, written from WBL and WBLB through its pass gates while",
                   "WWL is high, with a separate read stack of two NMOS devices in series from RBL to VSS.",
                   "RD is gated by the stored node Q and RA by the read wordline RWL, so a read does not disturb",
                   "the latch. The driver asserts RWL = X AND PULSE, and a row therefore draws current from RBL only",
                   "while its input bit, its stored bit and PULSE are all high."),
        *paragraph("The 16 read stacks share one read bitline (RBL), which a PMOS device precharges to VDD.",
                   "A transmission-gate sampling switch joins RBL to the sampling capacitor C_S, a MIM capacitor",
                   "whose top plate is VOUT, and a second MIM plate adds capacitance on RBL itself. A write driver",
                   "(DIN and WE) and a sense inverter on RBL (DOUT) are placed in the periphery below row 0.",
                   "Every element is a kit device drawn in the column's own layout."),
        *paragraph("An evaluation has four phases, listed in the following table."),
        *list_table(["Phase", "PRE_N", "PULSE", "SAMPLE", "Result"], phases, [14, 10, 18, 10, 48]),
        *paragraph("For n active products, VOUT drops by n I_cell T_pulse / (C_RBL + C_S).",
                   "The transfer is judged by its end-point INL. With D(n) = VOUT(0) - VOUT(n), LSB = D(16)/16 and",
                   "INL(n) = (D(n) - n LSB)/LSB, the charge injection of the switch, which is common to every code,",
                   "cancels. VOUT(0) is taken with X all 0. Each code is made twice, once with its zero products",
                   "as X = 0 and once as X = 1 on a stored 0, and the worse INL is reported. A row with X = 1 and",
                   "weight 0 turns RA on while RD is off, so RBL charges the node between them although the",
                   "product is 0."),
        *paragraph("The memory operations are listed in the following table. WWL must stay low while PULSE is high."),
        *list_table(["Operation", "Inputs", "Result"], memory, [14, 46, 40]),
    ]


def ports_section():
    ports = [["X[15:0]", "input", "input vector, one bit a row"],
             ["PULSE", "input", "read pulse, width T_pulse"],
             ["WWL[15:0]", "input", "write wordlines"],
             ["DIN, WE", "input", "write data and write enable"],
             ["PRE_N", "input", "precharge, active low"],
             ["SAMPLE, SAMPLE_N", "input", "sampling switch control"],
             ["VOUT", "output", "sampled column output"],
             ["DOUT", "output", "sensed RBL, for memory reads"],
             ["VDD, VSS", "supply", "1.2 V and ground"]]
    return [*heading("2 Ports"),
            *paragraph("The ports are listed in the following table, in the order of the netlist.",
                       "A bus bit X[i] is the pin X_i of the netlist, the LEF and the Liberty view."),
            *list_table(["Port", "Direction", "Function"], ports, [22, 14, 64])]


def conditions_section(corners, rows):
    supplies = {corner.vdd for corner in corners}
    if len(supplies) != 1:
        raise DatasheetError(f"the corners of the specification have supplies {sorted(supplies)}, not one")
    temps = sorted({corner.temp for corner in corners} | {temp for row in rows for temp in row.temps})
    table = [[corner.name, PROCESSES.get(corner.process, corner.process), PASSIVES.get(corner.res, corner.res),
              PASSIVES.get(corner.cap, corner.cap)] for corner in corners]
    text = " and ".join(f"{temp:g}" for temp in temps)
    lines = [*heading("3 Operating conditions"),
             *paragraph(f"The column is specified at a supply of {supplies.pop():g} V on VDD, at {text} C and at the",
                        "process corners listed in the following table. Every row of the specification is judged at",
                        "each corner and temperature unless it names its own."),
             *list_table(["Corner", "MOS models", "Resistors", "Capacitors"], table, [12, 40, 24, 24])]
    for row in rows:
        if row.corners and row.reason:
            lines += paragraph(f"The row {row.name} ({row.title[0].lower() + row.title[1:]}) is judged at {series(list(row.corners))}",
                               f"only, because {row.reason}.")
    return lines


def spec_row(entry):
    run = f"``{entry.run}``" if entry.run.startswith("spec/") else entry.run
    return [f"{entry.row.title} (``{entry.row.name}``)", entry.row.limit, number(entry.value), at_text(entry.where), run,
            entry.status]


def specification_section(entries, goals, report, commit):
    table = [spec_row(entry) for entry in entries if not entry.row.samples] + [spec_row(entry) for entry in goals]
    mismatch_header, mismatch = mismatch_rows(entries)
    unmet = [entry for entry in entries + goals if entry.met is False or not entry.status.startswith(("met", "measured"))]
    if unmet:
        named = [f"{entry.row.title} (``{entry.row.name}``" + ", a stretch row" * entry.row.stretch + ")" for entry in unmet]
        closing = paragraph(f"The following {'rows are' if len(named) > 1 else 'row is'} not met in this run: {series(named)}.")
    else:
        closing = paragraph("Every row with a limit is met in this run.")
    goal_text = [f"The goal {entry.row.name} ({entry.row.limit}) is {number(entry.value)} at {at_text(entry.where)}."
                 for entry in goals]
    return [*heading("4 Specification"),
            *paragraph(f"The figures of this section are those of the sign-off run of the CI run of commit {commit}",
                       f"(signoff {report.get('version', '')}, verdict {report.get('verdict', '')}).",
                       "Each row of the specification and each of the column's own rows is listed in the following",
                       "table with its limit, its worst figure over the corners and temperatures, where that figure",
                       "was found and the bench run that gave it, as a folder of that sign-off run."),
            *list_table(["Row", "Limit", "Worst", "At", "Run", "Status"], table, [34, 14, 9, 9, 22, 12]),
            *closing,
            *paragraph("The Monte Carlo rows are listed in the following table. Each gives the mean step from code 8",
                       "to code 9 or the sample sigma of out8 = VOUT(0) - VOUT(8) at one corner and temperature.",
                       "They are stretch rows with no limit of their own.", *goal_text),
            *list_table(mismatch_header, mismatch, [10, 8, 10, 10, 8, 24, 30])]


def timing_section(timings, corners, arcs):
    header, rows = timing_rows(timings, corners)
    capacitance_header, capacitances = capacitance_rows(timings, corners)
    lines = [*heading("5 Read timing"),
             *paragraph("The Liberty view describes the column as a macro for memory reads, one file a corner at",
                        "the corners of the table below. The read arc from PULSE to DOUT holds with SAMPLE low and",
                        "SAMPLE_N high, and the setup of X to PRE_N with SAMPLE high and SAMPLE_N low. Delays are taken",
                        "at half VDD and transitions from 20 to 80%. The read figures of each corner are listed in the",
                        f"following table, the arcs at a PULSE slew of {READ_SLEW / PS:g} ps and {READ_LOAD / FF:g} fF",
                        "on DOUT, and each setup of X as the range of its table over the slews of X and of the pin",
                        "that it is related to."),
             *list_table(header, rows, [34, 6] + [12] * len(corners)),
             *paragraph("The input capacitances of each corner are listed in the following table."),
             *list_table(capacitance_header, capacitances, [34, 6] + [12] * len(corners))]
    if arcs is None:
        return lines + paragraph("No read-timing sign-off run was given, so this datasheet does not compare the",
                                 "read arc with ngspice.")
    table = []
    for corner in corners:
        arc = arcs[corner.name]
        measured = f"{picoseconds(arc.low_ps * PS)} to {picoseconds(arc.high_ps * PS)}"
        table.append([f"{corner.name} {corner.temp:g} C", f"{arc.slew_ps:g}", f"{arc.load_ff:g}",
                      picoseconds(arc.table_ps * PS), measured, "pass" if arc.passed else "fail"])
    return lines + [*paragraph("The arcs check of the read-timing sign-off run simulated the read arc of each Liberty",
                               "file again on the extracted column, at the point listed in the following table with",
                               "the delay that the table gives there and the least and greatest that ngspice found."),
                    *list_table(["Corner", "Slew (ps)", "Load (fF)", "Table (ps)", "ngspice (ps)", "Check"], table,
                                [16, 14, 14, 16, 24, 16])]


def plots_section(targets, hold_row, read_row, inl_row, arcs):
    access = ("The read access time of each corner is plotted in the figure below against the load on DOUT, from the "
              f"Liberty's delay table at a PULSE slew of {READ_SLEW / PS:g} ps.")
    access += (" The arcs check's comparison with ngspice is given in section 5." if arcs else
               " No read-timing sign-off run was given, so no comparison with ngspice is shown.")
    return [*heading("6 Plots"),
            *paragraph("The butterfly curves of the hold SNM of the bitcell and of the read SNM of row 0 in the",
                       "extracted column are plotted in the figure below, at tt 27 C and at the worst point of",
                       f"each row ({hold_row.name} and {read_row.name})."),
            *figure_lines(targets["butterfly"], "Butterfly curves, QB against forced Q and Q against forced QB. "
                          "The legend gives the SNM, the side of the smaller of the two largest squares."),
            *paragraph("The INL against code of both zero kinds is plotted in the figure below at every point of the",
                       f"row {inl_row.name}, with its limit dashed."),
            *figure_lines(targets["inl"], "End-point INL against code on the extracted column, tt 27 C in black "
                          "and the worst point in red."),
            *paragraph("The Monte Carlo spread of out8 = VOUT(0) - VOUT(8) is plotted in the figure below, every",
                       "sample of each corner and temperature."),
            *figure_lines(targets["mc"], "VOUT(0) - VOUT(8) of each mismatch sample, with the mean and 3 sigma "
                          "beside each set."),
            *paragraph(access),
            *figure_lines(targets["access"], "PULSE rising to DOUT at half VDD on a read of a stored 1, one line a corner.")]


def document(command, commit, sections):
    lines = ["..", "   Generated by copcolumnsizer.datasheet; edit the generator, not this file.", "",
             "=" * 20, "cim_column datasheet", "=" * 20, "",
             *paragraph(f"This datasheet is generated by ``{command}`` from the sign-off run of the CI run of",
                        f"commit {commit}.")]
    for section in sections:
        lines += section
    return "\n".join(lines).rstrip("\n") + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parser():
    found = argparse.ArgumentParser(prog=PROGRAM, description="The column's datasheet from one sign-off run")
    found.add_argument("--run", required=True, help="sign-off run folder of signoff/cim.toml")
    found.add_argument("--read-run", help="sign-off run folder of signoff/cim_read.toml, for the arcs check")
    found.add_argument("--library", required=True, help="folder of the Liberty files cim_column_CORNER.lib")
    found.add_argument("--commit", required=True, help="commit of the CI run that made the sign-off run")
    found.add_argument("--output", required=True, help="datasheet to write (rst)")
    found.add_argument("--figures", required=True, help="folder for the PNG plots")
    found.add_argument("--limits", default="signoff/cim.limits.toml", help="specification")
    found.add_argument("--config", default="signoff/cim.toml", help="sign-off configuration, for its own rows")
    found.add_argument("--read-limits", default="signoff/cim_read.limits.toml", help="corners of the Liberty")
    return found


@dataclass
class Limits:
    corners: list
    rows: list
    goals: list


def load_limits(limits, config):
    """Corners of the specification, its rows then the configuration's own, and the goals of both."""
    limits_table, config_table = read_toml(limits), read_toml(config)
    try:
        corners = spec.Limits(limits_table).corners
    except (spec.SpecError, kit.KitError) as problem:
        raise DatasheetError(f"{limits}: {problem}") from None
    rows = rows_of(limits_table, limits) + rows_of(config_table, config)
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{config} repeats a row of {limits}")
    return Limits(corners, rows, limits_table.get("goal", []) + config_table.get("goal", []))


def build(options, command):
    if not re.fullmatch(r"[0-9a-f]{7,40}", options.commit):
        raise DatasheetError(f"--commit takes a commit's hexadecimal name, not {options.commit!r}")
    run = Path(options.run)
    limits = load_limits(options.limits, options.config)

    report = read_report(run)
    values = read_values(run)
    entries = specification(run, limits.rows, report, values)
    goals = goal_entries(run, limits.goals, report, entries)

    try:
        read_corners = spec.Limits(read_toml(options.read_limits)).corners
    except (spec.SpecError, kit.KitError) as problem:
        raise DatasheetError(f"{options.read_limits}: {problem}") from None
    timings = read_library(options.library, read_corners)
    arcs = read_arcs(options.read_run, read_corners) if options.read_run else None

    typical = f"{limits.corners[0].name} temp={limits.corners[0].temp:g}"
    hold_row, read_row = row_with(limits.rows, HOLD_FIGURE)[0], row_with(limits.rows, READ_FIGURE)[0]
    inl_row = row_with(limits.rows, INL_FIGURE)[0]
    hold = butterflies(run, hold_row, values[hold_row.name], typical)
    read = butterflies(run, read_row, values[read_row.name], typical)
    inl = transfers(run, inl_row, values[inl_row.name], typical)
    mc = spreads(run, limits.rows, values)

    output, figures = Path(options.output), Path(options.figures)
    output.parent.mkdir(parents=True, exist_ok=True)
    figures.mkdir(parents=True, exist_ok=True)
    names = {"butterfly": "butterfly.png", "inl": "inl.png", "mc": "mc_out8.png", "access": "access.png"}
    plot_butterflies(figures / names["butterfly"], hold, read, limits.corners[0].vdd)
    plot_transfers(figures / names["inl"], inl, [bar for bar in (inl_row.most, inl_row.most and -inl_row.most) if bar is not None])
    plot_spreads(figures / names["mc"], mc)
    plot_access(figures / names["access"], timings, read_corners)
    targets = {key: Path(os.path.relpath(figures / name, output.parent)).as_posix() for key, name in names.items()}

    text = document(command, options.commit, [
        block_section(), ports_section(), conditions_section(limits.corners, limits.rows),
        specification_section(entries, goals, report, options.commit), timing_section(timings, read_corners, arcs),
        plots_section(targets, hold_row, read_row, inl_row, arcs)])
    output.write_text(text)
    return [figures / name for name in names.values()]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    options = parser().parse_args(argv)
    try:
        written = build(options, shlex.join([*PROGRAM.split(), *argv]))
    except (DatasheetError, liberty.LibertyError, butterfly.ButterflyError, column_bench.InlError) as problem:
        print("datasheet not written: " + " ".join(str(problem).split()), file=sys.stderr)
        return 1
    print(f"wrote {options.output} and {len(written)} plots in {options.figures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
