#!/usr/bin/env python3
# ==============================================================================
# make_deck.py : writes the zero-product study deck
# ==============================================================================

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

ROWS = 16
VDD  = 1.2

# Devices
STACK_W     = "0.3u"
STACK_L     = "0.5u"
CAP_W       = "10u"
CAP_L       = "10u"
PRECHARGE_W = "2u"
PRECHARGE_L = "0.13u"

# Timing in ns
PRECHARGE_OFF = 0.5
PULSE_AT      = 0.8
EDGE          = 0.01
PULSE_WIDTH   = 0.120
MEASURE_AT    = 1.3
STOP          = 1.4

TITLE = "zero products with the input on, 16 read stacks at tt 27 C"
DECK  = "zero_products.cir"
DRAWN = "zero_products_drawn.cir"


def banner(name, about):
    rule = "* " + "=" * 78
    return [rule, f"* {name} : {about}", rule]


def drawn_junctions():
    """as, ad, ps and pd of RA and RD as the bitcell floorplan draws them from design/sizes.toml."""
    sys.path.insert(0, str(ROOT))
    from copcolumnsizer import floorplan, kit, sizes

    rules = kit.rules()
    table = sizes.load(ROOT / "design" / "sizes.toml", rules)
    for device in ("RA", "RD"):
        if (f"{table[device].w:g}u", f"{table[device].l:g}u") != (STACK_W, STACK_L):
            raise SystemExit(f"design/sizes.toml draws {device} at {table[device]}, not the study's {STACK_W} by {STACK_L}")
    junctions = floorplan.bitcell(table, rules).junctions
    return {device: " " + " ".join(f"{key}={value:g}{'p' if key.startswith('a') else 'u'}"
                                   for key, value in junctions[device].params.items())
            for device in ("RA", "RD")}


def rows(junctions):
    lines = []
    flat = f"{PULSE_WIDTH - EDGE:.3f}n"
    for row in range(ROWS):
        weight = f"{VDD}*({row}<n)"
        drive = f"{VDD}*max(xall,{row}<n)"
        lines += [
            f"xra{row} rbl rwl{row} mid{row} 0 sg13_lv_nmos w={STACK_W} l={STACK_L} ng=1 m=1{junctions['RA']}",
            f"xrd{row} mid{row} q{row} 0 0 sg13_lv_nmos w={STACK_W} l={STACK_L} ng=1 m=1{junctions['RD']}",
            f"vq{row} q{row} 0 {{{weight}}}",
            f"vrwl{row} rwl{row} 0 pulse(0 {{{drive}}} {PULSE_AT}n {EDGE}n {EDGE}n {flat} 10n)",
            "",
        ]
    return lines


def low_start():
    lines = [".if (held == 1)"]
    lines += [f".ic v(mid{row})=0" for row in range(ROWS)]
    lines += [".endif"]
    return lines


def evaluate(store, indent):
    lines = [
        "reset",
        f"tran 1p {STOP}n",
        f"meas tran vout find v(rbl) at={MEASURE_AT}n",
        f"meas tran rbl_least min v(rbl) from={PULSE_AT}n to={MEASURE_AT}n",
        f"meas tran mid_before find v(mid{ROWS - 1}) at={PULSE_AT}n",
        f"meas tran mid_after find v(mid{ROWS - 1}) at={MEASURE_AT}n",
        f"let const.{store} = vout",
    ]
    return [indent + line for line in lines]


def mid_report(label, indent):
    text = f"{label}  mid15 before = $&mid_before V  after = $&mid_after V  least rbl = $&rbl_least V"
    return [f'{indent}echo "{text}"']


def control():
    codes = ROWS + 1
    lines = [
        ".control",
        "* Keep the device models on one thread, because ngspice uses two by",
        "* default whatever OMP_NUM_THREADS says.",
        "set num_threads=1",
        f"let out_x0 = vector({codes})",
        f"let out_x1 = vector({codes})",
        "let low = vector(3)",
        "",
        "* settled start, every code made both ways",
        "let n = 0",
        f"while n < {codes}",
        "  alterparam n = $&n",
        "  alterparam xall = 0",
    ]
    lines += evaluate("out_x0[n]", "  ")
    lines += ["  if n = 0"] + mid_report("settled x=0 w=0", "    ") + ["  end"]
    lines += [f"  if n < {ROWS}", "    alterparam xall = 1"]
    lines += evaluate("out_x1[n]", "    ")
    lines += ["    if n = 0"] + mid_report("settled x=1 w=0", "      ") + ["    end", "  end"]
    lines += ["  let n = n + 1", "end", ""]

    lines += [
        "* every mid node forced to 0 V, code 0 both ways and code 16",
        "alterparam held = 1",
        "alterparam n = 0",
        "alterparam xall = 0",
    ]
    lines += evaluate("low[0]", "")
    lines += ["alterparam xall = 1"]
    lines += evaluate("low[1]", "")
    lines += mid_report("low x=1 w=0", "")
    lines += [f"alterparam n = {ROWS}"]
    lines += evaluate("low[2]", "")
    lines += ["setplot const", ""]

    lines += [
        "* one common VOUT(0) and LSB, both from X all 0",
        f"let out_x1[{ROWS}] = out_x0[{ROWS}]",
        "let vout0 = out_x0[0]",
        f"let vout16 = out_x0[{ROWS}]",
        f"let lsb = (vout0 - vout16) / {ROWS}",
        f"let code = vector({codes})",
        "let inl_x0 = (vout0 - out_x0) / lsb - code",
        "let inl_x1 = (vout0 - out_x1) / lsb - code",
        "let inl_diff = inl_x1 - inl_x0",
        "print code out_x0 out_x1 inl_x0 inl_x1 inl_diff",
        "",
        "let lsb_mv = 1000 * lsb",
        "let offset_mv = 1000 * (vout0 - out_x1[0])",
        "let offset_lsb = (vout0 - out_x1[0]) / lsb",
        f"let row_lsb = offset_lsb / {ROWS}",
        "let worst_x0 = vecmax(abs(inl_x0))",
        "let worst_x1 = vecmax(abs(inl_x1))",
        "let worst_diff = vecmax(abs(inl_diff))",
        "",
        "* X all 1 on its own end points, as a weight sweep would see it",
        f"let lsb_own = (out_x1[0] - out_x1[{ROWS}]) / {ROWS}",
        "let inl_own = (out_x1[0] - out_x1) / lsb_own - code",
        "let worst_own = vecmax(abs(inl_own))",
        "",
        f"let lsb_low = (low[0] - low[2]) / {ROWS}",
        "let lsb_low_mv = 1000 * lsb_low",
        "let offset_low_mv = 1000 * (low[0] - low[1])",
        "let offset_low_lsb = (low[0] - low[1]) / lsb_low",
        f"let row_low_lsb = offset_low_lsb / {ROWS}",
        "",
    ]

    figures = [
        ("settled", "vout0_v", "vout0"),
        ("settled", "vout16_v", "vout16"),
        ("settled", "lsb_mv", "lsb_mv"),
        ("settled", "offset_x1_w0_mv", "offset_mv"),
        ("settled", "offset_x1_w0_lsb", "offset_lsb"),
        ("settled", "per_row_lsb", "row_lsb"),
        ("settled", "worst_inl_x0_lsb", "worst_x0"),
        ("settled", "worst_inl_x1_lsb", "worst_x1"),
        ("settled", "worst_inl_diff_lsb", "worst_diff"),
        ("settled", "worst_inl_x1_own_lsb", "worst_own"),
        ("low", "lsb_mv", "lsb_low_mv"),
        ("low", "offset_x1_w0_mv", "offset_low_mv"),
        ("low", "offset_x1_w0_lsb", "offset_low_lsb"),
        ("low", "per_row_lsb", "row_low_lsb"),
    ]
    lines += [f'echo "{start}_{name} = ${"&"}{vector}"' for start, name, vector in figures]
    lines += [".endc"]
    return lines


def deck(name, junctions):
    lines = [TITLE]
    lines += banner(name, "zero products with the input on")
    lines += ["* Generated by make_deck.py, do not edit."]
    if junctions["RA"]:
        lines += ["* RA and RD carry the junctions of the drawn stack, from the bitcell floorplan."]
    else:
        lines += ["* RA and RD carry the kit's default junctions."]
    lines += [""]

    lines += ["* Kit models", ".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ", ".temp 27", ""]

    lines += [
        "* Vectors",
        "* Rows 0 to n-1 hold weight 1 and take X=1. The other rows hold weight 0",
        "* and take X=xall. With held=1 every mid node starts at 0 V instead of",
        "* the level it settles to with RWL off.",
        ".param n=0 xall=0 held=0",
        "",
    ]
    lines += low_start() + [""]

    lines += [
        "* Supply and precharge",
        f"vdd vdd 0 {VDD}",
        f"vpre pre_n 0 pwl(0 0 {PRECHARGE_OFF}n 0 {PRECHARGE_OFF + 2 * EDGE:.2f}n {VDD})",
        f"xpre rbl pre_n vdd vdd sg13_lv_pmos w={PRECHARGE_W} l={PRECHARGE_L} ng=1 m=1",
        "",
        "* Bitline and sampling capacitance, lumped",
        f"xcs rbl 0 cap_cmim w={CAP_W} l={CAP_L}",
        "",
        "* Read stacks",
    ]
    lines += rows(junctions)

    lines += control() + [".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--drawn", action="store_true", help="junctions of the drawn stack, from the floorplan")
    parser.add_argument("target", nargs="?", type=Path)
    arguments = parser.parse_args()
    name = DRAWN if arguments.drawn else DECK
    junctions = drawn_junctions() if arguments.drawn else {"RA": "", "RD": ""}
    target = arguments.target or Path(__file__).with_name(name)
    target.write_text(deck(target.name, junctions))
