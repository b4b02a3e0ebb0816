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

# the periphery's Metal4 supply straps, wide enough for a via with its end enclosure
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


def straps(cell, r):
    """VSS and VDD Metal4 straps in the column's frame, VSS over the write strip's VSS column and VDD beside it."""
    column_box = cell.anchors["VSS_COLUMN"]
    vss_x = column_box.centre_x - cell.box.x0
    vdd_x = vss_x + STRAP + r["m2_space"]
    return {"VSS": Box(vss_x - STRAP // 2, 0, vss_x + STRAP // 2, 1), "VDD": Box(vdd_x - STRAP // 2, 0, vdd_x + STRAP // 2, 1)}


# ------------------------------------------------------------------------------
# Straps and ties
# ------------------------------------------------------------------------------
# Every strap and landing drawn here keeps the wide-metal space (Mn.e) from other metal, since most are
# wider than 0.39 um over long runs. Cuts stand 0.41 um apart along a row, and rows of cuts 0.48 um apart,
# since an array of more than three by three cuts needs 0.29 um in one direction (V1.b1 to V4.b1).

CUT = 190
CUT_END = 50
CUT_PITCH = 410
ARRAY_PITCH = 480

# RBL's strap from this far left of its Metal2 line's centre, and its width
RBL_STRAP_LEFT = 480
RBL_STRAP = 1600

# the VDD and VSS labels stand on their straps at this row edge
PORT_EDGE = 8

# TopVia1 cuts from the RBL island to the RBL plate's strip
PLATE_CUTS = 4

# reaches of a Metal2 landing from its row edge, tallest first; the least keeps the minimum Metal2 area
REACHES = (1265, 1175, 1000, 800, 600, 400, 180)


def _periphery_strap(periphery, net):
    return periphery.anchors[f"{net}_STRAP"].moved(-periphery.box.x0, -periphery.box.y0)


def row_straps(cell, periphery, box, base, space, rbl):
    """Metal4 straps over the rows: VSS over the bitcell's left part, RBL over its Metal2 line at x = rbl, VDD over
    the driver.

    The periphery's VDD strap rises as a leg through row 0 to the first VDD edge, where a Metal3 landing
    carries it to the VDD strap, and the VSS strap narrows beside the leg (VSS_LOW). The periphery's VSS
    strap meets VSS_LOW, and its VSS rail is row 0's.
    """
    half = space // 2
    height = cell.box.y1 - cell.box.y0
    leg = _periphery_strap(periphery, "VDD")
    leg_top = base + height + height // 2 // 5 * 5
    return {"VSS": Box(half, leg_top + space, rbl - RBL_STRAP_LEFT - space, box.y1),
            "VSS_LOW": Box(half, base, leg.x0 - space, leg_top + space),
            "RBL": Box(rbl - RBL_STRAP_LEFT, base, rbl - RBL_STRAP_LEFT + RBL_STRAP, box.y1),
            "VDD": Box(rbl - RBL_STRAP_LEFT + RBL_STRAP + space, base, box.x1 - half, box.y1),
            "VDD_LEG": Box(leg.x0, base, leg.x1, leg_top)}


def _placed(cell, driver, periphery, variants, base, height):
    """{layer: [Box]} of the placed cells' Metal2, Metal3 and via shapes in the column's frame."""
    found = {layer: [] for layer in ("Metal2", "Metal3", "Via1", "Via2", "Via3")}
    cell_width = cell.box.x1 - cell.box.x0

    def put(plan, dx, origin, mirrored):
        for layer, box in plan.shapes:
            if layer in found:
                found[layer].append(_flip(box, origin, mirrored).moved(dx, 0))

    for layer, box in periphery.shapes:
        if layer in found:
            found[layer].append(box.moved(-periphery.box.x0, -periphery.box.y0))
    for row in range(ROWS):
        mirrored = row % 2 == 1
        origin = base + (row + 1) * height if mirrored else base + row * height
        put(variants.get(row, cell), -cell.box.x0, origin, mirrored)
        put(driver, cell_width - driver.box.x0, origin, mirrored)
    return found


def _clear(box, blockers, space):
    """Whether box keeps space from every blocker (by both projections, which is the stricter reading)."""
    return all(box.x0 - space >= other.x1 or other.x0 - space >= box.x1 or box.y0 - space >= other.y1
               or other.y0 - space >= box.y1 for other in blockers)


def _free_x(lo, hi, y0, y1, blockers, space):
    """The x intervals in [lo, hi] where a shape from y0 to y1 keeps space from every blocker."""
    spans = [(lo, hi)]
    for other in blockers:
        if other.y1 + space <= y0 or other.y0 - space >= y1:
            continue
        cut0, cut1 = other.x0 - space, other.x1 + space
        spans = [piece for s0, s1 in spans for piece in ((s0, min(s1, cut0)), (max(s0, cut1), s1)) if piece[1] > piece[0]]
    return spans


def _cuts(low, high, size, end, pitch=CUT_PITCH):
    """Centres of cuts of size on the 5 nm grid between low and high, each end kept from them, centred as a row."""
    room = high - low - 2 * end
    if room < size:
        return []
    count = (room - size) // pitch + 1
    start = low + end + (room - (count - 1) * pitch - size) // 2 + size // 2
    start = start // 5 * 5
    return [start + index * pitch for index in range(count)]


def _m3_bands(blockers, y, top):
    """Free Metal3 y intervals (y0, y1) of the column around y, every Metal3 shape blocking the whole width.

    Returns (bar, below, above): the interval that holds y, and the next free intervals below and above it,
    None where there is none. The intervals run from blocker to blocker; the callers keep the spaces.
    """
    intervals = sorted((box.y0, box.y1) for box in blockers)
    merged = []
    for low, high in intervals:
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    gaps = [(merged[index][1], merged[index + 1][0]) for index in range(len(merged) - 1)]
    if merged:
        gaps.append((merged[-1][1], top))
    holding = [index for index, (low, high) in enumerate(gaps) if low <= y <= high]
    if not holding:
        return None, None, None
    index = holding[0]
    pick = lambda at: gaps[at] if 0 <= at < len(gaps) else None
    return pick(index), pick(index - 1), pick(index + 1)


def _landings(y, lo, hi, blockers, space, up, down, reach_x=None):
    """Metal2 landings at a row edge: [(column x, Box)], a landing a cut column, each as tall as its blockers allow.

    up and down are the greatest reaches above and below y that are asked for. The landings of one free
    interval touch, so they form one Metal2 shape; with reach_x, only intervals that reach into it are drawn.
    """
    result = []
    for x0, x1 in _free_x(lo, hi, y - REACHES[-1], y + REACHES[-1], blockers, space):
        if reach_x and (x1 <= reach_x[0] or x0 >= reach_x[1]):
            continue
        for x in _cuts(x0, x1, CUT, CUT_END):
            foot = (max(x0, x - CUT_PITCH // 2), min(x1, x + CUT_PITCH // 2))

            def reach(limit, sign):
                for value in REACHES:
                    if value > limit:
                        continue
                    span = (y - REACHES[-1], y + value) if sign > 0 else (y - value, y + REACHES[-1])
                    if _clear(Box(foot[0], span[0], foot[1], span[1]), blockers, space):
                        return value
                return REACHES[-1]

            result.append((x, Box(foot[0], y - reach(down, -1), foot[1], y + reach(up, 1))))
    return result


def _cut_rows(low, high, size, enclosure):
    return _cuts(low, high, size, enclosure, ARRAY_PITCH)


def _tie(plan, placed, y, landings, bands, m3_x, m4_boxes, r):
    """Via1 on the rail, Via2 from each landing into each band, Via3 from each band into the strap boxes."""
    add = lambda layer, box: plan.shapes.append((layer, box))
    via, space = r["via1"], r["via_space"]
    for x, box in landings:
        cut = around(x, y, via, via)
        if _clear(cut, placed["Via1"], space):
            add("Via1", cut)
        add("Metal2", box)
        for low, high in bands:
            if not (m3_x[0] + CUT_END <= x - via // 2 and x + via // 2 <= m3_x[1] - CUT_END):
                continue
            for row_y in _cut_rows(max(low, box.y0), min(high, box.y1), via, 5):
                cut = around(x, row_y, via, via)
                if _clear(cut, placed["Via2"], space):
                    add("Via2", cut)
    for low, high in bands:
        add("Metal3", Box(m3_x[0], low, m3_x[1], high))
        for strap in m4_boxes:
            if strap.y0 > low or strap.y1 < high:
                continue
            for x in _cuts(max(strap.x0, m3_x[0]), min(strap.x1, m3_x[1]), via, CUT_END):
                for row_y in _cut_rows(low, high, via, 5):
                    cut = around(x, row_y, via, via)
                    if _clear(cut, placed["Via3"], space):
                        add("Via3", cut)


def _vss_ties(plan, placed, strap, y, r, wide, base, height):
    """A VSS row edge: landings from the rail to the Metal3 bar at the edge and to the gaps of the rows beside it."""
    bar, below, above = _m3_bands(placed["Metal3"], y, plan.box.y1)
    bands = []
    if bar:
        low, high = bar[0] + r["m2_space"], min(bar[1] - r["m2_space"], plan.box.y1 - wide // 2)
        if high - low >= r["via2"] + 10:
            bands.append((low, high))
    for gap in (below, above):
        if gap is None or gap[0] < base:
            continue
        low, high = gap[0] + wide, gap[1] - wide
        # a gap belongs to this edge only if it lies in a row beside it, short of the row's middle
        if high - low >= r["via2"] + 10 and max(abs(low - y), abs(high - y)) < height // 2:
            bands.append((low, high))
    if not bands:
        raise FloorplanError(f"the VSS edge at y = {y} finds no room on Metal3")
    up = max([high - y for low, high in bands] + [REACHES[-1]])
    down = max([y - low for low, high in bands] + [REACHES[-1]])
    landings = _landings(y, wide // 2, plan.box.x1 - wide // 2, placed["Metal2"], wide, up, down)
    _tie(plan, placed, y, landings, bands, (wide // 2, plan.box.x1 - wide // 2), [strap["VSS"], strap["VSS_LOW"]], r)


def _vdd_ties(plan, placed, strap, y, r, wide, rbl, rbl_x):
    """A VDD row edge: landings from the rail into the Metal3 region beside it, and RBL's Metal2 line to its strap."""
    band, _, _ = _m3_bands(placed["Metal3"], y, plan.box.y1)
    if band is None:
        raise FloorplanError(f"the VDD edge at y = {y} finds no room on Metal3")
    low, high = band[0] + wide, band[1] - wide
    m3_x = (strap["RBL"].x1 + wide, plan.box.x1 - wide // 2)
    landings = _landings(y, wide // 2, plan.box.x1 - wide // 2, placed["Metal2"], wide, high - y, y - low, m3_x)
    if not landings:
        raise FloorplanError(f"the VDD edge at y = {y} finds no Metal2 landing under its Metal3")
    if rbl:
        _rbl_tie(plan, placed, strap["RBL"], rbl_x, low, high, r)
        _tie(plan, placed, y, landings, [(low, high)], m3_x, [strap["VDD"]], r)
    else:
        # the first VDD edge also carries the periphery's leg: RBL's pad takes the band's lower part, and
        # VDD's Metal3 crosses above it from the leg to the strap
        leg = strap["VDD_LEG"]
        _rbl_tie(plan, placed, strap["RBL"], rbl_x, low, y - wide // 2, r)
        corridor_x = (leg.x0 - CUT_END, m3_x[0] + CUT_END)
        beside = _landings(y, wide // 2, strap["RBL"].x0, placed["Metal2"], wide, high - y, REACHES[-1], corridor_x)
        _tie(plan, placed, y, landings, [(low, high)], m3_x, [strap["VDD"]], r)
        _tie(plan, placed, y, beside, [(y + wide // 2, high)], corridor_x, [leg], r)


def _rbl_tie(plan, placed, strap, x, low, high, r):
    """RBL's Metal2 line at x to its strap: a column of Via2 on the line and Via3 under the strap, over one Metal3 pad."""
    add = lambda layer, box: plan.shapes.append((layer, box))
    via, space = r["via2"], r["via_space"]
    add("Metal3", Box(strap.x0, low, strap.x1, high))
    for row_y in _cuts(low, high, via, 5):
        cut = around(x, row_y, via, via)
        if _clear(cut, placed["Via2"], space):
            add("Via2", cut)
    for column in _cuts(strap.x0, strap.x1, via, CUT_END):
        for row_y in _cut_rows(low, high, via, 5):
            add("Via3", around(column, row_y, via, via))


def _plate_tie(plan, strap, island_y0, centre, via, via_end, m):
    """RBL's strap to its plate: a Metal5 island past the bottom plate, Via4 from the strap, TopVia1 to the strip.

    Returns the top of the last TopVia1.
    """
    add = lambda layer, box: plan.shapes.append((layer, box))
    topvia, enclosure = m["topvia"], m["topvia_m5"]
    tops = [island_y0 + enclosure + index * 2 * topvia for index in range(PLATE_CUTS)]
    island = Box(strap.x0, island_y0, max(strap.x1, centre + topvia // 2 + enclosure), tops[-1] + topvia + enclosure)
    add("Metal5", island)
    for y in tops:
        add("TopVia1", Box(centre - topvia // 2, y, centre + topvia // 2, y + topvia))
    for x in _cuts(strap.x0, min(strap.x1, island.x1), via, via_end):
        for y in _cut_rows(island.y0, island.y1, via, via_end):
            add("Via4", around(x, y, via, via))
    plan.anchors["RBL_TIE"] = island
    return tops[-1] + topvia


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
    for row in range(ROWS):
        mirrored = row % 2 == 1
        origin = base + (row + 1) * height if mirrored else base + row * height
        name = f"cim_bitcell_row{row}" if row in (variants or {}) else "cim_bitcell"
        plan.placements.append(Placement(name, -cell.box.x0, origin, mirrored))
        plan.placements.append(Placement("cim_rwl_driver", cell_width - driver.box.x0, origin, mirrored))
        for net in ("WWL", "X"):
            track = _flip(cell.anchors[net], origin, mirrored).moved(-cell.box.x0, 0)
            plan.labels.append(("Metal3.label", f"{net}_{row}", track.centre_x, track.centre_y))

    # the top row's VSS rail grows into a cap strip, so that its via lands as on a shared edge
    top_edge = base + ROWS * height
    add("Metal1", Box(0, top_edge, pitch, top_edge + rail))

    # ------------------------------------------------------------------------------
    # Straps and their ties
    # ------------------------------------------------------------------------------
    # Metal4 holds three straps over the rows (VSS over the bitcell, RBL over its Metal2 line, VDD over
    # the driver). Each row edge is tied to its strap through as many cuts as its landings hold.

    placed = _placed(cell, driver, periphery, variants or {}, base, height)
    wide = m["wide_space"]
    rbl_x = cell.anchors["RBL"].centre_x - cell.box.x0
    strap = row_straps(cell, periphery, plan.box, base, wide, rbl_x)
    for edge in range(ROWS + 1):
        y = base + edge * height
        if edge % 2 == 0:
            _vss_ties(plan, placed, strap, y, r, wide, base, height)
        else:
            _vdd_ties(plan, placed, strap, y, r, wide, edge > 1, rbl_x)
    for net, box in strap.items():
        add("Metal4", box)
    plan.anchors.update({net: box for net, box in strap.items() if net in ("VSS", "VDD", "RBL")})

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
    # the bottom plate's tie lands on the periphery's VSS strap, below the rows
    vss_x = straps(cell, r)["VSS"].centre_x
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
        island_y0 = plate_y1 + m["wide_space"]
        top_via = _plate_tie(plan, strap["RBL"], island_y0, centre, via, via_end, m)
        plan.strips.append(("RBL", Box(strip_x[0], mims["RBL"].y0 + end, strip_x[1], top_via + m["topvia_tm1"])))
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
    ports = {"DIN", "WE", "PRE_N", "SAMPLE", "SAMPLE_N", "VOUT", "DOUT"}
    for layer, text, x, y in periphery.labels:
        if text in ports:
            plan.labels.append((layer, text, x - periphery.box.x0, y - periphery.box.y0))
    # the supplies where the array's grid reaches the column: on their straps at the middle row edge,
    # above the bottom plate, where Metal5 rails across the array can drop Via4 onto them
    port_y = base + PORT_EDGE * height
    for net in ("VDD", "VSS"):
        plan.labels.append(("Metal4.label", net, strap[net].centre_x, port_y))
    add("prBoundary", plan.box)
    return plan
