# ==============================================================================
# column_sizer.py : column periphery and pulse by optuna
# ==============================================================================

import math
import resource
import shutil
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import optuna

from . import benches, column_bench, kit, mismatch, simulate, sizer, sizes as sizes_module, spec, wiring as wiring_module
from .circuits import bitcell, column as column_circuit
from .column_bench import Vector
from .floorplan import FloorplanError, cim_column

SEED = 1
TRIALS = 80
FINALISTS = 2
MC_SAMPLES = 20
POLISH_PASSES = 4

# Budgets of architecture section 1.4, and the own rows rbl_headroom and rwl_pulse_edges of signoff/cim.toml
INL_BUDGET_LSB = 0.5
RBL_LEAST_MV = 600.0
RWL_EDGES_LEAST = 5.0
STEP_TARGET_MV = 25.0
STEP_WINDOW = 0.10

# Screening: codes of both zero kinds at the points that bound each figure. In the signoff run of the
# starting column the zero products as X = 1 were worst at sf 85 C (0.572 LSB) ahead of ss 85 C (0.557 LSB),
# and at ff 27 C they peak near code 5, so both 85 C points and ff 27 C carry the INL codes. The RWL edges
# are measured at ff 27 C and ss 85 C, where the extracted column had its least ratio (5.43 edges).
INL_VECTORS = ([Vector("x0", code) for code in (0, 1, 8, 15, 16)] + [Vector("x1", code) for code in (0, 1, 5, 8, 15)])
ENDS = [Vector("x0", 0), Vector("x0", 16)]
SCREEN = {("tt", 27.0): ENDS, ("ff", 27.0): INL_VECTORS, ("fs", 27.0): ENDS, ("ss", 85.0): INL_VECTORS,
          ("sf", 85.0): INL_VECTORS}
ENERGY_POINT = ("ff", 27.0)
EDGE_POINTS = (("ff", 27.0), ("ss", 85.0))
STEP_POINT = ("tt", 27.0)
MC_POINTS = (("tt", 27.0), ("ss", 27.0))
ROWS_POINT = ("ss", 85.0)

# Search space; widths in um, the pulse in ps, C_S in fF over both plates, and the share of it on RBL.
# Every point can be drawn: the periphery draws at most 10 switch fingers of 1.25 um and a precharge of
# 0.6 um or more; the RWL driver fits the row height of the bitcell only with its NAND2 NMOS 0.5 um wider
# than the inverter's (the X contact sits above the inverter's gate contact) and with the NAND2 NMOS and the
# wider PMOS together at most 1.79 um. A test draws every corner of the space.
SPACE = {
    "cs_ff":           (100.0, 300.0, 5.0),
    "rbl_share":       (0.0, 0.5, 0.05),
    "t_pulse_ps":      (80.0, 240.0, 5.0),
    "switch_w":        (2.0, 12.5, 0.5),
    "driver_nand_n_w": (0.95, 1.15, 0.05),
    "driver_nand_p_w": (0.3, 0.6, 0.05),
    "driver_inv_n_w":  (0.3, 0.45, 0.05),
    "driver_inv_p_w":  (0.3, 0.6, 0.05),
    "precharge_w":     (0.6, 4.0, 0.1),
}
FINGER_UM = 1.25

# The samplers: optuna's TPE, its random search, and TPE whose first trial is the analytic first cut
SAMPLERS = ("tpe", "random", "first_cut")

# The samplers minimise the energy plus this many pJ for each whole limit missed.
PENALTY_PJ = 1.0
# The energy is compared to this resolution, then the area decides.
ENERGY_RESOLUTION_PJ = 0.001


SizerError = sizer.SizerError


# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Plan:
    """The column floorplan of a design: pitch and height in um, and the width of its MIM plates."""
    pitch_um: float
    height_um: float
    mim_width_um: float

    @property
    def area_um2(self):
        return self.pitch_um * self.height_um


def plan_of(devices, rules, table):
    """The drawn column of a [column] table; FloorplanError when the floorplans cannot draw it."""
    cell, driver, strip, _ = cim_column.parts(devices, table, None, rules)
    drawn = cim_column.column(cell, driver, strip, table, rules)
    x0, x1 = cim_column.mim_span(drawn.box.x1 - drawn.box.x0, rules)
    return Plan((drawn.box.x1 - drawn.box.x0) / 1000, (drawn.box.y1 - drawn.box.y0) / 1000, (x1 - x0) / 1000)


def mim_bound_ff(devices, rules, table):
    """The largest C_S over both plates, split as the table splits it, that the column draws over its rows."""
    cell, driver, strip, _ = cim_column.parts(devices, table, None, rules)
    return cim_column.mim_bound_ff(cell, driver, strip, table, rules)


def least_plate_ff(devices, rules, table):
    """The least plate on RBL that the column draws: Mim.a, and room for a Vmim under its TopMetal1 strip."""
    cell, driver, strip, _ = cim_column.parts(devices, table, None, rules)
    return cim_column.least_rbl_ff(cell, driver, strip, table, rules)


def table_of(parameters, base, least_ff=0.0):
    """The [column] table of a point of SPACE, the rest of base unchanged.

    A share of C_S on RBL that would give a plate below least_ff goes behind the switch instead.
    """
    value = {key: round(round(parameters[key] / step) * step, 3) for key, (_, _, step) in SPACE.items()}
    table = dict(base)
    rbl_ff = round(value["cs_ff"] * value["rbl_share"], 2)
    if rbl_ff < least_ff:
        rbl_ff = 0.0
    table["cs_ff"] = round(value["cs_ff"] - rbl_ff, 2)
    table["rbl_cs_ff"] = rbl_ff
    table["t_pulse_ps"] = int(value["t_pulse_ps"])
    table["switch_n_w"] = table["switch_p_w"] = value["switch_w"]
    table["switch_fingers"] = max(1, math.ceil(value["switch_w"] / FINGER_UM - 1e-9))
    for key in ("driver_nand_n_w", "driver_nand_p_w", "driver_inv_n_w", "driver_inv_p_w", "precharge_w"):
        table[key] = value[key]
    return table


# ------------------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Limit:
    name: str
    sense: str
    value: float

    def margin(self, figure):
        """Distance to the limit in parts of it, positive when met."""
        distance = figure - self.value if self.sense == "min" else self.value - figure
        return distance / abs(self.value)


def limits_of(limits):
    """Each column constraint with its bound, from the limits file where it gives one."""
    inl = limits.row("column_inl")["max"] * INL_BUDGET_LSB
    spread = limits.row("row_step_spread")["max"]
    ratio = limits.goal("step8_over_sigma")["min"]
    return {"inl_lsb": Limit("inl_lsb", "max", inl), "rbl_least_mv": Limit("rbl_least_mv", "min", RBL_LEAST_MV),
            "rwl_pulse_edges": Limit("rwl_pulse_edges", "min", RWL_EDGES_LEAST),
            "spread_pct": Limit("spread_pct", "max", spread), "step_over_sigma": Limit("step_over_sigma", "min", ratio),
            "step_low_mv": Limit("step_low_mv", "min", STEP_TARGET_MV * (1 - STEP_WINDOW)),
            "step_high_mv": Limit("step_high_mv", "max", STEP_TARGET_MV * (1 + STEP_WINDOW))}


# figures that each constraint reads; the unit step is held from both sides
READS = {"inl_lsb": "inl_lsb", "rbl_least_mv": "rbl_least_mv", "rwl_pulse_edges": "rwl_pulse_edges",
         "spread_pct": "spread_pct", "step_over_sigma": "step_over_sigma", "step_low_mv": "step_mv",
         "step_high_mv": "step_mv"}


def check(figures, bounds):
    """(name, point, figure, margin) of each constraint whose figure was measured, in a fixed order.

    figures maps a figure's name to (point, value) at its worst point.
    """
    results = []
    for name, limit in bounds.items():
        if READS[name] in figures:
            point, value = figures[READS[name]]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizerError(f"{READS[name]} at {point} is not a number: {value!r}")
            results.append((name, point, value, limit.margin(value)))
    return results


@dataclass
class Outcome:
    table: dict
    parameters: dict = field(default_factory=dict)
    area_um2: float = float("nan")
    figures: dict = field(default_factory=dict)
    checks: list = field(default_factory=list)
    runs: int = 0
    cpu_s: float = 0.0
    failure: str = ""
    verified: bool = False

    @property
    def energy_pj(self):
        return self.figures["energy_pj"][1] if "energy_pj" in self.figures else float("inf")

    @property
    def met(self):
        """Every constraint measured so far holds."""
        return not self.failure and bool(self.checks) and all(margin >= 0 for *_, margin in self.checks)

    @property
    def feasible(self):
        return self.verified and self.met

    @property
    def key(self):
        return (round(self.energy_pj / ENERGY_RESOLUTION_PJ), self.area_um2)

    @property
    def penalized(self):
        if self.failure:
            return 1e3
        return self.energy_pj + PENALTY_PJ * sum(max(0.0, -margin) for *_, margin in self.checks)

    def misses(self):
        if self.failure:
            return [self.failure]
        return [f"{name} {value:.4g} at {point}, {100 * -margin:.1f}% past its limit"
                for name, point, value, margin in self.checks if margin < 0]


def best(outcomes, verified=True):
    """The design of least energy, then least area, among those that meet every constraint; the earlier on a tie."""
    chosen = None
    for outcome in outcomes:
        if not outcome.met or (verified and not outcome.verified):
            continue
        if chosen is None or outcome.key < chosen.key:
            chosen = outcome
    return chosen


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

class Runner:
    """Runs decks through the batch runner, at most one ngspice a core across every search thread."""

    def __init__(self, workers=None):
        self.pool = ThreadPoolExecutor(max_workers=simulate.workers(workers))

    def run(self, jobs):
        """(folder, text, files) jobs, in order."""
        futures = [self.pool.submit(simulate.run, text, folder, files) for folder, text, files in jobs]
        return [future.result() for future in futures]

    def close(self):
        self.pool.shutdown()


def _label(point):
    return f"{point[0]} {point[1]:g} C"


def _inl_figures(figures, point, log, vectors, vdd, energy, edges):
    vout, rbl, charge = column_bench.read(log, vectors, energy)
    worst, lsb = column_bench.inl(vout)
    _worse(figures, "inl_lsb", point, max(worst.values()), max)
    _worse(figures, "rbl_least_mv", point, 1000 * rbl[Vector("x0", 16)], min)
    _worse(figures, "lsb_mv", point, 1000 * lsb, min)
    if energy:
        _worse(figures, "energy_pj", point, column_bench.energy_pj(charge, vdd), max)
    if edges:
        _worse(figures, "rwl_pulse_edges", point, column_bench.rwl_figures(column_bench.rwl_edges(log))["rwl_pulse_edges"], min)
    return lsb


def _worse(figures, name, point, value, pick):
    """Keeps the worse of the figure held so far and this one (the greater for max, the least for min)."""
    if name not in figures or pick(value, figures[name][1]) != figures[name][1]:
        figures[name] = (_label(point), value)


def _fresh(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    return folder


def screen(table, devices, rules, limits, runner, folder, bounds, loads=()):
    """Screened figures of one design at the points of SCREEN, with loads (wiring) beside the column.

    A design that the floorplans cannot draw fails without a run.
    """
    outcome = Outcome(table)
    try:
        outcome.area_um2 = plan_of(devices, rules, table).area_um2
    except FloorplanError as problem:
        outcome.failure = f"floorplan: {problem}"
        return outcome
    folder = _fresh(folder)
    try:
        netlist = column_circuit.write(devices, table, rules, folder / "cim_column.spice")
        jobs = []
        for point, vectors in SCREEN.items():
            deck = column_bench.inl_deck(table, vectors, "* column screen", point == ENERGY_POINT, point in EDGE_POINTS, loads)
            jobs.append((folder / f"{point[0]}_{point[1]:g}", simulate.deck(deck, limits.corner(*point)),
                         {"cells.spice": netlist}))
        runs = runner.run(jobs)
        outcome.runs, outcome.cpu_s = len(runs), sum(run.cpu_s for run in runs)
        for (point, vectors), run in zip(SCREEN.items(), runs):
            lsb = _inl_figures(outcome.figures, point, run.log, vectors, limits.corner(*point).vdd, point == ENERGY_POINT,
                               point in EDGE_POINTS)
            if point == STEP_POINT:
                outcome.figures["step_mv"] = (_label(point), 1000 * lsb)
    except (simulate.SimulationError, column_bench.InlError) as problem:
        outcome.failure = f"simulation: {problem}"
        return outcome
    outcome.checks = check(outcome.figures, bounds)
    return outcome


def verify(outcome, devices, rules, limits, runner, folder, bounds, samples=MC_SAMPLES, loads=()):
    """Every corner and temperature with all 33 vectors, a short mismatch run and the row spread."""
    table = outcome.table
    result = Outcome(table, outcome.parameters, outcome.area_um2, verified=True)
    folder = _fresh(folder)
    try:
        result.area_um2 = plan_of(devices, rules, table).area_um2
        netlist = column_circuit.write(devices, table, rules, folder / "cim_column.spice")
        files = {"cells.spice": netlist}
        points = [(corner.name, corner.temp) for corner in limits.points("column_inl")]
        jobs = [(folder / f"inl_{name}_{temp:g}", simulate.deck(column_bench.inl_deck(table, loads=loads),
                                                                limits.corner(name, temp)), files)
                for name, temp in points]
        for name, temp in MC_POINTS:
            jobs += [(folder / f"mc_{name}_{temp:g}_{seed}",
                      simulate.deck(column_bench.mc_deck(table, loads), limits.corner(name, temp), "cells.spice", seed), files)
                     for seed in range(1, samples + 1)]
        jobs.append((folder / "rows", simulate.deck(column_bench.rows_deck(table, loads), limits.corner(*ROWS_POINT)), files))
        runs = runner.run(jobs)
        result.runs, result.cpu_s = len(runs), sum(run.cpu_s for run in runs)

        for point, run in zip(points, runs):
            lsb = _inl_figures(result.figures, point, run.log, None, limits.corner(*point).vdd, True, True)
            if point == STEP_POINT:
                result.figures["step_mv"] = (_label(point), 1000 * lsb)
        start = len(points)
        for name, temp in MC_POINTS:
            chunk = runs[start:start + samples]
            start += samples
            steps = [_printed(run, "step8_mv") for run in chunk]
            outs = [_printed(run, "out8_mv") for run in chunk]
            step, _ = mismatch.mean_sigma(steps)
            _, sigma = mismatch.mean_sigma(outs)
            if sigma <= 0:
                raise mismatch.MismatchError("the sigma of out8 is 0")
            _worse(result.figures, "step_over_sigma", (name, temp), step / sigma, min)
        steps = column_bench.row_steps(runs[-1].log)
        result.figures["spread_pct"] = (_label(ROWS_POINT), column_bench.spread(steps))
    except FloorplanError as problem:
        result.failure = f"floorplan: {problem}"
        return result
    except (simulate.SimulationError, column_bench.InlError, mismatch.MismatchError) as problem:
        result.failure = f"simulation: {problem}"
        return result
    result.checks = check(result.figures, bounds)
    return result


def _printed(run, name):
    if name not in run.values:
        raise mismatch.MismatchError(f"{run.folder}: the log prints no {name}")
    return run.values[name]


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def search(evaluate, sampler_name, trials=TRIALS, seed=SEED, space=SPACE, start=None):
    """One optuna study; evaluate(parameters, number) gives an Outcome. Returns every trial's Outcome in order.

    start, a point of the space, is the study's first trial (the first_cut sampler is TPE from such a start).
    """
    chosen_sampler = sizer.sampler("tpe" if sampler_name == "first_cut" else sampler_name, seed)
    outcomes = []

    def objective(trial):
        parameters = {key: trial.suggest_float(key, low, high, step=step) for key, (low, high, step) in space.items()}
        outcome = evaluate(parameters, trial.number)
        outcome.parameters = parameters
        outcomes.append(outcome)
        return outcome.penalized

    study = optuna.create_study(direction="minimize", sampler=chosen_sampler)
    if start is not None:
        study.enqueue_trial(start)
    study.optimize(objective, n_trials=trials)
    return outcomes


def first_met(outcomes):
    """(trial number, ngspice runs, CPU seconds) up to and including the first screened design that meets every row."""
    return reached(outcomes, float("inf"))


def reached(outcomes, energy_pj):
    """(trial number, ngspice runs, CPU seconds) up to and including the first screened design that meets every
    row at energy_pj or less, to the energy's resolution; the trial is None when no design reached it."""
    runs, cpu_s = 0, 0.0
    for number, outcome in enumerate(outcomes):
        runs += outcome.runs
        cpu_s += outcome.cpu_s
        if outcome.met and round(outcome.energy_pj / ENERGY_RESOLUTION_PJ) <= energy_pj / ENERGY_RESOLUTION_PJ + 1e-9:
            return number, runs, cpu_s
    return None, runs, cpu_s


# ------------------------------------------------------------------------------
# Analytic first cut
# ------------------------------------------------------------------------------
# Architecture section 1.4: the planning RWL driver's slowest 10 to 90% edge (31 ps at ss 85 C) and its
# stretch of the pulse (192 ps of RWL for a 150 ps PULSE at ff 27 C); 65 fF on each side of a 6 um switch
# kept RBL at 610 mV at ff 27 C; and the switch's own capacitance, which took the LSB from 25.4 to 22.0 mV
# for 10 to 25 um, 1.15 times the capacitance for 15 um more, about 1.76 fF a um on some 170 fF. The pulse
# holds five of those edges with a quarter to spare, and the read current at tt 27 C over the unit step
# gives the capacitance on RBL and VOUT, less the wiring of both and the switch's own.

PLAN_EDGE_PS = 31.0
PLAN_STRETCH_PS = 42.0
EDGE_SPARE = 1.25
PLAN_SHARE = 0.5
PLAN_SWITCH_UM = 6.0
PLAN_SWITCH_FF_UM = 1.76


def _on_grid(key, value, space=SPACE):
    low, high, step = space[key]
    return round(min(high, max(low, round(value / step) * step)), 3)


def first_cut(read_ua, wiring=None, space=SPACE):
    """(point of the space, the figures it came from) of the analytic first cut, from the read current in uA at tt 27 C.

    The drivers and the precharge, which the analysis does not set, take the middle of their ranges.
    """
    pulse = RWL_EDGES_LEAST * PLAN_EDGE_PS * EDGE_SPARE - PLAN_STRETCH_PS
    total_ff = read_ua * 1e-6 * (pulse + PLAN_STRETCH_PS) * 1e-12 / (STEP_TARGET_MV * 1e-3) * 1e15
    wired_ff = 0.0 if wiring is None else wiring.total_ff["RBL"] + wiring.total_ff["VOUT"]
    switch = _on_grid("switch_w", PLAN_SWITCH_UM, space)
    switch_ff = PLAN_SWITCH_FF_UM * switch
    point = {key: _on_grid(key, (low + high) / 2, space) for key, (low, high, _) in space.items()}
    point.update(t_pulse_ps=_on_grid("t_pulse_ps", pulse, space), cs_ff=_on_grid("cs_ff", total_ff - wired_ff - switch_ff, space),
                 rbl_share=_on_grid("rbl_share", PLAN_SHARE, space), switch_w=switch)
    return point, {"read_ua": read_ua, "pulse_ps": pulse, "total_ff": total_ff, "wired_ff": wired_ff, "switch_ff": switch_ff}


def read_current(devices, rules, limits, folder):
    """(uA, the Run) of the read stack at tt 27 C, from the cell sizer's read-current deck."""
    folder = _fresh(folder)
    netlist = bitcell.write(devices, rules, folder / "cim_bitcell.spice")
    text = simulate.deck(benches.DECKS["bitcell_read"].read_text(), limits.corner(*STEP_POINT))
    run = simulate.run(text, folder / "read", {"cells.spice": netlist})
    if "read_ua" not in run.values:
        raise SizerError(f"{run.folder}: the read-current deck prints no read_ua")
    return run.values["read_ua"], run


def finalists(outcomes, count=FINALISTS):
    """The screened designs that meet every row, least energy first, at most count of them."""
    met = [outcome for outcome in outcomes if outcome.met]
    return sorted(met, key=lambda outcome: outcome.key)[:count]


def polish(start, evaluate, space=SPACE, passes=POLISH_PASSES):
    """Compass search from a screened design: each pass moves every parameter by its stride up and down,
    tries the moves that helped on their own together, keeps the design of least energy that still meets
    every constraint, and halves the strides after a pass that finds none. evaluate(parameters, label) screens one point. Returns (the best design, every design tried).

    The samplers cover nine parameters with few trials, so the best of them can stand well above the least
    energy nearby; this pass finishes what the search began.
    """
    strides = {key: max(step, round((high - low) / 8 / step) * step) for key, (low, high, step) in space.items()}
    current, tried = start, []
    for number in range(passes):
        candidates = []
        for key, (low, high, step) in space.items():
            for sign in (-1, 1):
                value = min(high, max(low, current.parameters[key] + sign * strides[key]))
                if abs(value - current.parameters[key]) > step / 2:
                    candidates.append(dict(current.parameters, **{key: value}))
        outcomes = evaluate(candidates, f"polish_{number}")
        for parameters, outcome in zip(candidates, outcomes):
            outcome.parameters = parameters
        tried += outcomes

        # every move that helped on its own, taken together
        helped = {}
        for outcome in outcomes:
            if best([current, outcome], verified=False) is outcome:
                key = next(key for key in space if outcome.parameters[key] != current.parameters[key])
                if key not in helped or best([helped[key], outcome], verified=False) is outcome:
                    helped[key] = outcome
        if len(helped) > 1:
            combined = dict(current.parameters, **{key: outcome.parameters[key] for key, outcome in helped.items()})
            together = evaluate([combined], f"polish_{number}_combined")[0]
            together.parameters = combined
            tried.append(together)
            outcomes = [*outcomes, together]
        better = best([current, *outcomes], verified=False)
        if better is not current:
            current = better
        elif all(stride <= space[key][2] for key, stride in strides.items()):
            break
        else:
            strides = {key: max(space[key][2], round(stride / 2 / space[key][2]) * space[key][2])
                       for key, stride in strides.items()}
    return current, tried


@dataclass
class Result:
    chosen: Outcome
    searches: dict
    verified: dict
    cpu_s: float
    trials: int
    seed: int
    polished: dict = field(default_factory=dict)
    plan: Plan = None
    bounds: dict = field(default_factory=dict)
    baseline: Outcome = None
    start: dict = field(default_factory=dict)
    wiring: object = None
    mim_bound_ff: float = float("nan")


def _cpu_s():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def size_column(limits_path, sizes_path, folder, trials=TRIALS, seed=SEED, compare=True, count=FINALISTS,
                samples=MC_SAMPLES, space=SPACE, workers=None, screener=None, verifier=None, wiring=None,
                baseline=True, reader=None):
    """Searches the [column] table, verifies the finalists and returns a Result; SizerError when none meets every row.

    wiring (a wiring.Wiring) adds the extracted column's wiring beside the schematic column in every trial
    bench. With compare, random search and TPE from the analytic first cut run beside TPE. With baseline,
    the [column] table as it stands is verified first, without wiring. screener, verifier and reader stand
    in for screen, verify and read_current (same arguments); the tests pass cheap ones.
    """
    started = _cpu_s()
    limits = spec.load(limits_path)
    rules = kit.rules()
    devices = sizes_module.load(sizes_path, rules)
    base = sizes_module.load_column(sizes_path)
    bounds = limits_of(limits)
    folder = Path(folder)
    screener, verifier, reader = screener or screen, verifier or verify, reader or read_current
    loads = tuple(wiring_module.loads(wiring)) if wiring is not None else ()
    try:
        plan = plan_of(devices, rules, base)
    except FloorplanError as problem:
        raise SizerError(f"the floorplans cannot draw the [column] table of {sizes_path}: {problem}") from None
    least_ff = least_plate_ff(devices, rules, base)
    runner = Runner(workers)
    samplers = SAMPLERS if compare else ("tpe",)
    try:
        before = None
        if baseline:
            before = verifier(Outcome(base), devices, rules, limits, runner, folder / "baseline", bounds, samples)
        start = {}
        if "first_cut" in samplers:
            read_ua, run = reader(devices, rules, limits, folder / "first_cut_read")
            point, inputs = first_cut(read_ua, wiring, space)
            start = {"point": point, "runs": 1, "cpu_s": run.cpu_s, **inputs}

        def study(name):
            def evaluate(parameters, number):
                return screener(table_of(parameters, base, least_ff), devices, rules, limits, runner,
                                folder / name / f"trial_{number:03d}", bounds, loads)
            return search(evaluate, name, trials, seed, space, start.get("point") if name == "first_cut" else None)

        # the studies share the runner, so they run side by side without more ngspice than cores
        searches = {}
        threads = [threading.Thread(target=lambda name=name: searches.__setitem__(name, study(name))) for name in samplers]
        for thread in threads:
            thread.start()
        for thread in threads:
            thread.join()
        missing = [name for name in samplers if name not in searches]
        if missing:
            raise SizerError(f"the {', '.join(missing)} search stopped with an error; see above")
        searches = {name: searches[name] for name in samplers}

        verified = {}
        for name in samplers:
            verified[name] = [verifier(outcome, devices, rules, limits, runner, folder / name / f"final_{index}", bounds,
                                       samples, loads)
                              for index, outcome in enumerate(finalists(searches[name], count))]

        polished = {}
        begin = best([outcome for name in samplers for outcome in verified[name]])
        if begin is not None:
            def evaluate_many(points, label):
                # the screens of one pass run side by side through the shared runner
                with ThreadPoolExecutor(max_workers=max(1, len(points))) as pool:
                    jobs = [pool.submit(screener, table_of(parameters, base, least_ff), devices, rules, limits, runner,
                                        folder / "polish" / f"{label}_{index:02d}", bounds, loads)
                            for index, parameters in enumerate(points)]
                    return [job.result() for job in jobs]

            moved, tried = polish(begin, evaluate_many, space)
            final = None
            if moved is not begin:
                final = verifier(moved, devices, rules, limits, runner, folder / "polish" / "final", bounds, samples, loads)
            sampler_of = next(name for name in samplers if begin in verified[name])
            polished = {"from": sampler_of, "designs": len(tried), "runs": sum(outcome.runs for outcome in tried),
                        "cpu_s": sum(outcome.cpu_s for outcome in tried), "before": begin.energy_pj,
                        "after": moved.energy_pj, "final": final}
    finally:
        runner.close()

    candidates = [outcome for name in samplers for outcome in verified[name]]
    chosen = best(candidates + ([polished["final"]] if polished.get("final") is not None else []))
    if chosen is None:
        pool = candidates or [outcome for outcomes in searches.values() for outcome in outcomes]
        nearest = min(pool, key=lambda outcome: outcome.penalized)
        stage = "on every corner" if candidates else "on the screen"
        raise SizerError(f"no design met every column row {stage} in {trials} trials; the nearest "
                         f"({nearest.energy_pj:.4g} pJ) missed: " + "; ".join(nearest.misses()))
    chosen_plan = plan_of(devices, rules, chosen.table)
    return Result(chosen, searches, verified, _cpu_s() - started, trials, seed, polished, chosen_plan, bounds, before,
                  start, wiring, mim_bound_ff(devices, rules, chosen.table))


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

ORDER = list(sizes_module.COLUMN_KEYS)


def _number(value):
    if isinstance(value, int) or float(value).is_integer() and value >= 10:
        return str(int(value))
    return repr(round(float(value), 3))


def column_table_text(table, command, trials, seed, wired=True):
    source = "signoff/cim.limits.toml and design/wiring.toml" if wired else "signoff/cim.limits.toml"
    lines = ["[column]", f"# Generated by `{command}` from {source}: optuna TPE, random search",
             f"# and TPE from an analytic first cut, seed {seed}, {trials} trials each, then a compass search.",
             "# Change the sizer, not this table."]
    lines += [f"{key:<16}= {_number(table[key])}" for key in ORDER]
    return "\n".join(lines) + "\n"


def write_sizes(path, table, command, trials, seed, wired=True):
    """Replaces the [column] table of the sizes file and keeps the bitcell's tables and any per-row tables."""
    text = Path(path).read_text()
    start = text.find("[column]")
    if start < 0:
        raise SizerError(f"{path} has no [column] table to replace")
    rest = text[start:]
    rows = rest.find("\n[rows.")
    tail = rest[rows + 1:] if rows >= 0 else ""
    new = text[:start] + column_table_text(table, command, trials, seed, wired) + ("\n" + tail if tail else "")
    sizes_module.parse_column(new)
    Path(path).write_text(new)


NAMES = {"tpe": "TPE", "random": "random search", "first_cut": "TPE from the first cut"}
FIGURES = (("inl_lsb", "INL (LSB)", "{:.3f}"), ("rbl_least_mv", "Least RBL, code 16 (mV)", "{:.1f}"),
           ("rwl_pulse_edges", "RWL width over its slower edge", "{:.2f}"), ("spread_pct", "Row spread (%)", "{:.3f}"),
           ("step_over_sigma", "Step over sigma, code 8", "{:.2f}"), ("step_mv", "Unit step, tt 27 C (mV)", "{:.2f}"),
           ("energy_pj", "Energy, code 16 (pJ)", "{:.4f}"))


def _figure(outcome, name, form):
    if outcome is None or name not in outcome.figures:
        return "-"
    point, value = outcome.figures[name]
    return f"{form.format(value)} ({point})"


def _minutes(seconds):
    return f"{seconds / 60:.1f}"


def report_text(result, command):
    chosen, bounds, plan = result.chosen, result.bounds, result.plan
    searches = result.searches
    lines = ["# Column sizing report", "",
             f"Written by `{command}` ({', '.join(NAMES[name] for name in searches)}; seed {result.seed}, "
             f"{result.trials} trials each, {len(SCREEN)} screening runs a trial). The whole run took "
             f"{_minutes(result.cpu_s)} CPU-minutes, ngspice's own CPU time and the sizer's together.", "",
             "The trial benches " + ("add the wiring of design/wiring.toml beside the schematic column: "
                                     f"RBL {result.wiring.total_ff['RBL']:.2f} fF, VOUT {result.wiring.total_ff['VOUT']:.2f} fF, "
                                     f"RWL {min(value for net, value in result.wiring.total_ff.items() if net.startswith('RWL')):.2f} to "
                                     f"{max(value for net, value in result.wiring.total_ff.items() if net.startswith('RWL')):.2f} fF; "
                                     f"of RBL's, {result.wiring.coupling_ff[('RBL', 'WBLB')]:.2f} fF to WBLB, "
                                     f"{result.wiring.coupling_ff[('RBL', 'WBL')]:.2f} fF to WBL and "
                                     f"{result.wiring.coupling_ff[('RBL', 'VOUT')]:.2f} fF to VOUT."
                                     if result.wiring is not None else "hold the schematic column alone, without wiring."), "",
             "## Chosen column", "", "| Key | Value |", "|---|---|"]
    lines += [f"| {key} | {_number(chosen.table[key])} |" for key in ORDER]
    lines += ["", f"C_S is {chosen.table['cs_ff']:.2f} fF behind the switch and {chosen.table['rbl_cs_ff']:.2f} fF on RBL, "
              f"drawn {plan.mim_width_um:.2f} um wide. The column floorplan draws at most {result.mim_bound_ff:.1f} fF over "
              f"the rows at this split. The drawn column is {plan.pitch_um:.3f} um by {plan.height_um:.3f} um "
              f"({chosen.area_um2:.1f} um2).", "",
             "## Rows", "", "Every figure is the worst over the corners and temperatures run for it. The first column is the "
             "[column] table as it stood, on the schematic without wiring; the second is the chosen column with the "
             "trial benches' wiring.", "",
             "| Figure | Limit | As it stood, schematic | Chosen, with wiring |", "|---|---|---|---|"]
    for name, label, form in FIGURES:
        limit = bounds.get(name)
        text = "-" if limit is None else f"{'at least' if limit.sense == 'min' else 'at most'} {limit.value:g}"
        if name == "step_mv":
            text = f"{bounds['step_low_mv'].value:g} to {bounds['step_high_mv'].value:g}"
        lines.append(f"| {label} | {text} | {_figure(result.baseline, name, form)} | {_figure(chosen, name, form)} |")
    if result.baseline is not None and result.baseline.failure:
        lines += ["", f"The table as it stood failed: {result.baseline.failure}"]
    lines += ["", "## Search cost", "",
              "A design meets every row on the screen when its screening runs meet every constraint that they measure. "
              "CPU time is ngspice's own, summed over the runs. The finalists then run column_inl at every corner and "
              "temperature, column_mc at tt and ss 27 C and column_rows at ss 85 C.", ""]
    target = best(searches.get("random", []), verified=False)
    header = "Runs to random search's least screened energy"
    lines += [f"| Sampler | First design meeting every row on the screen | ngspice runs to it | CPU-minutes to it | "
              f"Least screened energy (pJ) | {header} | Finalists meeting every row | Least verified energy (pJ) |",
              "|---|---|---|---|---|---|---|---|"]
    for name, outcomes in searches.items():
        first, runs, cpu_s = first_met(outcomes)
        extra_runs, extra_cpu = (result.start["runs"], result.start["cpu_s"]) if name == "first_cut" and result.start else (0, 0.0)
        screened = best(outcomes, verified=False)
        verified = best(result.verified[name])
        if target is None:
            reach = "-"
        else:
            trial, reach_runs, reach_cpu = reached(outcomes, target.energy_pj)
            reach = "not reached" if trial is None else f"{reach_runs + extra_runs} (trial {trial}, {_minutes(reach_cpu + extra_cpu)} CPU-min)"
        lines.append(f"| {NAMES[name]} | {'none' if first is None else f'trial {first}'} | {runs + extra_runs} | "
                     f"{_minutes(cpu_s + extra_cpu)} | {'-' if screened is None else f'{screened.energy_pj:.4f}'} | {reach} | "
                     f"{sum(outcome.feasible for outcome in result.verified[name])} of {len(result.verified[name])} | "
                     f"{'-' if verified is None else f'{verified.energy_pj:.4f}'} |")
    if result.start:
        point = result.start["point"]
        lines += ["", f"The first cut took the read current at tt 27 C ({result.start['read_ua']:.2f} uA, one run, counted above), "
                  f"a pulse of {result.start['pulse_ps']:.1f} ps and {result.start['total_ff']:.1f} fF in all, less "
                  f"{result.start['wired_ff']:.1f} fF of wiring and {result.start['switch_ff']:.1f} fF of switch: C_S {point['cs_ff']:g} fF, share {point['rbl_share']:g} on RBL, "
                  f"T_pulse {point['t_pulse_ps']:g} ps, switch {point['switch_w']:g} um, the rest in the middle of its range."]
        first = searches["first_cut"][0] if searches.get("first_cut") else None
        if first is not None:
            state = f"met every row on the screen ({first.energy_pj:.4f} pJ)" if first.met else "missed: " + "; ".join(first.misses())
            lines.append(f"Screened as trial 0, it {state}.")
    if result.polished:
        done = result.polished
        final = done["final"]
        outcome = "was not needed" if final is None else ("met every row on every corner" if final.feasible
                                                          else "missed on every corner: " + "; ".join(final.misses()))
        lines += ["", f"The best verified finalist ({NAMES[done['from']]}) was then moved one parameter at a time (compass "
                  f"search on the screen): {done['designs']} designs, {done['runs']} ngspice runs, "
                  f"{_minutes(done['cpu_s'])} CPU-minutes, {done['before']:.4f} pJ to {done['after']:.4f} pJ. "
                  f"Its check on every corner {outcome}."]
    return "\n".join(lines) + "\n"
