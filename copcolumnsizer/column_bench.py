# ==============================================================================
# column_bench.py : column decks and their post scripts
# ==============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

from . import wiring

ROWS = 16
STEP_PS = 5
SETTLE_PS = 200
RECHARGE_PS = 2000
TITLE = "* column_inl : 33 evaluations, every code with its zero products as X = 0 and as X = 1 on weight 0"


class InlError(ValueError):
    pass


@dataclass(frozen=True)
class Vector:
    """One evaluation: code n made with its zero products as X = 0 ('x0') or as X = 1 on weight 0 ('x1')."""
    kind: str
    code: int

    @property
    def inputs(self):
        """X and weights; 'one' puts X high on row code alone."""
        if self.kind == "x0":
            return [int(row < self.code) for row in range(ROWS)], [1] * ROWS
        if self.kind == "one":
            return [int(row == self.code) for row in range(ROWS)], [1] * ROWS
        return [1] * ROWS, [int(row < self.code) for row in range(ROWS)]


# code 16 is the same evaluation in both sets, so it runs once
VECTORS = [Vector("x0", code) for code in range(ROWS + 1)] + [Vector("x1", code) for code in range(ROWS)]


def times(t_pulse_ps):
    """Phase edges in ps: PULSE rises and falls, SAMPLE falls, VOUT is read, and the recharge starts."""
    rise = 60
    fall = rise + t_pulse_ps
    sample = fall + SETTLE_PS
    return {"rise": rise, "fall": fall, "sample": sample, "vout": sample + 60, "recharge": sample + 100}


def _circuit(column, title, loads=()):
    """Title, column, weights, inputs and phases of a column deck, up to its .control section.

    loads are element lines that the sizer adds beside the column (its wiring loads); signoff's decks have none.
    """
    edge = times(column["t_pulse_ps"])
    node = wiring.port_nodes(loads)
    ports = " ".join(f"x{row}" for row in reversed(range(ROWS))) + f" {node['pulse']} " + " ".join(["0"] * ROWS)
    lines = [title, f"* written by copcolumnsizer.column_bench for a {column['t_pulse_ps']:g} ps pulse", "",
             ".param " + " ".join(f"x{row}=0" for row in range(ROWS)),
             ".param " + " ".join(f"w{row}=1" for row in range(ROWS)), "",
             "* WWL, DIN and WE low, so the write driver holds both bitlines at VDD",
             f"xdut {ports} 0 0 pre_n sample sample_n vout dout {node['vdd']} {node['0']} cim_column", ""]
    if loads:
        lines += ["* wiring loads of the sizing bench, beside the column", *loads, ""]
    lines.append("* weights")
    lines += [f".ic v(xdut.xrow_{row}.q)={{w{row} * vdd}} v(xdut.xrow_{row}.qb)={{(1 - w{row}) * vdd}}" for row in range(ROWS)]
    lines += ["", "* supply and inputs", "vvdd vdd 0 {vdd}"]
    lines += [f"vx{row} x{row} 0 {{x{row} * vdd}}" for row in range(ROWS)]
    c = f"{edge['recharge']}p"
    lines += ["", "* precharge off, pulse, settle, SAMPLE falls; precharge and SAMPLE return for the energy run",
              f"vpre pre_n 0 pwl(0 0 20p 0 30p {{vdd}} {c} {{vdd}} {edge['recharge'] + 10}p 0)",
              f"vpulse pulse 0 pwl(0 0 {edge['rise'] - 5}p 0 {edge['rise'] + 5}p {{vdd}} {edge['fall'] - 5}p {{vdd}} {edge['fall'] + 5}p 0)",
              f"vsample sample 0 pwl(0 {{vdd}} {edge['sample'] - 10}p {{vdd}} {edge['sample'] + 10}p 0 {c} 0 {edge['recharge'] + 10}p {{vdd}})",
              f"vsample_n sample_n 0 pwl(0 0 {edge['sample'] - 10}p 0 {edge['sample'] + 10}p {{vdd}} {c} {{vdd}} {edge['recharge'] + 10}p 0)",
              ""]
    return lines, edge


def _evaluation(vector, edge, stop=None):
    """Control lines that set one vector, reset and simulate it, and measure VOUT and the least RBL."""
    x, w = vector.inputs
    # alterparam takes one parameter a line
    lines = [f"* {vector.kind} {vector.code}"]
    lines += [f"alterparam x{row}={x[row]}" for row in range(ROWS)]
    lines += [f"alterparam w{row}={w[row]}" for row in range(ROWS)]
    lines += ["reset", f"tran {STEP_PS}p {stop or edge['vout'] + 10}p",
              f"meas tran vout find v(vout) at={edge['vout']}p",
              f"meas tran rbl_min min v(xdut.rbl) from={edge['rise']}p to={edge['sample']}p"]
    return lines


def _rwl_edges():
    """Control lines that measure every RWL's width at half VDD and its 10 to 90% edges, all rows being on."""
    lines = ["let rwl_supply = v(vdd)[0]", "let rwl_half = 0.5 * rwl_supply", "let rwl_low = 0.1 * rwl_supply",
             "let rwl_high = 0.9 * rwl_supply"]
    for row in range(ROWS):
        net = f"v(xdut.rwl_{row})"
        lines += [f"meas tran rwl_width_{row} trig {net} val=$&rwl_half rise=1 targ {net} val=$&rwl_half fall=1",
                  f"meas tran rwl_rise_{row} trig {net} val=$&rwl_low rise=1 targ {net} val=$&rwl_high rise=1",
                  f"meas tran rwl_fall_{row} trig {net} val=$&rwl_high fall=1 targ {net} val=$&rwl_low fall=1",
                  f'echo "column_inl rwl {row} width $&rwl_width_{row} rise $&rwl_rise_{row} fall $&rwl_fall_{row}"']
    return lines


def inl_deck(column, vectors=None, title=TITLE, energy=True, edges=None, loads=()):
    """The column_inl deck for the [column] table's pulse width, or a deck of some of its vectors.

    With energy, the code-16 evaluation runs on through the recharge and the supply charge is measured.
    With edges (as energy unless given), the width and edges of every RWL are measured on that evaluation.
    """
    edges = energy if edges is None else edges
    lines, edge = _circuit(column, title, loads)
    lines.append(".control")
    for vector in vectors or VECTORS:
        full = vector == Vector("x0", ROWS)
        recharge = energy and full
        stop = edge["recharge"] + RECHARGE_PS if recharge else None
        lines += _evaluation(vector, edge, stop)
        lines.append(f'echo "column_inl vector {vector.kind} {vector.code} vout $&vout rbl_min $&rbl_min"')
        if recharge:
            lines += [f"meas tran supply_charge integ i(vvdd) from=0 to={stop}p", 'echo "column_inl energy_j $&supply_charge"']
        if edges and full:
            lines += _rwl_edges()
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


MC_TITLE = "* column_mc : one mismatch sample, VOUT at codes 0, 8 and 9"
ROWS_TITLE = "* column_rows : each row alone against X all 0"
ROW_VECTORS = [Vector("x0", 0)] + [Vector("one", row) for row in range(ROWS)]


def mc_deck(column, loads=()):
    """The column_mc deck: out8_mv = VOUT(0) - VOUT(8) and step8_mv = VOUT(8) - VOUT(9) of one sample."""
    lines, edge = _circuit(column, MC_TITLE, loads)
    # results live in the const plot, which every later tran plot can read
    lines += [".control", "let vout_0 = 0", "let vout_8 = 0", "let vout_9 = 0"]
    for code in (0, 8, 9):
        lines += _evaluation(Vector("x0", code), edge)
        lines.append(f"let vout_{code} = vout")
    lines += ["let out8_mv = 1000 * (vout_0 - vout_8)", "let step8_mv = 1000 * (vout_8 - vout_9)",
              "print out8_mv step8_mv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rows_deck(column, loads=()):
    """The column_rows deck: X all 0, then each row alone with X high on it."""
    lines, edge = _circuit(column, ROWS_TITLE, loads)
    lines.append(".control")
    for vector in ROW_VECTORS:
        lines += _evaluation(vector, edge)
        lines.append(f'echo "column_rows vector {vector.kind} {vector.code} vout $&vout"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

_VECTOR = re.compile(r"^column_inl vector (x[01]) (\d+) vout (\S+) rbl_min (\S+)\s*$")
_ENERGY = re.compile(r"^column_inl energy_j (\S+)\s*$")
_RWL = re.compile(r"^column_inl rwl (\d+) width (\S+) rise (\S+) fall (\S+)\s*$")


def _number(text, line):
    try:
        return float(text)
    except ValueError:
        raise InlError(f"not a number in {line!r}") from None


def read(log, vectors=None, energy=True):
    """(vout by vector, least RBL by vector, supply charge) from the ngspice log of the deck.

    Every vector of vectors (all 33 when None) must be there, and the supply charge too when energy is set.
    """
    vout, rbl, charge = {}, {}, None
    for line in log.split("\n"):
        line = line.strip()
        if not line.startswith("column_inl"):
            continue
        match, supply = _VECTOR.match(line), _ENERGY.match(line)
        if _RWL.match(line):
            continue
        if match:
            vector = Vector(match[1], int(match[2]))
            vout[vector] = _number(match[3], line)
            rbl[vector] = _number(match[4], line)
        elif supply:
            charge = _number(supply[1], line)
        else:
            raise InlError(f"cannot read the line {line!r}")
    missing = [f"{vector.kind} {vector.code}" for vector in vectors or VECTORS if vector not in vout]
    if missing:
        raise InlError(f"the log has no evaluation of {', '.join(missing)}")
    if energy and charge is None:
        raise InlError("the log has no supply charge of the code-16 evaluation")
    return vout, rbl, charge


def inl(vout):
    """Worst |INL| in LSB of each set over the codes that vout holds, and the LSB in V, against one VOUT(0)
    (X all 0) and D(16)."""
    reference = vout[Vector("x0", 0)]
    full = reference - vout[Vector("x0", ROWS)]
    if full <= 0:
        raise InlError(f"D(16) is {1000 * full:.3f} mV, so the column gives no step to judge")
    lsb = full / ROWS
    worst = {}
    for kind in ("x0", "x1"):
        errors = []
        for code in range(ROWS + 1):
            vector = Vector(kind, code) if code < ROWS else Vector("x0", ROWS)
            if vector in vout:
                errors.append(abs((reference - vout[vector]) - code * lsb) / lsb)
        if errors:
            worst[kind] = max(errors)
    return worst, lsb


def rwl_edges(log):
    """{row: (width, rise, fall)} in s of every RWL, from the code-16 evaluation of the deck's log."""
    found = {}
    for line in log.split("\n"):
        line = line.strip()
        if not line.startswith("column_inl rwl"):
            continue
        match = _RWL.match(line)
        if not match:
            raise InlError(f"cannot read the line {line!r}")
        figures = tuple(_number(text, line) for text in match.groups()[1:])
        if min(figures) <= 0:
            raise InlError(f"an RWL width or edge of zero or below in {line!r}")
        found[int(match[1])] = figures
    missing = [str(row) for row in range(ROWS) if row not in found]
    if missing:
        raise InlError(f"the log has no RWL width and edges of row {', '.join(missing)}")
    return found


def rwl_figures(edges):
    """Least width, slowest edge and least width over its own slower edge, over the rows, in ps."""
    ratios = {row: width / max(rise, fall) for row, (width, rise, fall) in edges.items()}
    worst = min(ratios, key=ratios.get)
    return {"rwl_width_ps": 1e12 * min(width for width, _, _ in edges.values()),
            "rwl_edge_ps": 1e12 * max(max(rise, fall) for _, rise, fall in edges.values()),
            "rwl_pulse_edges": ratios[worst], "rwl_worst_row": worst}


def figures(log, vdd):
    vout, rbl, charge = read(log)
    worst, lsb = inl(vout)
    return {"inl_lsb": max(worst.values()), "inl_x0_lsb": worst["x0"], "inl_x1_lsb": worst["x1"], "lsb_mv": 1000 * lsb,
            "rbl_least_mv": 1000 * rbl[Vector("x0", ROWS)], "energy_pj": energy_pj(charge, vdd), **rwl_figures(rwl_edges(log))}


def energy_pj(charge, vdd):
    """Energy drawn from the supply, from the integral of the VDD source's current (negative when it delivers)."""
    if charge >= 0:
        raise InlError(f"the supply took in {charge:.3e} C over the evaluation instead of delivering charge")
    return -1e12 * vdd * charge


def run_log(folder, error=InlError):
    """The deck's log that signoff leaves in folder; a missing log raises error."""
    path = Path(folder) / "run.log"
    try:
        return path.read_text()
    except OSError as problem:
        raise error(f"cannot read {path}: {problem.strerror}") from None


def post(folder, vdd):
    return figures(run_log(folder), vdd)


# ------------------------------------------------------------------------------
# Row spread
# ------------------------------------------------------------------------------

_ROW = re.compile(r"^column_rows vector (x0|one) (\d+) vout (\S+)\s*$")


def row_steps(log):
    """Step of each row alone, VOUT(X all 0) - VOUT(row), in V."""
    vout = {}
    for line in log.split("\n"):
        line = line.strip()
        if not line.startswith("column_rows"):
            continue
        match = _ROW.match(line)
        if not match:
            raise InlError(f"cannot read the line {line!r}")
        vout[Vector(match[1], int(match[2]))] = _number(match[3], line)
    missing = [f"{vector.kind} {vector.code}" for vector in ROW_VECTORS if vector not in vout]
    if missing:
        raise InlError(f"the log has no evaluation of {', '.join(missing)}")
    return [vout[Vector("x0", 0)] - vout[Vector("one", row)] for row in range(ROWS)]


def spread(steps):
    """Largest |step - mean| over the rows, in percent of the mean step."""
    if len(steps) != ROWS:
        raise InlError(f"{len(steps)} row steps, not {ROWS}")
    mean = sum(steps) / len(steps)
    if mean <= 0:
        raise InlError(f"the mean row step is {1000 * mean:.3f} mV, so there is no step to compare with")
    return 100 * max(abs(step - mean) for step in steps) / mean


def rows_post(folder):
    steps = row_steps(run_log(folder))
    worst = max(range(ROWS), key=lambda row: abs(steps[row] - sum(steps) / ROWS))
    return {"spread_pct": spread(steps), "worst_row": worst, "mean_step_mv": 1000 * sum(steps) / ROWS}
