# ==============================================================================
# sizer.py : bitcell device sizes by optuna over the bench decks
# ==============================================================================

import shutil
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import optuna

from . import benches, floorplan, kit, simulate, spec
from .circuits import bitcell
from .measure import worst
from . import sizes as sizes_module
from .sizes import Size

SEED = 1
TRIALS = 150
MARGIN = 0.25

# figure of each bitcell row; the binding ones need MARGIN, the acceptance row must be met
FIGURES = {"hold_snm": "hold_snm_mv", "write_trip": "write_trip_mv", "hold_snm_agreement": "disagreement_pct",
           "leakage_per_cell": "leakage_pa", "retention_voltage": "drv_mv"}
BINDING = ("hold_snm", "write_trip")
MET = ("hold_snm_agreement",)
AREA_ROW = "bitcell_area"

# Read stack window from the planning column (architecture, section 1.4). The 0.30/0.50 stack drew 36 uA
# at tt 27 C for a unit step near 25 mV with the 25 um switch and 140 ps, and its 42.1 uA at ff 27 C gave
# the largest LSB of 29.6 mV, so a 0.6 V full scale at ff allows 42.1 * 600 / (16 * 29.6) uA.
READ_TARGET_UA = 36.0
READ_WINDOW = 0.10
READ_FULL_SCALE_UA = 53.3
READ_POINTS = (("tt", 27.0), ("ff", 27.0))

# Ties in area are broken towards the target read current, by at most this many um2.
TIE_UM2 = 0.01

# The samplers minimise the area plus this many um2 for each whole limit missed, so that a design
# stopped by a screen still tells the search how far it was from the window.
PENALTY_UM2 = 10.0

# The floorplan draws PD and PG on one strip and RD and RA on one diffusion, so each pair has one width.
# The tileable bitcell (rails, wells and Metal3 tracks to its edges) is 11.15 um2 with every width and latch
# length at its least, and each of them alone at the top of the earlier ranges (PU 0.45/0.25, strip and
# stack 0.50, PD and PG 0.25) takes it to 11.7 to 11.85 um2, so only 35 of 2000 random points of those
# ranges fit the 12 um2 row. The widths and latch lengths go a quarter of the way up their earlier ranges,
# where every corner draws within 12 um2 while RD and RA together stay at 1 um or less (a test draws them).
# The stack lengths keep their ranges: a longer stack lengthens the cell, but it also draws less than the
# read window at tt 27 C (0.91 um gave 35.2 uA), and the area screen stops it before any run.
STEP_UM = 0.01
SPACE = {"PU.w": (0.15, 0.22), "PU.l": (0.13, 0.16), "strip.w": (0.30, 0.35), "PD.l": (0.13, 0.16),
         "PG.l": (0.13, 0.16), "stack.w": (0.30, 0.35), "RD.l": (0.13, 0.80), "RA.l": (0.13, 0.80)}
STACK_LENGTHS = (0.13, 0.50, 1.00)


class SizerError(RuntimeError):
    pass


@dataclass
class Outcome:
    """What one design gave: its area, each row's worst point, and whether it meets every row.

    A screened design was stopped after its area or its read current, before the other benches ran, so
    only the figures that were measured count towards its constraints.
    """
    sizes: dict
    parameters: dict = field(default_factory=dict)
    area_um2: float = float("nan")
    rows: dict = field(default_factory=dict)
    read_ua: dict = field(default_factory=dict)
    runs: int = 0
    failure: str = ""
    screened: str = ""

    def _checks(self):
        """(constraint value, words) in a fixed order, with None for a figure not measured."""
        checks = []
        for name in BINDING:
            if name not in self.rows:
                checks.append(None)
                continue
            point, value, margin = self.rows[name]
            checks.append((MARGIN - margin, f"{name} {value:.1f} at {point}, margin {100 * margin:.1f}% below {100 * MARGIN:.0f}%"))
        for name in (*MET, AREA_ROW):
            if name not in self.rows:
                checks.append(None)
                continue
            point, value, margin = self.rows[name]
            checks.append((-margin, f"{name} {value:.4g} at {point} misses its limit"))
        tt, ff = self.read_ua.get("tt"), self.read_ua.get("ff")
        checks.append(None if tt is None else (abs(tt / READ_TARGET_UA - 1) - READ_WINDOW,
                      f"read current {tt:.1f} uA at tt 27 C outside {READ_TARGET_UA:g} uA +-{100 * READ_WINDOW:.0f}%"))
        checks.append(None if ff is None else (ff / READ_FULL_SCALE_UA - 1, f"read current {ff:.1f} uA at ff 27 C above {READ_FULL_SCALE_UA:g} uA"))
        return checks

    @property
    def constraints(self):
        """Each at most 0 when met, in a fixed order; a figure not measured counts as 0."""
        if self.failure:
            return [1.0] * CONSTRAINTS
        return [0.0 if check is None else check[0] for check in self._checks()]

    @property
    def complete(self):
        return not self.failure and not self.screened and None not in self._checks()

    @property
    def feasible(self):
        return self.complete and all(value <= 0 for value in self.constraints)

    @property
    def score(self):
        if self.failure:
            return 1e3
        deviation = abs(self.read_ua["tt"] / READ_TARGET_UA - 1) if "tt" in self.read_ua else 1.0
        return self.area_um2 + TIE_UM2 * min(1.0, deviation)

    @property
    def penalized(self):
        """The score plus PENALTY_UM2 for each whole part of a limit by which a measured figure misses."""
        if self.failure:
            return 1e3
        return self.score + PENALTY_UM2 * sum(max(0.0, value) for value in self.constraints)

    def misses(self):
        """Plain words for every constraint that this design misses."""
        if self.failure:
            return [self.failure]
        words = [check[1] for check in self._checks() if check is not None and check[0] > 0]
        return words + [self.screened] if self.screened and not words else words


CONSTRAINTS = len(BINDING) + len(MET) + 3


def sizes_of(parameters):
    """Device sizes from the search parameters, rounded to the step."""
    value = {key: round(parameters[key] / STEP_UM) * STEP_UM for key in SPACE}
    value = {key: round(number, 3) for key, number in value.items()}
    return {"PU": Size(value["PU.w"], value["PU.l"]), "PD": Size(value["strip.w"], value["PD.l"]),
            "PG": Size(value["strip.w"], value["PG.l"]), "RD": Size(value["stack.w"], value["RD.l"]),
            "RA": Size(value["stack.w"], value["RA.l"])}


BENCHES = ("bitcell_retention", "bitcell_snm", "bitcell_write", "bitcell_leakage")


def _bench(name, netlist, corner, folder):
    """One bench at one corner and temperature, in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    if name in benches.COMMANDS:
        (folder / "header.spice").write_text(simulate.header(corner))
        return benches.COMMANDS[name](benches.Context(folder, folder / "header.spice", netlist, corner.vdd))
    text = simulate.deck(benches.DECKS[name].read_text(), corner)
    return simulate.run(text, folder, {"cells.spice": netlist}).values


def evaluate(sizes, limits, rules, folder, keep=False, ceiling=None):
    """Area and every bitcell row of one design, from the schematic at each corner and temperature.

    The design is screened, so that most of a search's trials cost no more than two runs: it stops when its
    area is above ceiling (the least area met so far) or above the area row, and when its read current at
    tt or ff 27 C is outside the window.
    """
    outcome = Outcome(sizes)
    try:
        outcome.area_um2 = floorplan.bitcell(sizes, rules).area_um2
    except floorplan.FloorplanError as problem:
        outcome.failure = f"floorplan: {problem}"
        return outcome
    outcome.rows[AREA_ROW] = ("layout", outcome.area_um2, worst.margin(outcome.area_um2, *worst.bound(limits.row(AREA_ROW))))
    if outcome.rows[AREA_ROW][2] < 0:
        outcome.screened = "area above the area row"
        return outcome
    if ceiling is not None and outcome.area_um2 > ceiling + 1e-9:
        outcome.screened = f"area {outcome.area_um2:.3f} um2 above {ceiling:.3f} um2, the least met so far"
        return outcome

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    netlist = bitcell.write(sizes, rules, folder / "cim_bitcell.spice")
    points = {(corner.name, corner.temp): corner for name in FIGURES for corner in limits.points(name)}
    started = simulate.run_count()
    try:
        reads = {}
        for corner, temp in READ_POINTS:
            reads[corner] = _bench("bitcell_read", netlist, limits.corner(corner, temp), folder / f"read_{corner}_{temp:g}")
        outcome.read_ua = {corner: values["read_ua"] for corner, values in reads.items()}
        if any(value > 0 for value in outcome.constraints):
            outcome.screened = "read current outside its window"
            return outcome

        # the longest benches first, so the last ones to start are short
        with ThreadPoolExecutor(max_workers=simulate.workers()) as pool:
            jobs = {(key, name): pool.submit(_bench, name, netlist, corner, folder / f"{key[0]}_{key[1]:g}" / name)
                    for name in BENCHES for key, corner in sorted(points.items())}
            figures = {key: {} for key in points}
            for (key, name), job in jobs.items():
                figures[key] |= job.result()
    except (simulate.SimulationError, benches.BenchError) as problem:
        outcome.failure = f"simulation: {problem}"
        return outcome
    finally:
        outcome.runs = simulate.run_count() - started
        if not keep:
            shutil.rmtree(folder, ignore_errors=True)

    for name, figure in FIGURES.items():
        values = {f"{corner.name} {corner.temp:g} C": figures[(corner.name, corner.temp)][figure]
                  for corner in limits.points(name)}
        outcome.rows[name] = worst.judge(limits.row(name), values)
    return outcome


def best(outcomes):
    """The feasible design of least score; the earlier one on a tie, so the order of equal trials counts."""
    feasible = [outcome for outcome in outcomes if outcome.feasible]
    if not feasible:
        return None
    return min(feasible, key=lambda outcome: outcome.score)


def sampler(name, seed):
    """Optuna's multivariate TPE sampler or its random sampler, seeded."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)
    if name == "tpe":
        return optuna.samplers.TPESampler(seed=seed, multivariate=True)
    if name == "random":
        return optuna.samplers.RandomSampler(seed=seed)
    raise SizerError(f"unknown sampler {name!r}")


def search(limits, rules, folder, sampler_name="tpe", trials=TRIALS, seed=SEED, space=SPACE):
    """One optuna study over a space like SPACE; returns the Outcome of every trial in order."""
    chosen_sampler = sampler(sampler_name, seed)
    outcomes = []

    def objective(trial):
        parameters = {key: trial.suggest_float(key, low, high, step=STEP_UM) for key, (low, high) in space.items()}
        incumbent = best(outcomes)
        outcome = evaluate(sizes_of(parameters), limits, rules, Path(folder) / sampler_name / f"trial_{trial.number:03d}",
                           ceiling=None if incumbent is None else incumbent.area_um2)
        outcome.parameters = parameters
        outcomes.append(outcome)
        return outcome.penalized

    study = optuna.create_study(direction="minimize", sampler=chosen_sampler)
    study.optimize(objective, n_trials=trials)
    return outcomes


def shrink(start, limits, rules, folder, space=SPACE, passes=3):
    """Moves one parameter at a time down to its lower bound, or halfway there, while every row still holds.

    The area falls in steps at the floorplan's rule values, and a sampler seldom lands on the lower bounds of
    several parameters at once, so this pass finishes what the search began. Returns the designs it tried.
    """
    current, tried = start, []
    for number in range(passes):
        moved = False
        for key, (low, _) in space.items():
            value = current.parameters[key]
            for candidate in sorted({low, round((low + value) / 2 / STEP_UM) * STEP_UM}):
                if candidate >= value - 1e-9:
                    continue
                parameters = dict(current.parameters, **{key: candidate})
                outcome = evaluate(sizes_of(parameters), limits, rules, Path(folder) / f"pass_{number}_{len(tried):03d}",
                                   ceiling=current.area_um2)
                outcome.parameters = parameters
                tried.append(outcome)
                if outcome.feasible and outcome.score < current.score:
                    current, moved = outcome, True
                    break
        if not moved:
            break
    return tried


def first_feasible(outcomes, meets=lambda outcome: outcome.feasible):
    """(trial number, ngspice runs up to and including it) of the first design that meets every row."""
    runs = 0
    for number, outcome in enumerate(outcomes):
        runs += outcome.runs
        if meets(outcome):
            return number, runs
    return None, runs


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

def sizes_text(sizes, command, sampler_name, trials, seed, column=""):
    lines = ["# " + "=" * 78, "# sizes.toml : bitcell device sizes in um", "# " + "=" * 78,
             f"# Generated by `{command}` from signoff/cim.limits.toml, optuna {sampler_name.upper()} sampler,",
             f"# seed {seed}, {trials} trials. Change the sizer, not this file.", ""]
    for device in ("PU", "PD", "PG", "RD", "RA"):
        lines += [f"[{device}]", f"w = {sizes[device].w:.2f}", f"l = {sizes[device].l:.2f}", ""]
    text = "\n".join(lines)
    return text + "\n" + column if column else text


def leakage_against_length(sizes, limits, rules, folder):
    """Worse-state leakage in pA with RD and RA both at each of STACK_LENGTHS, at tt 27 C and ff 85 C."""
    table = {}
    for length in STACK_LENGTHS:
        variant = dict(sizes, RD=Size(sizes["RD"].w, length), RA=Size(sizes["RA"].w, length))
        netlist = bitcell.write(variant, rules, Path(folder) / f"l_{length:.2f}" / "cim_bitcell.spice")
        for corner, temp in (("tt", 27), ("ff", 85)):
            text = simulate.deck(benches.DECKS["bitcell_leakage"].read_text(), limits.corner(corner, temp))
            run = simulate.run(text, netlist.parent / f"{corner}_{temp}", {"cells.spice": netlist})
            table[(length, corner, temp)] = (run.values["leakage_pa"], run.values["rbl_one_pa"])
    return table


def report_text(chosen, comparison, polish, leakage, command, trials, seed):
    lines = ["# Cell sizing report", "",
             f"Written by `{command}` (optuna TPE against random search, seed {seed}, {trials} trials each).", "",
             "## Chosen sizes", "", "| Device | W (um) | L (um) |", "|---|---|---|"]
    lines += [f"| {device} | {chosen.sizes[device].w:.2f} | {chosen.sizes[device].l:.2f} |" for device in ("PU", "PD", "PG", "RD", "RA")]
    lines += ["", "## Rows", "", "Every figure is the worst over the corners and temperatures of the row, on the schematic netlist.",
              "", "| Row | Kind | Worst at | Figure | Margin |", "|---|---|---|---|---|"]
    for name in (*BINDING, *MET, AREA_ROW, "leakage_per_cell", "retention_voltage"):
        point, value, margin = chosen.rows[name]
        kind = "binding" if name in (*BINDING, AREA_ROW) else "acceptance" if name in MET else "stretch"
        lines.append(f"| {name} | {kind} | {point} | {value:.4g} | {100 * margin:.1f}% |")
    lines += ["", f"Read current: {chosen.read_ua['tt']:.1f} uA at tt 27 C (target {READ_TARGET_UA:g} uA +-{100 * READ_WINDOW:.0f}%), "
              f"{chosen.read_ua['ff']:.1f} uA at ff 27 C (at most {READ_FULL_SCALE_UA:g} uA).", "",
              "## Leakage against the read stack's length", "",
              f"RD and RA at W = {chosen.sizes['RD'].w:.2f} um, both at each length, the rest as chosen.", "",
              "| Stack L (um) | tt 27 C (pA) | ff 85 C (pA) | from RBL, ff 85 C (pA) |", "|---|---|---|---|"]
    for length in STACK_LENGTHS:
        typical, fast = leakage[(length, "tt", 27)], leakage[(length, "ff", 85)]
        lines.append(f"| {length:.2f} | {typical[0]:.1f} | {fast[0]:.0f} | {fast[1]:.0f} |")
    lines += ["", "## Search against random search", "", "| Sampler | First design meeting every row | ngspice runs to it | Best area (um2) |",
              "|---|---|---|---|"]
    for name, (first, runs, area) in comparison.items():
        lines.append(f"| {name} | {'none' if first is None else f'trial {first}'} | {runs} | {'-' if area is None else f'{area:.3f}'} |")
    tried, runs, before, after = polish
    lines += ["", f"The TPE design was then moved one parameter at a time towards the lower bounds: {tried} designs, "
              f"{runs} ngspice runs, {before:.3f} um2 to {after:.3f} um2."]
    return "\n".join(lines) + "\n"


def size_cell(limits_path, sizes_path, report_path, folder, trials=TRIALS, seed=SEED, compare=True,
              command="copcolumnsizer size-cell", space=SPACE):
    """Searches, writes the sizes and the report; raises SizerError when no design meets every row."""
    limits = spec.load(limits_path)
    rules = kit.rules()
    folder = Path(folder)
    samplers = ("tpe", "random") if compare else ("tpe",)
    results = {name: search(limits, rules, folder, name, trials, seed, space) for name in samplers}

    comparison = {}
    for name, outcomes in results.items():
        first, runs = first_feasible(outcomes)
        chosen = best(outcomes)
        comparison[name] = (first, runs, None if chosen is None else chosen.area_um2)

    chosen = best(results["tpe"])
    if chosen is None:
        nearest = min(results["tpe"], key=lambda outcome: outcome.penalized)
        raise SizerError("no design met every bitcell row in "
                         f"{trials} trials; the nearest missed: " + "; ".join(nearest.misses()))

    polished = shrink(chosen, limits, rules, folder / "shrink", space)
    searched, chosen = chosen, best([chosen, *polished])
    polish = (len(polished), sum(outcome.runs for outcome in polished), searched.area_um2, chosen.area_um2)

    final = evaluate(chosen.sizes, limits, rules, folder / "chosen", keep=True)
    if not final.feasible:
        raise SizerError("the chosen design misses on a second run: " + "; ".join(final.misses()))
    leakage = leakage_against_length(chosen.sizes, limits, rules, folder / "leakage")

    # the column's own table is kept as it was; the column sizer writes it
    column = sizes_module.column_text(sizes_path)
    Path(sizes_path).write_text(sizes_text(chosen.sizes, command, "tpe", trials, seed, column))
    Path(report_path).parent.mkdir(parents=True, exist_ok=True)
    Path(report_path).write_text(report_text(final, comparison, polish, leakage, command, trials, seed))
    return final, comparison, polish
