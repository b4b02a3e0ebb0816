# ==============================================================================
# column.py : 16-row compute-in-memory column schematic
# ==============================================================================

import io
from pathlib import Path

import hdl21 as h
from hdl21.prefix import µ

from .. import floorplan
from ..sizes import Size
from . import bitcell
from .devices import mos

ROWS = 16

# The kit's MIM model: Metal5 bottom plate (MINUS) under the top plate (PLUS)
_CAP_CMIM = h.ExternalModule(domain="sg13g2", name="cap_cmim", port_list=[h.Inout(name="PLUS"), h.Inout(name="MINUS")],
                             paramtype=dict)


def cap_cmim(width, length):
    return _CAP_CMIM({"w": width * µ, "l": length * µ})


def _gate(name, column, prefix, length_key):
    """An inverter or a NAND2 of kit devices from the [column] table's widths."""
    length = column[length_key]
    n = Size(column[f"{prefix}_n_w"], length)
    p = Size(column[f"{prefix}_p_w"], length)
    gate = h.Module(name=name)
    gate.VDD, gate.VSS = h.Inout(), h.Inout()
    gate.Y = h.Output()
    if name.endswith("nand2"):
        gate.A, gate.B = h.Input(), h.Input()
        gate.inner = h.Signal()
        gate.pa = mos("pmos", p)(d=gate.Y, g=gate.A, s=gate.VDD, b=gate.VDD)
        gate.pb = mos("pmos", p)(d=gate.Y, g=gate.B, s=gate.VDD, b=gate.VDD)
        gate.na = mos("nmos", n)(d=gate.Y, g=gate.A, s=gate.inner, b=gate.VSS)
        gate.nb = mos("nmos", n)(d=gate.inner, g=gate.B, s=gate.VSS, b=gate.VSS)
    else:
        gate.A = h.Input()
        gate.p = mos("pmos", p)(d=gate.Y, g=gate.A, s=gate.VDD, b=gate.VDD)
        gate.n = mos("nmos", n)(d=gate.Y, g=gate.A, s=gate.VSS, b=gate.VSS)
    return gate


def module(sizes, junctions, column, rows=None):
    """cim_column: 16 bitcells on one RBL with their RWL drivers, precharge, sampling switch and C_S.

    rows maps a row to its own device sizes; such a row gets a bitcell variant of its own. A device that
    differs from the common cell keeps the kit's default junctions until the column layout draws it.
    """
    cell = bitcell.module(sizes, junctions)
    cells = {}
    for row, own in sorted((rows or {}).items()):
        changed = {device for device in own if own[device] != sizes[device]}
        variant = bitcell.module(own, {name: (None if name in changed else junctions[name]) for name in junctions})
        variant.name = f"cim_bitcell_row{row}"
        cells[row] = variant

    rwl_driver = h.Module(name="cim_rwl_driver")
    rwl_driver.X, rwl_driver.PULSE = h.Input(), h.Input()
    rwl_driver.RWL = h.Output()
    rwl_driver.VDD, rwl_driver.VSS = h.Inout(), h.Inout()
    rwl_driver.RWL_N = h.Signal()
    nand = _gate("cim_driver_nand2", column, "driver_nand", "driver_l")
    inverter = _gate("cim_driver_inv", column, "driver_inv", "driver_l")
    rwl_driver.nand = nand(A=rwl_driver.X, B=rwl_driver.PULSE, Y=rwl_driver.RWL_N, VDD=rwl_driver.VDD, VSS=rwl_driver.VSS)
    rwl_driver.inv = inverter(A=rwl_driver.RWL_N, Y=rwl_driver.RWL, VDD=rwl_driver.VDD, VSS=rwl_driver.VSS)

    top = h.Module(name="cim_column")
    top.X = h.Input(width=ROWS)
    top.PULSE = h.Input()
    top.WWL = h.Input(width=ROWS)
    top.DIN, top.WE, top.PRE_N, top.SAMPLE, top.SAMPLE_N = h.Input(), h.Input(), h.Input(), h.Input(), h.Input()
    top.VOUT, top.DOUT = h.Output(), h.Output()
    top.VDD, top.VSS = h.Inout(), h.Inout()
    top.RBL, top.WBL, top.WBLB, top.DIN_N = h.Signal(), h.Signal(), h.Signal(), h.Signal()
    top.RWL = h.Signal(width=ROWS)

    # rows
    for row in range(ROWS):
        setattr(top, f"row_{row}", cells.get(row, cell)(WWL=top.WWL[row], WBL=top.WBL, WBLB=top.WBLB, RWL=top.RWL[row], RBL=top.RBL,
                                        VDD=top.VDD, VSS=top.VSS))
        setattr(top, f"driver_{row}", rwl_driver(X=top.X[row], PULSE=top.PULSE, RWL=top.RWL[row], VDD=top.VDD, VSS=top.VSS))

    # precharge, sampling switch and C_S
    top.precharge = mos("pmos", Size(column["precharge_w"], column["precharge_l"]))(d=top.RBL, g=top.PRE_N, s=top.VDD, b=top.VDD)
    fingers = int(column["switch_fingers"])
    switch_n = mos("nmos", Size(column["switch_n_w"], column["switch_l"]), fingers=fingers)
    switch_p = mos("pmos", Size(column["switch_p_w"], column["switch_l"]), fingers=fingers)
    top.switch_n = switch_n(d=top.RBL, g=top.SAMPLE, s=top.VOUT, b=top.VSS)
    top.switch_p = switch_p(d=top.RBL, g=top.SAMPLE_N, s=top.VOUT, b=top.VDD)
    top.cs = cap_cmim(column["cs_w"], column["cs_l"])(PLUS=top.VOUT, MINUS=top.VSS)
    if column["rbl_cs_w"] > 0:
        top.cs_rbl = cap_cmim(column["rbl_cs_w"], column["rbl_cs_l"])(PLUS=top.RBL, MINUS=top.VSS)

    # write driver: both bitlines high while WE is low
    write_nand = _gate("cim_write_nand2", column, "write", "driver_l")
    write_inv = _gate("cim_write_inv", column, "write", "driver_l")
    top.din_inv = write_inv(A=top.DIN, Y=top.DIN_N, VDD=top.VDD, VSS=top.VSS)
    top.write_bl = write_nand(A=top.WE, B=top.DIN_N, Y=top.WBL, VDD=top.VDD, VSS=top.VSS)
    top.write_blb = write_nand(A=top.WE, B=top.DIN, Y=top.WBLB, VDD=top.VDD, VSS=top.VSS)

    # sense inverter for memory reads
    sense = _gate("cim_sense_inv", column, "sense", "driver_l")
    top.sense = sense(A=top.RBL, Y=top.DOUT, VDD=top.VDD, VSS=top.VSS)
    return top


def netlist(sizes, junctions, column, rows=None):
    text = io.StringIO()
    h.netlist(module(sizes, junctions, column, rows), text, fmt="spice")
    return "* cim_column, generated by copcolumnsizer.circuits.column from design/sizes.toml\n" + text.getvalue()


def write(sizes, column, rules, path, rows=None):
    """The column netlist, with the bitcell as the floorplan draws it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(sizes, floorplan.bitcell(sizes, rules).junctions, column, rows))
    return path


def mim_bound_um2(rules, sizes):
    """MIM area over the 16 cells: (pitch - 1.44 um) by (16 heights - 1.2 um), architecture section 1.4."""
    plan = floorplan.bitcell(sizes, rules)
    return (plan.width_um - 1.44) * (ROWS * plan.height_um - 1.2)

