# ==============================================================================
# cli.py : copcolumnsizer command line
# ==============================================================================

import argparse
import json
import os
import sys
from pathlib import Path

from . import array_bench, benches, column_bench, floorplan, kit, liberty, mismatch, simulate, sizes, spec, verilog_bench
from .measure import butterfly, noise_injection


def _netlist(arguments):
    from .circuits import array, bitcell, column, periphery, rwl_driver, tile

    rules = kit.rules(arguments.kit)
    devices = sizes.load(arguments.sizes, rules)
    output = arguments.output or f"build/netlist/{arguments.cell}.spice"
    if arguments.cell == "cim_array16x8":
        path = array.write(devices, sizes.load_column(arguments.sizes), rules, output, sizes.load_rows(arguments.sizes, devices))
    elif arguments.cell == "cim_column":
        path = column.write(devices, sizes.load_column(arguments.sizes), rules, output, sizes.load_rows(arguments.sizes, devices))
    elif arguments.cell == "cim_rwl_driver":
        path = rwl_driver.write(sizes.load_column(arguments.sizes), output)
    elif arguments.cell == "cim_periphery":
        path = periphery.write(sizes.load_column(arguments.sizes), output)
    elif arguments.cell == "cim_tile":
        path = tile.write(devices, sizes.load_column(arguments.sizes), rules, output)
    else:
        path = bitcell.write(devices, rules, output)
    print(f"{arguments.cell} netlist -> {path}")


DECKS = {"column_inl": column_bench.inl_deck, "column_mc": column_bench.mc_deck, "column_rows": column_bench.rows_deck,
         "array_pattern": array_bench.deck, "column_verilog": verilog_bench.deck}


def _deck(arguments):
    path = Path(arguments.output or f"build/benches/{arguments.bench}.sp")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(DECKS[arguments.bench](sizes.load_column(arguments.sizes)))
    print(f"{arguments.bench} deck -> {path}")


def _post(arguments):
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise column_bench.InlError("not run by signoff: SIGNOFF_DIR or SIGNOFF_VDD unset")
    if arguments.bench == "column_rows":
        print(benches.report(column_bench.rows_post(folder)))
    elif arguments.bench == "array_pattern":
        figures, misses = array_bench.post(folder, float(vdd))
        print("\n".join([*(f"array_pattern miss: {miss}" for miss in misses), benches.report(figures)]))
    elif arguments.bench == "column_verilog":
        figures, misses = verilog_bench.post(folder, float(vdd))
        print("\n".join([*(f"column_verilog miss: {miss}" for miss in misses), benches.report(figures)]))
    else:
        print(benches.report(column_bench.post(folder, float(vdd))))


def _lef(arguments):
    from . import abstract

    gds = arguments.gds or f"build/gds/{arguments.cell}.gds"
    netlist = arguments.netlist or f"build/netlist/{arguments.cell}.spice"
    output = arguments.output or f"build/lef/{arguments.cell}.lef"
    work = arguments.work or f"build/lef/run/{arguments.cell}"
    try:
        macro = abstract.build(arguments.cell, gds, netlist, output, work, "make lef")
    except abstract.AbstractError as problem:
        print(f"copcolumnsizer lef: {problem}", file=sys.stderr)
        return 1
    print(f"{arguments.cell}: {len(macro.pins)} pins -> {output}")


def _floorplan(arguments):
    rules = kit.rules(arguments.kit)
    cell = floorplan.bitcell(sizes.load(arguments.sizes, rules), rules)
    if arguments.cell == "cim_bitcell":
        plan = cell
    else:
        plan = floorplan.rwl_driver(sizes.load_column(arguments.sizes), rules, cell)
        if arguments.cell == "cim_tile":
            plan = floorplan.tile(cell, plan)
    box = plan.box
    print(json.dumps({"cell": arguments.cell, "box_um": [box.x0 / 1000, box.y0 / 1000, box.x1 / 1000, box.y1 / 1000],
                      "width_um": plan.width_um, "height_um": plan.height_um, "area_um2": round(plan.area_um2, 6)}))


def _bench(arguments):
    context = benches.Context.from_signoff()
    print(benches.report(benches.COMMANDS[arguments.bench](context)))


def _simulate(arguments):
    corner = spec.load(arguments.limits).corner(arguments.corner, arguments.temp)
    folder = Path(arguments.folder or f"build/simulate/{arguments.bench}/{corner.name}_{corner.temp:g}")
    folder.mkdir(parents=True, exist_ok=True)
    if arguments.netlist:
        netlist = Path(arguments.netlist)
        if not netlist.is_file():
            raise simulate.SimulationError(f"no netlist {netlist}")
    else:
        from .circuits import array, bitcell, column

        rules = kit.rules(arguments.kit)
        devices = sizes.load(arguments.sizes, rules)
        if arguments.bench.startswith("array"):
            netlist = array.write(devices, sizes.load_column(arguments.sizes), rules, folder / "schematic.spice",
                                  sizes.load_rows(arguments.sizes, devices))
        elif arguments.bench.startswith("column"):
            netlist = column.write(devices, sizes.load_column(arguments.sizes), rules, folder / "schematic.spice",
                                   sizes.load_rows(arguments.sizes, devices))
        else:
            netlist = bitcell.write(devices, rules, folder / "schematic.spice")

    if arguments.bench in benches.DECKS:
        text = simulate.deck(benches.DECKS[arguments.bench].read_text(), corner, "cells.spice")
        figures = simulate.run(text, folder, {"cells.spice": netlist}).values
    elif arguments.bench in DECKS:
        text = simulate.deck(DECKS[arguments.bench](sizes.load_column(arguments.sizes)), corner, "cells.spice", arguments.seed)
        run = simulate.run(text, folder, {"cells.spice": netlist})
        if arguments.bench == "column_inl":
            figures = column_bench.figures(run.log, corner.vdd)
        elif arguments.bench == "column_rows":
            figures = column_bench.rows_post(folder)
        elif arguments.bench == "array_pattern":
            figures, misses = array_bench.judge(run.log, corner.vdd)
            for miss in misses:
                print(f"array_pattern miss: {miss}")
        elif arguments.bench == "column_verilog":
            log = verilog_bench.run_verilog(verilog_bench.testbench(sizes.load_column(arguments.sizes)), folder)
            figures, misses = verilog_bench.judge(run.log, log, corner.vdd)
            for miss in misses:
                print(f"column_verilog miss: {miss}")
        else:
            figures = run.values
    else:
        (folder / "header.spice").write_text(simulate.header(corner))
        context = benches.Context(folder, folder / "header.spice", netlist, corner.vdd)
        figures = benches.COMMANDS[arguments.bench](context)
    print(f"{arguments.bench} at {corner.name}, {corner.temp:g} C, on {netlist}")
    print(benches.report(figures))


def _size_cell(arguments):
    from . import sizer

    try:
        final, comparison, polish = sizer.size_cell(arguments.limits, arguments.sizes, arguments.report, arguments.work,
                                            arguments.trials, arguments.seed, not arguments.no_compare)
    except sizer.SizerError as problem:
        print(f"copcolumnsizer size-cell: {problem}", file=sys.stderr)
        return 1
    for name, (first, runs, area) in comparison.items():
        found = "no design met every row" if first is None else f"first design meeting every row at trial {first}, after {runs} ngspice runs"
        print(f"{name}: {found}; best area {'-' if area is None else f'{area:.3f} um2'}")
    print(f"one parameter at a time: {polish[0]} designs, {polish[1]} ngspice runs, {polish[2]:.3f} um2 to {polish[3]:.3f} um2")
    print(f"chosen: {final.area_um2:.3f} um2 -> {arguments.sizes}, report {arguments.report}")


def _size_column(arguments):
    from . import column_sizer, wiring

    command = "copcolumnsizer size-column" + (" --no-wiring" if arguments.no_wiring else "")
    try:
        found = None if arguments.no_wiring else wiring.load(arguments.wiring)
        result = column_sizer.size_column(arguments.limits, arguments.sizes, arguments.work, arguments.trials, arguments.seed,
                                          not arguments.no_compare, arguments.finalists, arguments.mc_samples,
                                          workers=arguments.workers, wiring=found)
    except (column_sizer.SizerError, wiring.WiringError) as problem:
        print(f"copcolumnsizer size-column: {problem}", file=sys.stderr)
        return 1
    column_sizer.write_sizes(arguments.sizes, result.chosen.table, command, arguments.trials, arguments.seed, found is not None)
    Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.report).write_text(column_sizer.report_text(result, command))
    for name, outcomes in result.searches.items():
        first, runs, cpu_s = column_sizer.first_met(outcomes)
        found_text = ("no design met every row on the screen" if first is None else
                      f"first design meeting every row on the screen at trial {first}, after {runs} ngspice runs "
                      f"and {cpu_s / 60:.1f} CPU-minutes")
        print(f"{name}: {found_text}; {sum(o.feasible for o in result.verified[name])} of {len(result.verified[name])} "
              "finalists met every row")
    if result.polished:
        print(f"compass search: {result.polished['designs']} designs, {result.polished['before']:.4f} pJ to "
              f"{result.polished['after']:.4f} pJ")
    print(f"chosen: {result.chosen.energy_pj:.4f} pJ, {result.chosen.area_um2:.1f} um2 -> {arguments.sizes}, report {arguments.report}; "
          f"{result.cpu_s / 60:.1f} CPU-minutes")


def _wiring(arguments):
    from . import wiring

    try:
        found = wiring.write(arguments.netlist, arguments.output)
    except wiring.WiringError as problem:
        print(f"copcolumnsizer wiring: {problem}", file=sys.stderr)
        return 1
    print(f"RBL {found.total_ff['RBL']:.3f} fF, VOUT {found.total_ff['VOUT']:.3f} fF; shared "
          + ", ".join(f"{key} {found.shared_ohm[key]:.3f}" for key in wiring.SHARED)
          + f"; PULSE {min(found.pulse_ohm.values()):.2f} to {max(found.pulse_ohm.values()):.2f} ohm -> {arguments.output}")
    for miss in wiring.misses(found):
        print(f"copcolumnsizer wiring: {miss}", file=sys.stderr)
    return 1 if wiring.misses(found) else 0


def _mismatch(arguments):
    from .circuits import column

    limits = spec.load(arguments.limits)
    rules = kit.rules(arguments.kit)
    devices = sizes.load(arguments.sizes, rules)
    table = sizes.load_column(arguments.sizes)
    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)
    netlist = column.write(devices, table, rules, work / "cim_column.spice", sizes.load_rows(arguments.sizes, devices))
    if not arguments.corner:
        raise mismatch.MismatchError("name at least one --corner")
    corners = []
    for name in arguments.corner:
        corner = limits.corner(name, arguments.temp)
        corners.append(mismatch.run_corner(table, netlist, corner, arguments.samples, work, arguments.workers))
        step, sigma, ratio = corners[-1].column()
        print(f"{name} {corner.temp:g} C: {arguments.samples} samples, mean step {step:.3f} mV, sigma out8 {sigma:.3f} mV, "
              f"ratio {ratio:.2f}")
    command = (f"copcolumnsizer mismatch --samples {arguments.samples} --temp {arguments.temp:g} "
               + " ".join(f"--corner {name}" for name in arguments.corner))
    text, failed = mismatch.report(corners, arguments.samples, command)
    Path(arguments.report).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.report).write_text(text)
    print(f"report -> {arguments.report}")
    if failed:
        print(f"copcolumnsizer mismatch: the per-stack estimate misses the column's sigma at {', '.join(failed)}",
              file=sys.stderr)
        return 1


def _liberty(arguments):
    from . import characterise

    command = "make liberty" if not arguments.corner else "copcolumnsizer liberty " + " ".join(f"--corner {name}" for name in arguments.corner)
    try:
        results = characterise.characterise_all(arguments.netlist, arguments.output, arguments.work, arguments.corner,
                                                workers=arguments.workers, command=command)
    except (characterise.CharacteriseError, liberty.LibertyError) as problem:
        print(f"copcolumnsizer liberty: {problem}", file=sys.stderr)
        return 1
    for name, result in results.items():
        timing = result.timing
        span = lambda table: f"{1e12 * min(min(row) for row in table.values):.0f} to {1e12 * max(max(row) for row in table.values):.0f} ps"
        print(f"{name}: read {1e9 * timing.read_delay.at(characterise.MIDDLE_SLEW, characterise.MIDDLE_LOAD):.3f} ns, "
              f"precharge {1e9 * timing.clear_delay.at(characterise.MIDDLE_SLEW, characterise.MIDDLE_LOAD):.3f} ns; "
              f"X to PULSE {span(timing.read_setup_rise)} rising, {span(timing.read_setup_fall)} falling; "
              f"X to PRE_N {span(timing.evaluation_setup_rise)} rising, {span(timing.evaluation_setup_fall)} falling; "
              f"PULSE {1e9 * timing.read_width:.3f} ns, WWL {1e12 * timing.write_width:.0f} ps "
              f"-> {arguments.output}/{liberty.CELL}_{name}.lib")
    seconds, runs = characterise.cpu_seconds()
    print(f"liberty: {runs} ngspice runs, {seconds / 60:.1f} CPU-minutes")


def _constraints(arguments):
    from . import characterise, constraints

    try:
        checks = constraints.run_checks(arguments.netlist, arguments.library, arguments.work, arguments.corner,
                                        workers=arguments.workers, kinds=arguments.only or constraints.KINDS)
    except (characterise.CharacteriseError, constraints.ConstraintError, liberty.LibertyError) as problem:
        print(f"copcolumnsizer constraints: {problem}", file=sys.stderr)
        return 1
    text, failed = constraints.report(checks)
    print(text)
    seconds, runs = characterise.cpu_seconds()
    print(f"constraints: {runs} ngspice runs, {seconds / 60:.1f} CPU-minutes")
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="copcolumnsizer")
    parser.add_argument("--kit", default=kit.KIT)
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write a schematic netlist")
    netlist.add_argument("--cell", default="cim_bitcell", choices=("cim_bitcell", "cim_rwl_driver", "cim_periphery",
                                                                   "cim_tile", "cim_column", "cim_array16x8"))
    netlist.add_argument("--sizes", default="design/sizes.toml")
    netlist.add_argument("--output")
    netlist.set_defaults(run=_netlist)

    deck = commands.add_parser("deck", help="write a column deck for the [column] table's pulse")
    deck.add_argument("bench", choices=sorted(DECKS))
    deck.add_argument("--sizes", default="design/sizes.toml")
    deck.add_argument("--output")
    deck.set_defaults(run=_deck)

    post = commands.add_parser("post", help="the post script of a deck bench, run by signoff")
    post.add_argument("bench", choices=("column_inl", "column_rows", "array_pattern", "column_verilog"))
    post.set_defaults(run=_post)

    lef = commands.add_parser("lef", help="write a cell's LEF abstract from its GDS through Magic")
    lef.add_argument("--cell", required=True, choices=("cim_bitcell", "cim_column", "cim_array16x8"))
    lef.add_argument("--gds")
    lef.add_argument("--netlist", help="the schematic whose ports the abstract must hold")
    lef.add_argument("--output")
    lef.add_argument("--work", help="Magic's run folder")
    lef.set_defaults(run=_lef)

    plan = commands.add_parser("floorplan", help="print a cell's outline")
    plan.add_argument("--cell", choices=("cim_bitcell", "cim_rwl_driver", "cim_tile"), default="cim_bitcell")
    plan.add_argument("--sizes", default="design/sizes.toml")
    plan.set_defaults(run=_floorplan)

    bench = commands.add_parser("bench", help="run a command bench for signoff, from its SIGNOFF_ variables")
    bench.add_argument("bench", choices=sorted(benches.COMMANDS))
    bench.set_defaults(run=_bench)

    run = commands.add_parser("simulate", help="run a bench on the schematic netlist, outside signoff")
    run.add_argument("bench", choices=sorted({*benches.COMMANDS, *benches.DECKS, *DECKS}))
    run.add_argument("--seed", type=int, help="one mismatch sample with this seed")
    run.add_argument("--corner", default="tt")
    run.add_argument("--temp", type=float)
    run.add_argument("--sizes", default="design/sizes.toml")
    run.add_argument("--netlist", help="simulate this netlist instead of the schematic from --sizes")
    run.add_argument("--limits", default=spec.LIMITS)
    run.add_argument("--folder")
    run.set_defaults(run=_simulate)

    size = commands.add_parser("size-cell", help="size the bitcell from the limits file with optuna")
    size.add_argument("--limits", default=spec.LIMITS)
    size.add_argument("--sizes", default="design/sizes.toml", help="where the chosen sizes are written")
    size.add_argument("--report", default="build/sizing/report.md")
    size.add_argument("--work", default="build/sizing/runs")
    size.add_argument("--trials", type=int, default=150)
    size.add_argument("--seed", type=int, default=1)
    size.add_argument("--no-compare", action="store_true", help="skip the random search run beside TPE")
    size.set_defaults(run=_size_cell)

    sizer = commands.add_parser("size-column", help="size the column's periphery and pulse with optuna")
    sizer.add_argument("--limits", default=spec.LIMITS)
    sizer.add_argument("--sizes", default="design/sizes.toml", help="read for the bitcell; its [column] table is rewritten")
    sizer.add_argument("--report", default="build/sizing/column.md")
    sizer.add_argument("--work", default="build/sizing/column_runs")
    sizer.add_argument("--trials", type=int, default=80)
    sizer.add_argument("--seed", type=int, default=1)
    sizer.add_argument("--finalists", type=int, default=2, help="screened designs of each sampler run at every corner")
    sizer.add_argument("--mc-samples", type=int, default=20)
    sizer.add_argument("--workers", type=int)
    sizer.add_argument("--no-compare", action="store_true", help="run TPE alone, without random search and the first cut")
    sizer.add_argument("--wiring", default="design/wiring.toml", help="wiring loads of the extracted column")
    sizer.add_argument("--no-wiring", action="store_true", help="size the schematic column without wiring loads")
    sizer.set_defaults(run=_size_column)

    wire = commands.add_parser("wiring", help="write the extracted column's wiring loads for the column sizer")
    wire.add_argument("--netlist", default="build/signoff/cim/netlists/cim_column.spice",
                      help="the column that signoff extracted")
    wire.add_argument("--output", default="design/wiring.toml")
    wire.set_defaults(run=_wiring)

    mc = commands.add_parser("mismatch", help="Monte Carlo of column_mc and one read stack, outside CI (make mc500)")
    mc.add_argument("--samples", type=int, default=500)
    mc.add_argument("--corner", action="append", help="a corner of the limits file; give it once for each")
    mc.add_argument("--temp", type=float, default=27)
    mc.add_argument("--sizes", default="design/sizes.toml")
    mc.add_argument("--limits", default=spec.LIMITS)
    mc.add_argument("--report", default="doc/mismatch.rst")
    mc.add_argument("--work", default="build/mismatch")
    mc.add_argument("--workers", type=int, help="ngspice runs at once; at most the cores this process may use")
    mc.set_defaults(run=_mismatch)

    lib = commands.add_parser("liberty", help="characterise the extracted column's read timing, a Liberty a corner")
    lib.add_argument("--netlist", default="build/read_timing/cim_column.spice", help="the column that signoff extracted")
    lib.add_argument("--output", default="views/lib")
    lib.add_argument("--work", default="build/liberty")
    lib.add_argument("--corner", action="append", help="a corner of signoff/cim_read.limits.toml; all when not given")
    lib.add_argument("--workers", type=int)
    lib.set_defaults(run=_liberty)

    held = commands.add_parser("constraints", help="run the Liberty's setup and pulse widths as stated and 30%% short")
    held.add_argument("--netlist", default="build/read_timing/cim_column.spice")
    held.add_argument("--library", default="views/lib")
    held.add_argument("--work", default="build/constraints")
    held.add_argument("--corner", action="append")
    held.add_argument("--workers", type=int)
    held.add_argument("--only", action="append", choices=("precharge_setup", "pulse_setup", "read_pulse", "write_pulse"),
                      help="one kind of check; give it once for each, all when not given")
    held.set_defaults(run=_constraints)

    arguments = parser.parse_args(argv)
    try:
        code = arguments.run(arguments)
    except (kit.KitError, sizes.SizesError, floorplan.FloorplanError, spec.SpecError, simulate.SimulationError,
            butterfly.ButterflyError, noise_injection.InjectionError, benches.BenchError,
            column_bench.InlError, array_bench.PatternError, verilog_bench.VerilogError, mismatch.MismatchError) as problem:
        print(f"copcolumnsizer: {problem}", file=sys.stderr)
        return 2
    return code or 0
