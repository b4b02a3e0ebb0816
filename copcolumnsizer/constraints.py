# ==============================================================================
# constraints.py : the Liberty's setup and pulse widths against the column
# ==============================================================================

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterise, liberty, simulate
from .characterise import (CELL, EVALUATION_RESOLUTION, MIDDLE_LOAD, MIDDLE_SLEW, READ_RESOLUTION, SETUP_TOLERANCE_LSB,
                           SHORT_SHARE, WIDTH_RESOLUTION, Setup)


class ConstraintError(RuntimeError):
    pass


@dataclass
class Check:
    """One stated value, run as stated and short of it."""
    corner: str
    name: str
    stated: float
    short: float
    at_stated: str
    at_short: str
    works: bool
    fails_short: bool

    @property
    def passed(self):
        return self.works and self.fails_short


def short_of(stated, resolution):
    """The value 30% short of a stated one: less lead for a setup of either sign, a narrower width. Near zero it is
    two steps of the characteriser's resolution short instead, since 30% of a picosecond is no step it can tell."""
    return stated - max(SHORT_SHARE * abs(stated), 2 * resolution)


def _entries(tables):
    for kind, table in tables.items():
        for i, related in enumerate(table.index_1):
            for j, constrained in enumerate(table.index_2):
                yield kind, related, constrained, table.values[i][j]


def evaluation_checks(setup, timing, pool):
    """Every entry of the setups of X to PRE_N: code 16 within the tolerance as stated, past it when short."""
    tables = {"rise": timing.evaluation_setup_rise, "fall": timing.evaluation_setup_fall}
    slews = sorted({related for _, related, _, _ in _entries(tables)})
    pairs = {slew: (pool.submit(characterise.evaluation_vout, setup, f"check_evaluation_high_{slew * 1e12:g}", "high", slew),
                    pool.submit(characterise.evaluation_vout, setup, f"check_evaluation_low_{slew * 1e12:g}", "low", slew))
             for slew in slews}
    runs = {(kind, related, constrained, case): pool.submit(
                characterise.evaluation_vout, setup, f"check_evaluation_{kind}_{related * 1e12:g}_{constrained * 1e12:g}_{case}",
                kind, related, constrained, lead)
            for kind, related, constrained, stated in _entries(tables)
            for case, lead in (("stated", stated), ("short", short_of(stated, EVALUATION_RESOLUTION)))}
    checks = []
    for kind, related, constrained, stated in _entries(tables):
        high, low = (future.result() for future in pairs[related])
        errors = {case: characterise.setup_error(kind, runs[kind, related, constrained, case].result(), high, low)
                  for case in ("stated", "short")}
        checks.append(Check(setup.corner.name, f"X {kind} to PRE_N, slews {related * 1e12:g} and {constrained * 1e12:g} ps",
                            stated, short_of(stated, EVALUATION_RESOLUTION), f"{errors['stated']:+.3f} LSB", f"{errors['short']:+.3f} LSB",
                            characterise.setup_holds(errors["stated"]), not characterise.setup_holds(errors["short"])))
    return checks


def read_checks(setup, timing, pool):
    """Every entry of the setups of X to PULSE: a read right as stated, and wrong when short."""
    tables = {"rise": timing.read_setup_rise, "fall": timing.read_setup_fall}
    vdd = setup.corner.vdd
    slews = sorted({related for _, related, _, _ in _entries(tables)})
    references = {slew: pool.submit(characterise.read_wave, setup, f"check_select_high_{slew * 1e12:g}", "high", slew)
                  for slew in slews}
    runs = {(kind, related, constrained, case): pool.submit(
                characterise.read_wave, setup, f"check_select_{kind}_{related * 1e12:g}_{constrained * 1e12:g}_{case}",
                kind, related, constrained, lead)
            for kind, related, constrained, stated in _entries(tables)
            for case, lead in (("stated", stated), ("short", short_of(stated, READ_RESOLUTION[kind])))}
    checks = []
    for kind, related, constrained, stated in _entries(tables):
        delay = characterise.read_delay(*references[related].result(), vdd)
        outcome = {}
        for case in ("stated", "short"):
            time, dout = runs[kind, related, constrained, case].result()
            if kind == "rise":
                cross = characterise.crossing(time, dout, vdd / 2, True, characterise.READ_PULSE)
                text = "no DOUT edge" if cross is None else f"DOUT at {(cross - characterise.READ_PULSE) / delay:.4f} of its delay"
                outcome[case] = (characterise.read_right(time, dout, characterise.READ_PULSE, delay, vdd), text)
            else:
                after = time >= characterise.READ_PULSE
                outcome[case] = (characterise.read_undisturbed(time, dout, vdd), f"DOUT at most {max(dout[after]):.3f} V")
        checks.append(Check(setup.corner.name, f"X {kind} to PULSE, slews {related * 1e12:g} and {constrained * 1e12:g} ps",
                            stated, short_of(stated, READ_RESOLUTION[kind]), outcome["stated"][1], outcome["short"][1], outcome["stated"][0],
                            not outcome["short"][0]))
    return checks


def read_width_check(setup, timing, index):
    """A read of 1 with PULSE at the stated width and 30% short of it, against the Liberty's delay."""
    delay = timing.read_delay.at(MIDDLE_SLEW, MIDDLE_LOAD)
    outcome = {}
    short = short_of(timing.read_width, WIDTH_RESOLUTION)
    for case, width in (("stated", timing.read_width), ("short", short)):
        time, dout, rise = characterise.read_width_run(setup, index, width, f"check_read_{case}")
        cross = characterise.crossing(time, dout, setup.corner.vdd / 2, True, rise)
        text = "no DOUT edge" if cross is None else f"DOUT at {(cross - rise) * 1e9:.3f} ns against {delay * 1e9:.3f} ns"
        outcome[case] = (characterise.read_right(time, dout, rise, delay, setup.corner.vdd), text + f", ends {dout[-1]:.3f} V")
    return Check(setup.corner.name, "PULSE width of a read", timing.read_width, short,
                 outcome["stated"][1], outcome["short"][1], outcome["stated"][0], not outcome["short"][0])


def write_width_check(setup, timing):
    """Writes of both bits at the stated WWL width; 30% short, at least one of them must fail."""
    works = {bit: characterise.write_run(setup, bit, timing.write_width, f"check_write{bit}_stated") for bit in (0, 1)}
    short = short_of(timing.write_width, WIDTH_RESOLUTION)
    lost = {bit: not characterise.write_run(setup, bit, short, f"check_write{bit}_short") for bit in (0, 1)}
    describe = lambda found: ", ".join(f"{bit} {'written' if ok else 'lost'}" for bit, ok in found.items())
    return Check(setup.corner.name, "WWL width of a write", timing.write_width, short, describe(works),
                 describe({bit: not gone for bit, gone in lost.items()}), all(works.values()), any(lost.values()))


KINDS = ("precharge_setup", "pulse_setup", "read_pulse", "write_pulse")


def check_corner(setup, timing, pool, kinds=KINDS):
    index = setup.walk.event("PULSE", 1)
    read = pool.submit(read_width_check, setup, timing, index) if "read_pulse" in kinds else None
    write = pool.submit(write_width_check, setup, timing) if "write_pulse" in kinds else None
    checks = evaluation_checks(setup, timing, pool) if "precharge_setup" in kinds else []
    checks += read_checks(setup, timing, pool) if "pulse_setup" in kinds else []
    return checks + [future.result() for future in (read, write) if future]


def run_checks(netlist, library, work, names=None, config=characterise.CONFIG, limits=characterise.LIMITS,
               sizes_path="design/sizes.toml", workers=None, kinds=KINDS):
    """The checks of kinds at every corner of the limits file, or at those named, each from its Liberty file in
    library."""
    unknown = sorted(set(kinds) - set(KINDS))
    if unknown or not kinds:
        raise ConstraintError(f"the kinds of check are {', '.join(KINDS)}, not {', '.join(unknown) or 'none'}")
    corners = characterise.chosen_corners(limits, names)
    timings = {}
    for corner in corners:
        path = Path(library) / f"{CELL}_{corner.name}.lib"
        if not path.is_file():
            raise ConstraintError(f"no Liberty file {path}")
        timings[corner.name] = liberty.read(path.read_text())
    walk = characterise.read_walk(config)
    work = Path(work)
    target, port_list = characterise.netlist_for(netlist, work)
    pulse = characterise.t_pulse(sizes_path)
    with ThreadPoolExecutor(max_workers=simulate.workers(workers)) as pool, ThreadPoolExecutor(len(corners)) as leads:
        futures = [leads.submit(check_corner, Setup(corner, walk, target, port_list, pulse, work), timings[corner.name], pool,
                                kinds) for corner in corners]
        return [check for future in futures for check in future.result()]


def report(checks):
    lines = [f"{'corner':6} {'constraint':40} {'stated':>11} {'short':>11}  as stated / short"]
    for check in checks:
        verdict = "PASS" if check.passed else "FAIL"
        lines.append(f"{check.corner:6} {check.name:40} {check.stated * 1e12:9.1f}ps {check.short * 1e12:9.1f}ps  "
                     f"{check.at_stated} / {check.at_short}  {verdict}")
    failed = [check for check in checks if not check.passed]
    lines.append(f"constraints: {len(checks) - len(failed)} of {len(checks)} hold as stated and fail "
                 f"{100 * SHORT_SHARE:g}% short (setup to PRE_N within {SETUP_TOLERANCE_LSB:g} LSB at code 16)")
    lines += [f"constraints failed: {check.corner} {check.name}" for check in failed]
    return "\n".join(lines), failed
