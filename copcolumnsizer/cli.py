# ==============================================================================
# cli.py : copcolumnsizer command line
# ==============================================================================

import argparse
import json
import sys

from . import floorplan, kit, sizes


def _netlist(arguments):
    from .circuits import bitcell

    rules = kit.rules(arguments.kit)
    path = bitcell.write(sizes.load(arguments.sizes, rules), rules, arguments.output)
    print(f"cim_bitcell netlist -> {path}")


def _floorplan(arguments):
    rules = kit.rules(arguments.kit)
    plan = floorplan.bitcell(sizes.load(arguments.sizes, rules), rules)
    box = plan.box
    print(json.dumps({"cell": "cim_bitcell", "box_um": [box.x0 / 1000, box.y0 / 1000, box.x1 / 1000, box.y1 / 1000],
                      "width_um": plan.width_um, "height_um": plan.height_um, "area_um2": round(plan.area_um2, 6)}))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="copcolumnsizer")
    parser.add_argument("--kit", default=kit.KIT)
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the bitcell schematic netlist")
    netlist.add_argument("--sizes", default="design/sizes.toml")
    netlist.add_argument("--output", default="build/netlist/cim_bitcell.spice")
    netlist.set_defaults(run=_netlist)

    plan = commands.add_parser("floorplan", help="print the bitcell outline")
    plan.add_argument("--sizes", default="design/sizes.toml")
    plan.set_defaults(run=_floorplan)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (kit.KitError, sizes.SizesError, floorplan.FloorplanError) as problem:
        print(f"copcolumnsizer: {problem}", file=sys.stderr)
        return 2
    return 0
