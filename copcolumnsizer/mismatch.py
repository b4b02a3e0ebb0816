# ==============================================================================
# mismatch.py : column and read-stack Monte Carlo outside CI
# ==============================================================================

import math
from dataclasses import dataclass
from pathlib import Path

from . import column_bench, simulate

# The per-stack estimate must land within this factor of the column's sigma, so a factor of 2 fails.
AGREEMENT_FACTOR = math.sqrt(2)
# The 40-sample figures beside the long run, as in the locked rows.
LOCKED_SAMPLES = 40
CODE = 8
STACK_TITLE = "* stack_mc : one read stack with its RWL driver, charge drawn from RBL over one pulse"
# RBL is held at the supply less four steps of about 25 mV, about its middle during a code-8 evaluation.
STACK_RBL_DROP_V = 0.1


class MismatchError(ValueError):
    pass


def mean_sigma(values):
    """Mean and sample sigma (n - 1) of at least two finite values."""
    values = list(values)
    if len(values) < 2:
        raise MismatchError(f"{len(values)} samples, and a sigma needs at least 2")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MismatchError("a sample is not a finite number")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def stack_deck(column):
    """One bitcell holding 1 on a RBL held by a source, with its RWL driver and the column's pulse."""
    edge = column_bench.times(column["t_pulse_ps"])
    stop = edge["sample"]
    return "\n".join([
        STACK_TITLE, f"* written by copcolumnsizer.mismatch for a {column['t_pulse_ps']:g} ps pulse", "",
        "* WWL low, write bitlines at VDD, X high; the driver is cim_rwl_driver (X PULSE RWL VDD VSS)",
        "xcell 0 vdd vdd rwl rbl vdd 0 cim_bitcell",
        "xdriver vdd pulse rwl vdd 0 cim_rwl_driver",
        ".ic v(xcell.q)={vdd} v(xcell.qb)=0",
        "vvdd vdd 0 {vdd}",
        f"vrbl rbl 0 {{vdd - {STACK_RBL_DROP_V:g}}}",
        f"vpulse pulse 0 pwl(0 0 {edge['rise'] - 5}p 0 {edge['rise'] + 5}p {{vdd}} {edge['fall'] - 5}p {{vdd}} "
        f"{edge['fall'] + 5}p 0)",
        ".control",
        f"tran {column_bench.STEP_PS}p {stop}p",
        f"meas tran rbl_charge integ i(vrbl) from=0 to={stop}p",
        # ngspice counts a source's current into its + node, so the charge the stack draws from RBL is -integral
        "let charge_fc = -1e15 * rbl_charge",
        "print charge_fc",
        ".endc", ".end"]) + "\n"


@dataclass
class Corner:
    """Figures of one corner: samples of the column and of the stack, by seed."""
    name: str
    temp: float
    out8_mv: list
    step8_mv: list
    charge_fc: list

    def column(self, count=None):
        """(mean step8, sigma out8, ratio) over the first count samples."""
        count = count or len(self.out8_mv)
        step, _ = mean_sigma(self.step8_mv[:count])
        _, sigma = mean_sigma(self.out8_mv[:count])
        if sigma <= 0:
            raise MismatchError("the sigma of out8 is 0, so the samples do not vary")
        return step, sigma, step / sigma

    def stack(self):
        """(mean charge in fC, sigma(Q)/Q) of the per-stack run."""
        mean, sigma = mean_sigma(self.charge_fc)
        if mean <= 0:
            raise MismatchError(f"the mean stack charge is {mean:.4g} fC, so the stack draws nothing from RBL")
        return mean, sigma / mean


def estimate_mv(relative_sigma, lsb_mv, code=CODE):
    """sigma of VOUT(0) - VOUT(code) from code independent stacks of relative sigma each, one LSB a stack."""
    return math.sqrt(code) * relative_sigma * lsb_mv


def agrees(estimate, measured, factor=AGREEMENT_FACTOR):
    """True when the estimate is within the factor of the measured sigma, either way."""
    if estimate <= 0 or measured <= 0:
        raise MismatchError(f"a sigma is not positive (estimate {estimate:.4g}, measured {measured:.4g})")
    return 1 / factor <= estimate / measured <= factor


def _value(run, name):
    if name not in run.values:
        raise MismatchError(f"{run.folder}: the log prints no {name}")
    return run.values[name]


def run_corner(column, netlist, corner, samples, base, count=None):
    """Column and stack samples of one corner, through the batch runner.

    Sample n runs with .option seed=n, the seed that signoff gives its sample n, so the first 40 samples
    repeat those of the locked rows.
    """
    base = Path(base) / f"{corner.name}_{corner.temp:g}"
    seeds = range(1, samples + 1)
    jobs = [(f"column_{seed}", simulate.deck(column_bench.mc_deck(column), corner, "cells.spice", seed),
             {"cells.spice": Path(netlist)}) for seed in seeds]
    jobs += [(f"stack_{seed}", simulate.deck(stack_deck(column), corner, "cells.spice", seed),
              {"cells.spice": Path(netlist)}) for seed in seeds]
    runs = simulate.batch(jobs, base, count)
    columns, stacks = runs[:samples], runs[samples:]
    return Corner(corner.name, corner.temp, [_value(run, "out8_mv") for run in columns],
                  [_value(run, "step8_mv") for run in columns], [_value(run, "charge_fc") for run in stacks])


def table(rows):
    """An RST simple table of rows of cells, the first row being the header."""
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise MismatchError("a table needs rows of one length")
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = ["  ".join(cell.rjust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return [rule, text[0], rule, *text[1:], rule]


def report(corners, samples, command):
    """doc/mismatch.rst: the long run, the 40-sample figures beside it, and the per-stack comparison."""
    lines = ["..", "   Generated by copcolumnsizer.mismatch (make mc500); edit the generator, not this file.", "",
             "Column mismatch outside CI", "==========================", "",
             f"Made by ``{command}``: column_mc on the schematic column of design/sizes.toml with the kit's",
             "mismatch sections, one ngspice run a sample with ``.option seed`` set to the sample's number,",
             f"seeds 1 to {samples}. The 40-sample columns use seeds 1 to 40, the seeds that signoff gives",
             "its 40 samples of each mc_step8 and mc_spread8 row. The step is VOUT(8) - VOUT(9), out8 is",
             "VOUT(0) - VOUT(8), and sigma is the sample sigma (n - 1).", ""]
    rows = [["corner", "samples", "mean step mV", "sigma out8 mV", "ratio", "40: step mV", "40: sigma mV", "40: ratio"]]
    for corner in corners:
        step, sigma, ratio = corner.column()
        locked = ["-"] * 3
        if len(corner.out8_mv) >= LOCKED_SAMPLES:
            step40, sigma40, ratio40 = corner.column(LOCKED_SAMPLES)
            locked = [f"{step40:.3f}", f"{sigma40:.3f}", f"{ratio40:.2f}"]
        rows.append([f"{corner.name} {corner.temp:g} C", str(len(corner.out8_mv)), f"{step:.3f}", f"{sigma:.3f}",
                     f"{ratio:.2f}", *locked])
    lines += table(rows)
    lines += ["", "The goal step8_over_sigma asks for a ratio of at least 3 at every corner and temperature.", "",
              "Per-stack check", "---------------", "",
              "A second simulation with the same seeds: one bitcell holding 1 with its cim_rwl_driver, RBL held",
              f"at VDD - {STACK_RBL_DROP_V * 1000:g} mV by a source, X high and the column's pulse. Q is the charge that",
              "the stack draws from RBL up to the sampling edge. Eight such stacks discharge RBL at code 8,",
              "so sigma(out8) should be about sqrt(8) sigma(Q)/Q LSB, with the LSB taken as the mean step.",
              f"The check passes when the estimate is within a factor of {AGREEMENT_FACTOR:.3f} of the column's",
              "sigma either way, so a factor of 2 fails it.", ""]
    rows = [["corner", "mean Q fC", "sigma(Q)/Q %", "estimate mV", "column mV", "estimate/column", "check"]]
    failed = []
    for corner in corners:
        step, sigma, _ = corner.column()
        charge, relative = corner.stack()
        estimate = estimate_mv(relative, step)
        ok = agrees(estimate, sigma)
        if not ok:
            failed.append(f"{corner.name} {corner.temp:g} C")
        rows.append([f"{corner.name} {corner.temp:g} C", f"{charge:.3f}", f"{100 * relative:.3f}", f"{estimate:.3f}",
                     f"{sigma:.3f}", f"{estimate / sigma:.3f}", "pass" if ok else "FAIL"])
    lines += table(rows)
    return "\n".join(lines) + "\n", failed
