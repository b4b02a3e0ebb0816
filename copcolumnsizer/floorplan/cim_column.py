# ==============================================================================
# cim_column.py : 16-row column, MIM plates and supply straps
# ==============================================================================

from dataclasses import dataclass, field

from .. import kit
from . import rules as kit_rules
from .cim_bitcell import bitcell
from .cim_periphery import periphery as periphery_plan
from .cim_rwl_driver import rwl_driver
from .cim_tile import Placement, pitch as column_pitch
from .geometry import Box, FloorplanError, Outline, around, nm, square

ROWS = 16
CAP_TOLERANCE = 0.01

# Vmim under a top plate's strip, 0.42 um squares 0.84 um apart as the kit's cmim PCell draws them
VMIM_SPACE = 840

# Metal4 supply straps, wide enough for a via with its end enclosure
STRAP = 300

# Via4 keeps this far from a MIM. The kit's KLayout decks have no such rule, Magic asks 0.81 um.
VIA4_MIM = 840


@dataclass
class ColumnPlan(Outline):
    box: Box
    placements: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    plates: dict = field(default_factory=dict)
    strips: list = field(default_factory=list)
    anchors: dict = field(default_factory=dict)


# ------------------------------------------------------------------------------
# MIM plates
# ------------------------------------------------------------------------------

def _si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = str(text).strip()
    try:
        return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)
    except (ValueError, IndexError):
        raise FloorplanError(f"cannot read the kit's MIM figure {text!r}") from None


def mim_density(values):
    """(fF/um2, fF/um of edge) of the kit's cmim, from its F/m2 and F/m."""
    return _si(values.get("cmim_caspec")) * 1e3, _si(values.get("cmim_cpspec")) * 1e9


def capacitance(width_um, length_um, values):
    area, edge = mim_density(values)
    return area * width_um * length_um + 2 * edge * (width_um + length_um)


def plate_length(capacitance_ff, width, values):
    """Length in nm on the 10 nm grid that gives capacitance_ff at width nm."""
    area, edge = mim_density(values)
    width_um = width / 1000
    length_um = (capacitance_ff - 2 * edge * width_um) / (area * width_um + 2 * edge)
    if length_um <= 0:
        raise FloorplanError(f"{capacitance_ff:.1f} fF is below the edge capacitance of a {width_um} um plate")
    return 10 * round(length_um * 100)


def check_capacitance(drawn_ff, table_ff, name):
    if abs(drawn_ff - table_ff) > CAP_TOLERANCE * table_ff:
        raise FloorplanError(f"the drawn {name} plate gives {drawn_ff:.2f} fF against {table_ff:.2f} fF of the [column] "
                             f"table, more than {100 * CAP_TOLERANCE:g}% apart")


def table_capacitances(column):
    """C_S behind the switch and on RBL in fF, as the [column] table gives them; no RBL plate at 0 fF."""
    result = {"VOUT": column["cs_ff"]}
    if column["rbl_cs_ff"] > 0:
        result["RBL"] = column["rbl_cs_ff"]
    return result


def _mim_rules(values):
    get = lambda key: nm(kit.rule(values, key))
    return {"mim_space": get("Mim_b"), "mim_enclosure": get("Mim_c"), "mim_via": get("Mim_d"), "mim_metal": get("Mim_e"),
            "mim_width": get("Mim_a"), "wide_space": get("Mn_e"), "strip": get("TM1_a"), "strip_space": get("TM1_b"),
            "topvia": get("TV1_a"), "topvia_m5": get("TV1_c"), "topvia_tm1": get("TV1_d")}


def mim_span(pitch, values):
    """(x0, x1) of every MIM: Metal5 plates of abutted columns keep the wide-metal space and enclose the MIM."""
    m = _mim_rules(values)
    centre = pitch // 2 // 5 * 5
    margin = -(-m["wide_space"] // 10) * 5 + m["mim_enclosure"]
    return margin, 2 * centre - margin


def plate_sizes(column, pitch, values):
    """{net: (w, l) in um} of each top plate as the column draws it, at the width that the pitch allows."""
    x0, x1 = mim_span(pitch, values)
    width = x1 - x0
    least = _mim_rules(values)["mim_width"]
    sizes = {}
    for net, table in table_capacitances(column).items():
        length = plate_length(table, width, values)
        if length < least:
            raise FloorplanError(f"the {net} plate of {table:.2f} fF is {length} nm long at {width} nm, shorter than "
                                 f"the MIM's least side of {least} nm (Mim.a)")
        check_capacitance(capacitance(width / 1000, length / 1000, values), table, net)
        sizes[net] = (width / 1000, length / 1000)
    return sizes


def _check_room(plan):
    """The plates, their ties and strips end inside the column's outline, over the rows."""
    top = max(box.y1 for _, box in plan.shapes)
    if top > plan.box.y1:
        raise FloorplanError(f"the MIM plates and their ties need {top - plan.box.y1} nm more than the 16 rows give")


def _draws(cell, driver, periphery, column_table, values):
    """Whether the column draws this table."""
    try:
        column(cell, driver, periphery, column_table, values)
    except FloorplanError:
        return False
    return True


def mim_bound_ff(cell, driver, periphery, column_table, values, resolution=0.1):
    """The largest C_S in fF over both plates, split as the table splits it, that the column draws over its rows."""
    total = column_table["cs_ff"] + column_table["rbl_cs_ff"]
    share = column_table["rbl_cs_ff"] / total

    def fits(capacitance_ff):
        table = dict(column_table, cs_ff=capacitance_ff * (1 - share), rbl_cs_ff=capacitance_ff * share)
        return _draws(cell, driver, periphery, table, values)

    low, high = 0.0, total
    while fits(high):
        low, high = high, 2 * high
    while high - low > resolution:
        middle = (low + high) / 2
        low, high = (middle, high) if fits(middle) else (low, middle)
    return low


def least_rbl_ff(cell, driver, periphery, column_table, values, resolution=0.1):
    """The least capacitance of a plate on RBL that the column draws, the table's C_S behind the switch kept."""
    def fits(capacitance_ff):
        return _draws(cell, driver, periphery, dict(column_table, rbl_cs_ff=capacitance_ff), values)

    low, high = 0.0, max(column_table["rbl_cs_ff"], 1.0)
    while not fits(high):
        low, high = high, 2 * high
        if high > 1e4:
            raise FloorplanError("the column draws no plate on RBL at any capacitance")
    while high - low > resolution:
        middle = (low + high) / 2
        low, high = (low, middle) if fits(middle) else (middle, high)
    return high


# ------------------------------------------------------------------------------
# Checks on TopMetal1
# ------------------------------------------------------------------------------

def check_strips(strips, space):
    """No horizontal cut crosses TopMetal1 of two nets, and strips of two nets end at least space apart."""
    for index, (net, box) in enumerate(strips):
        for other, other_box in strips[index + 1:]:
            if other == net:
                continue
            overlap = min(box.y1, other_box.y1) - max(box.y0, other_box.y0)
            if overlap > 0:
                raise FloorplanError(f"a horizontal cut crosses the TopMetal1 of {net} and of {other} over {overlap} nm")
            if -overlap < space:
                raise FloorplanError(f"the TopMetal1 strips of {net} and {other} end {-overlap} nm apart, "
                                     f"closer than {space} nm")


# ------------------------------------------------------------------------------
# Column
# ------------------------------------------------------------------------------

def _flip(box, base, mirrored):
    return Box(box.x0, base - box.y1, box.x1, base - box.y0) if mirrored else box.moved(0, base)


def _free(y, height, blocked, space):
    """The least centre at or above y of a pad of height that keeps space from every blocked (y0, y1)."""
    moved = True
    while moved:
        moved = False
        for low, high in blocked:
            if y + height // 2 + space > low and y - height // 2 - space < high:
                y = high + space + height // 2
                moved = True
    return y


def straps(cell, r):
    """VSS and VDD Metal4 straps in the column's frame, VSS over the write strip's VSS column and VDD beside it."""
    column_box = cell.anchors["VSS_COLUMN"]
    vss_x = column_box.centre_x - cell.box.x0
    vdd_x = vss_x + STRAP + r["m2_space"]
    return {"VSS": Box(vss_x - STRAP // 2, 0, vss_x + STRAP // 2, 1), "VDD": Box(vdd_x - STRAP // 2, 0, vdd_x + STRAP // 2, 1)}


def _metal2_pad(cell, x, net, height, pad, space):
    """x0 of a Metal2 pad at a row edge, as near to centred on x as the bitcell's Metal2 near that edge allows."""
    reach = pad // 2 + space
    near = []
    for layer, box in cell.shapes:
        if layer != "Metal2":
            continue
        low, high = box.y0 - cell.box.y0, box.y1 - cell.box.y0
        if (net == "VSS" and low < reach) or (net == "VDD" and high > height - reach):
            near.append(box.moved(-cell.box.x0, 0))
    x0 = x - pad // 2
    for box in sorted(near, key=lambda box: box.x0):
        if box.x1 + space > x0 and box.x0 - space < x0 + pad:
            x0 = box.x1 + space if box.x0 < x else box.x0 - space - pad
    return x0


def parts(devices, column_table, rows, values):
    """(bitcell, driver, periphery, {row: bitcell variant}) floorplans that the column places."""
    cell = bitcell(devices, values)
    driver = rwl_driver(column_table, values, cell)
    strip = periphery_plan(column_table, values, cell, driver, straps(cell, kit_rules.in_nm(values)))
    return cell, driver, strip, {row: bitcell(own, values) for row, own in (rows or {}).items()}


def column(cell, driver, periphery, column_table, values, variants=None):
    """cim_column: the periphery strip, 16 rows of bitcell and driver above it, straps, stacks and MIM plates.

    variants maps a row to the floorplan of its own bitcell, placed as cim_bitcell_rowN. Every odd row
    is mirrored about its lower edge.
    """
    r = kit_rules.in_nm(values)
    m = _mim_rules(values)
    height = cell.box.y1 - cell.box.y0
    cell_width = cell.box.x1 - cell.box.x0
    pitch = column_pitch(cell, driver)
    if periphery.box.x1 - periphery.box.x0 != pitch:
        raise FloorplanError("the periphery is not drawn at the column pitch")
    base = periphery.box.y1 - periphery.box.y0
    via, via_end = r["via2"], r["via2_end"]
    pad = square(r["m2_area"])
    rail = r["m1_width"]
    cap = pad // 2 + -(-r["m2_space"] // 10) * 5
    for row, variant in (variants or {}).items():
        if variant.box != cell.box or any(variant.anchors.get(name) != box for name, box in cell.anchors.items()):
            raise FloorplanError(f"the bitcell variant of row {row} does not keep the bitcell's outline and pins")
    plan = ColumnPlan(Box(0, 0, pitch, base + ROWS * height + cap))
    add = lambda layer, box: plan.shapes.append((layer, box))

    # ------------------------------------------------------------------------------
    # Rows
    # ------------------------------------------------------------------------------

    plan.placements.append(Placement("cim_periphery", -periphery.box.x0, -periphery.box.y0))
    tracks = []
    for row in range(ROWS):
        mirrored = row % 2 == 1
        origin = base + (row + 1) * height if mirrored else base + row * height
        name = f"cim_bitcell_row{row}" if row in (variants or {}) else "cim_bitcell"
        plan.placements.append(Placement(name, -cell.box.x0, origin, mirrored))
        plan.placements.append(Placement("cim_rwl_driver", cell_width - driver.box.x0, origin, mirrored))
        for net in ("WWL", "X"):
            track = _flip(cell.anchors[net], origin, mirrored).moved(-cell.box.x0, 0)
            tracks.append((track.y0, track.y1))
            plan.labels.append(("Metal3.label", f"{net}_{row}", track.centre_x, track.centre_y))

    # the top row's VSS rail grows into a cap strip, so that its via lands as on a shared edge
    top_edge = base + ROWS * height
    add("Metal1", Box(0, top_edge, pitch, top_edge + rail))

    # ------------------------------------------------------------------------------
    # Supply straps
    # ------------------------------------------------------------------------------
    # Each row edge holds two rails, VDD at odd edges and VSS at even ones. Via1 lands on the merged
    # rails, and a Metal3 pad at a VSS edge stays between the two rows' WWL tracks.

    strap = straps(cell, r)
    for net, box in strap.items():
        add("Metal4", Box(box.x0, base, box.x1, plan.box.y1))
    for edge in range(1, ROWS + 1):
        y = base + edge * height
        net = "VDD" if edge % 2 else "VSS"
        x = strap[net].centre_x
        m2_x0 = _metal2_pad(cell, x, net, height, pad, r["m2_space"])
        if not m2_x0 + r["via2_enclosure"] <= x - via // 2 < x + via // 2 <= m2_x0 + pad - r["via2_enclosure"]:
            raise FloorplanError(f"the {net} stack at edge {edge} finds no room on Metal2 beside the bitcell's landings")
        room = min(low - y if low >= y else y - high for low, high in tracks)
        m3_half = min(pad // 2, room - r["m2_space"])
        if m3_half < via // 2 + r["via2_enclosure"]:
            raise FloorplanError(f"the {net} stack at edge {edge} finds no room on Metal3 between the rows' tracks")
        m3_width = max(pad, 10 * -(-r["m2_area"] // (20 * m3_half)))
        add("Via1", around(x, y, via, via))
        add("Metal2", Box(m2_x0, y - pad // 2, m2_x0 + pad, y + pad // 2))
        add("Via2", around(x, y, via, via))
        add("Metal3", Box(x - m3_width // 2, y - m3_half, x + m3_width - m3_width // 2, y + m3_half))
        add("Via3", around(x, y, via, via))
    plan.anchors.update(strap)

    # ------------------------------------------------------------------------------
    # MIM plates
    # ------------------------------------------------------------------------------
    # VOUT's plate lies next to the periphery and its strip runs down to a via stack there. RBL's plate
    # lies at the far end, tied past the end of the bottom plate through a Metal5 island.

    sizes = plate_sizes(column_table, pitch, values)
    mim_x0, mim_x1 = mim_span(pitch, values)
    centre = (mim_x0 + mim_x1) // 2
    plate_x0, plate_x1 = mim_x0 - m["mim_enclosure"], mim_x1 + m["mim_enclosure"]
    half_strip = m["strip"] // 2
    via_island = m["topvia"] // 2 + m["topvia_m5"]
    landing = periphery.anchors["VOUT"].moved(-periphery.box.x0, -periphery.box.y0)
    vout_y = landing.centre_y
    if abs(landing.centre_x - centre) > 5:
        raise FloorplanError("the periphery's VOUT landing is not under the plates' strips")

    # VOUT stack: Via3, a Metal4 pad, Via4, then TopVia1 above it on a Metal5 island
    topvia_y = vout_y + via // 2 + r["m2_space"] + m["topvia"] // 2
    island = Box(centre - via_island, vout_y - via // 2 - via_end, centre + via_island, topvia_y + via_island)
    for layer in ("Via3", "Via4"):
        add(layer, around(centre, vout_y, via, via))
    add("Metal4", around(centre, vout_y, pad, pad))
    add("Metal5", island)
    add("TopVia1", around(centre, topvia_y, m["topvia"], m["topvia"]))

    # bottom plate, tied to the VSS strap below the VOUT MIM
    tie = VIA4_MIM + via + via_end
    plate_y0 = island.y1 + m["wide_space"]
    mims = {}
    y = plate_y0 + tie
    for net in ("VOUT", "RBL"):
        if net in sizes:
            length = nm(sizes[net][1])
            mims[net] = Box(mim_x0, y, mim_x1, y + length)
            y += length + m["mim_space"]
    plate_y1 = y - m["mim_space"] + m["mim_enclosure"]
    bottom = Box(plate_x0, plate_y0, plate_x1, plate_y1)
    add("Metal5", bottom)
    vss_x = strap["VSS"].centre_x
    add("Via4", around(vss_x, plate_y0 + via_end + via // 2, via, via))
    for net, box in mims.items():
        add("MIM", box)
    plan.plates = mims

    # strips, ending so that two nets' strips keep the TopMetal1 space over the gap between the MIMs
    end = (m["strip_space"] - m["mim_space"]) // 2
    strip_x = (centre - half_strip, centre + half_strip)
    vout_top = mims["VOUT"].y1 - end if "RBL" in mims else mims["VOUT"].y1
    plan.strips.append(("VOUT", Box(strip_x[0], topvia_y - m["topvia"] // 2 - m["topvia_tm1"], strip_x[1], vout_top)))
    if "RBL" in mims:
        rbl_line = _flip(cell.anchors["RBL"], 0, False).moved(-cell.box.x0, 0)
        rbl_x = rbl_line.centre_x
        island_y0 = plate_y1 + m["wide_space"]
        rbl_y = _free(island_y0 + via // 2 + via_end, pad, tracks, r["m2_space"])
        rbl_topvia = island_y0 + m["topvia_m5"] + m["topvia"] // 2
        add("Metal5", Box(rbl_x - via // 2 - via_end, island_y0, centre + via_island,
                          max(rbl_y + via // 2 + via_end, rbl_topvia + via_island)))
        for layer in ("Via2", "Via3", "Via4"):
            add(layer, around(rbl_x, rbl_y, via, via))
        add("Metal3", around(rbl_x, rbl_y, pad, pad))
        add("Metal4", around(rbl_x, rbl_y, pad, pad))
        add("TopVia1", around(centre, rbl_topvia, m["topvia"], m["topvia"]))
        plan.strips.append(("RBL", Box(strip_x[0], mims["RBL"].y0 + end, strip_x[1],
                                       rbl_topvia + m["topvia"] // 2 + m["topvia_tm1"])))
        plan.anchors["RBL_TIE"] = around(rbl_x, rbl_y, pad, pad)
    check_strips(plan.strips, m["strip_space"])
    for net, box in plan.strips:
        add("TopMetal1", box)
    _check_room(plan)

    # Vmim down the middle of each strip, inside the MIM by MIM.d and inside the strip by TV1.d
    for net, mim in mims.items():
        strip = dict(plan.strips)[net]
        low = max(mim.y0 + m["mim_via"], strip.y0 + m["topvia_tm1"])
        high = min(mim.y1 - m["mim_via"], strip.y1 - m["topvia_tm1"])
        step = m["topvia"] + VMIM_SPACE
        count = (high - low - m["topvia"]) // step + 1
        if count < 1:
            raise FloorplanError(f"the {net} strip leaves no room for a Vmim on its plate")
        start = low + (high - low - (count - 1) * step - m["topvia"]) // 2
        for index in range(count):
            add("Vmim", Box(centre - m["topvia"] // 2, start + index * step, centre + m["topvia"] // 2,
                            start + index * step + m["topvia"]))
    plan.anchors["bottom_plate"] = bottom

    # ------------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------------

    pulse = driver.anchors["PULSE"].moved(cell_width - driver.box.x0, base)
    plan.labels.append(("Metal2.label", "PULSE", pulse.centre_x, base + height // 2))
    ports = {"DIN", "WE", "PRE_N", "SAMPLE", "SAMPLE_N", "VOUT", "DOUT", "VDD", "VSS"}
    for layer, text, x, y in periphery.labels:
        if text in ports:
            plan.labels.append((layer, text, x - periphery.box.x0, y - periphery.box.y0))
    add("prBoundary", plan.box)
    return plan
