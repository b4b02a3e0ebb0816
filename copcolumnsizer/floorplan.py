# ==============================================================================
# floorplan.py : bitcell device placement and bounding box
# ==============================================================================

from dataclasses import dataclass, field

from . import kit

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.label": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.label": (10, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 0),
}


class FloorplanError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Geometry in nm
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise FloorplanError(f"empty box {self}")

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def joined(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def inside(self, other):
        return other.x0 <= self.x0 and other.y0 <= self.y0 and self.x1 <= other.x1 and self.y1 <= other.y1


def around(x, y, width, height):
    return Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def nm(value):
    return int(round(value * 1000))


def span(area, side):
    """The least length on a 10 nm grid that gives area with the other side."""
    return 10 * -(-area // (10 * side))


@dataclass(frozen=True)
class Mos:
    """A kit MOS PCell as the kit draws it, in its own frame before rotation."""

    kind: str
    w: int
    l: int
    rules: dict

    @property
    def pad(self):
        return max(self.w, self.rules["contact"] + 2 * self.rules["active_contact"])

    @property
    def dogbone(self):
        return self.w < self.pad

    @property
    def source(self):
        if self.dogbone:
            return self.pad + self.rules["poly_active"]
        return self.rules["active_contact"] + self.rules["contact"] + self.rules["contact_gate"]

    @property
    def length(self):
        return 2 * self.source + self.l

    @property
    def channel(self):
        return ((self.pad - self.w) // 2, (self.pad + self.w) // 2)

    @property
    def active(self):
        return Box(0, 0, self.length, self.pad)

    @property
    def gate(self):
        low, high = self.channel
        return Box(self.source, low - self.rules["poly_extension"], self.source + self.l, high + self.rules["poly_extension"])

    def contact_x(self, side):
        offset = self.rules["active_contact"] + self.rules["contact"] // 2
        return offset if side == 0 else self.length - offset

    @property
    def metal_inset(self):
        """How far the PCell's Metal1 on a contact stops short of the diffusion edge."""
        return (self.pad - self.rules["contact"]) // 2 - self.rules["m1_end"] if self.dogbone else 0

    @property
    def pitch(self):
        """Offset of a neighbour of equal size that shares one contact column."""
        return self.contact_x(1) - self.contact_x(0)

    @property
    def outline(self):
        box = self.active.joined(self.gate)
        if self.kind == "pmos":
            low, high = self.channel
            well = self.rules["well_active"]
            box = box.joined(Box(-well, -well, self.length + well, self.pad + well))
            side, gate = self.rules["psd_active"], self.rules["psd_gate"]
            box = box.joined(Box(-side, low - gate, self.length + side, high + gate))
        return box


@dataclass(frozen=True)
class Device:
    name: str
    mos: Mos
    x: int
    y: int

    def place(self, box):
        return box.moved(self.x, self.y)

    @property
    def params(self):
        return {"w": f"{self.mos.w / 1000:g}u", "l": f"{self.mos.l / 1000:g}u", "ng": "1"}


@dataclass(frozen=True)
class Junction:
    """Drawn source and drain diffusion of one device, in nm2 and nm."""

    source_area: int
    drain_area: int
    source_perimeter: int
    drain_perimeter: int

    @property
    def params(self):
        """as, ad, ps and pd in um2 and um."""
        return {"as": self.source_area / 1e6, "ad": self.drain_area / 1e6,
                "ps": self.source_perimeter / 1000, "pd": self.drain_perimeter / 1000}


@dataclass
class Floorplan:
    box: Box
    devices: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    junctions: dict = field(default_factory=dict)

    @property
    def width_um(self):
        return (self.box.x1 - self.box.x0) / 1000

    @property
    def height_um(self):
        return (self.box.y1 - self.box.y0) / 1000

    @property
    def area_um2(self):
        return self.width_um * self.height_um


def _rules(values):
    get = lambda key: nm(kit.rule(values, key))
    return {
        "active_space": get("Act_b"),
        "poly_width": get("Gat_a"),
        "poly_space": get("Gat_b"),
        "poly_extension": get("Gat_c"),
        "poly_active": get("Gat_d"),
        "contact": get("Cnt_a"),
        "active_contact": get("Cnt_c"),
        "poly_contact": get("Cnt_d"),
        "contact_on_poly_active": get("Cnt_e"),
        "contact_gate": get("Cnt_f"),
        "m1_width": get("M1_a"),
        "m1_space": get("M1_b"),
        "m1_end": get("M1_c1"),
        "m1_area": int(round(kit.rule(values, "M1_d") * 1e6)),
        "via1": get("V1_a"),
        "via1_enclosure": get("V1_c"),
        "via1_end": get("V1_c1"),
        "m2_width": get("Mn_a"),
        "m2_space": get("Mn_b"),
        "m2_end": get("Mn_c1"),
        "well_active": get("NW_c"),
        "well_nactive": get("NW_d"),
        "well_tap": get("NW_e"),
        "psd_active": get("pSD_c"),
        "psd_gate": get("pSD_i"),
        "psd_nactive": get("pSD_d1"),
        "active_area": int(round(kit.rule(values, "Act_d") * 1e6)),
        "psd_area": int(round(kit.rule(values, "pSD_k") * 1e6)),
    }


# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------

def bitcell(sizes, values):
    r = _rules(values)
    nmos = lambda device: Mos("nmos", nm(sizes[device].w), nm(sizes[device].l), r)
    pmos = lambda device: Mos("pmos", nm(sizes[device].w), nm(sizes[device].l), r)
    pg, pd, pu, rd, ra = nmos("PG"), nmos("PD"), pmos("PU"), nmos("RD"), nmos("RA")

    # The shared diffusions put one contact column on top of another, which only lines up for equal widths
    if pg.w != pd.w or pg.dogbone:
        raise FloorplanError("the write strip needs PG and PD of one width, at least 0.3 um")
    if rd.w != ra.w or rd.dogbone:
        raise FloorplanError("the read stack needs RD and RA of one width, at least 0.3 um")

    contact = r["contact"]
    half = contact // 2
    poly = r["poly_width"]
    overlap = 10
    pad_end = contact + 2 * r["m1_end"]
    plan = Floorplan(Box(0, 0, 1, 1))
    add = lambda layer, box: plan.shapes.append((layer, box))

    # write wordline along the bottom, then the write strip
    # WBL | PG_Q | Q | PD_Q | VSS | PD_QB | QB | PG_QB | WBLB
    wwl_y = r["poly_space"] // 2
    strip_y = wwl_y + poly + r["poly_space"] + r["poly_extension"]
    order = [("pg_q", pg), ("pd_q", pd), ("pd_qb", pd), ("pg_qb", pg)]
    x = 0
    columns = [pg.contact_x(0)]
    gates = []
    for name, mos in order:
        plan.devices.append(Device(name, mos, x, strip_y))
        gates.append(x + mos.source + mos.l // 2)
        columns.append(x + mos.contact_x(1))
        x += mos.pitch
    strip = Box(0, strip_y, columns[-1] + pg.contact_x(0), strip_y + pg.pad)
    strip_top = strip.y1
    c_wbl, c_q, c_vss, c_qb, c_wblb = columns
    g_wwl_q, g_qb, g_q, g_wwl_qb = gates

    # cross-coupling contacts in the gap, one row each way
    contact_end = contact // 2 + r["m1_end"]
    row_q = strip_top + r["m1_space"] + contact_end
    row_qb = row_q + 2 * r["poly_contact"] + contact + r["poly_space"]
    poly_pad = contact + 2 * r["poly_contact"]

    # latch pull-ups, VDD column over VSS
    pitch_p = pu.pitch
    pu_x = c_vss - pitch_p - pu.contact_x(0)
    p_q = pu_x + pu.contact_x(0)

    # Each gate contact moves off its gate, away from the other node's strap, far enough for metal space
    clear = lambda gap: max(0, r["m1_space"] + 5 - gap)
    x_q_contact = g_q - clear(c_qb - half - (g_q + half))
    x_qb_contact = g_qb + clear(g_qb - half - (max(c_q, p_q) + half))
    pad_bottom = row_qb + contact_end + r["m1_space"] - pu.metal_inset
    pad_bottom = max(pad_bottom, row_qb + half + r["contact_on_poly_active"], strip_top + 2 * r["well_nactive"])
    plan.devices.append(Device("pu_q", pu, pu_x, pad_bottom))
    plan.devices.append(Device("pu_qb", pu, pu_x + pitch_p, pad_bottom))
    p_vdd, p_qb = pu_x + pu.contact_x(1), pu_x + pitch_p + pu.contact_x(1)
    gp_qb = pu_x + pu.source + pu.l // 2
    gp_q = gp_qb + pitch_p
    p_active = Box(pu_x, pad_bottom, p_qb + pu.contact_x(0), pad_bottom + pu.pad)
    p_channel = pad_bottom + pu.channel[0], pad_bottom + pu.channel[1]
    well_x0, well_x1 = p_active.x0 - r["well_active"], p_active.x1 + r["well_active"]
    psd_top = p_channel[1] + r["psd_gate"]

    # Read stack, turned so that its long gates run across the cell. It is drawn from plain shapes,
    # because the kit's nmos PCell puts a contact on every diffusion between gates, and the node
    # between RD and RA must stay at the gate space to keep the charge that a zero product takes small.
    stack_x0 = max(strip.x1 + r["active_space"], well_x1 + r["well_nactive"],
                   p_active.x1 + r["contact_on_poly_active"] + r["m1_space"] + 2 * contact)
    stack_x1 = stack_x0 + rd.w
    stack_mid = stack_x0 + rd.w // 2
    end = r["active_contact"] + contact + r["contact_gate"]
    gap = r["poly_space"]
    branch_low = strip_top + r["poly_extension"] + r["poly_space"]
    stack_y0 = branch_low - end
    rd_gate = (branch_low, branch_low + rd.l)
    ra_gate = (rd_gate[1] + gap, rd_gate[1] + gap + ra.l)
    stack_top = ra_gate[1] + end
    stack_vss_y = stack_y0 + r["active_contact"] + half
    rbl_y = stack_top - r["active_contact"] - half
    poly_left = stack_x0 - r["poly_extension"]
    add("Activ", Box(stack_x0, stack_y0, stack_x1, stack_top))
    for low, high in (rd_gate, ra_gate):
        add("GatPoly", Box(poly_left, low, stack_x1 + r["poly_extension"], high))
    for y in (stack_vss_y, rbl_y):
        add("Cont", around(stack_mid, y, contact, contact))
        add("Metal1", Box(stack_x0, y - half, stack_x1, y + half))

    # Junctions for the netlister. The middle node is split evenly between RD and RA, and every
    # perimeter counts its gate edges, as the kit's default diffusion figures and Magic both do.
    ends = (end * rd.w, 2 * (end + rd.w))
    middle = (gap * rd.w // 2, gap + rd.w)
    plan.junctions["RD"] = Junction(ends[0], middle[0], ends[1], middle[1])
    plan.junctions["RA"] = Junction(middle[0], ends[0], middle[1], ends[1])

    # N tap above the pull-ups, inside the well, from plain Activ, Cont and Metal1 as the kit's
    # standard cells draw it. The ntap1 PCell would add nBuLay, which a bitcell has no use for.
    tap_h = contact + 2 * r["active_contact"]
    tap_w = span(r["active_area"], tap_h)
    tap_y = max(p_active.y1 + r["active_space"], psd_top + r["psd_nactive"])
    tap = Box(p_vdd - tap_w // 2, tap_y, p_vdd + tap_w - tap_w // 2, tap_y + tap_h)
    well = Box(well_x0, p_active.y0 - r["well_active"], well_x1, tap.y1 + r["well_tap"])
    add("Activ", tap)
    add("Cont", around(p_vdd, (tap.y0 + tap.y1) // 2, contact, contact))

    # p tap under the VSS rail, clear of the write strip's gates and sized for the area rules
    tap_psd = 30
    ptap_w = max(span(r["active_area"], tap_h), span(r["psd_area"], tap_h + 2 * tap_psd) - 2 * tap_psd)
    ptap = Box(stack_mid + 300 - ptap_w, tap_psd, stack_mid + 300, tap_psd + tap_h)
    plan.taps.append(("ptap", ptap))

    # poly: write wordline along the bottom, gate straps through the gap
    wwl = Box(g_wwl_q - pg.l // 2 - poly_pad, wwl_y, g_wwl_qb + pg.l // 2, wwl_y + poly)
    add("GatPoly", wwl)
    for gx in (g_wwl_q, g_wwl_qb):
        add("GatPoly", Box(gx - pg.l // 2, wwl.y0, gx + pg.l // 2, strip_y))
    gate_top = strip_top + r["poly_extension"]
    p_gate_low = p_channel[0] - r["poly_extension"]
    join_top = pad_bottom - r["poly_active"]
    if p_gate_low >= join_top:
        raise FloorplanError("the pull-up gates end above their strap")
    for n_x, p_x, l_n, l_p in ((g_qb, gp_qb, pd.l, pu.l), (g_q, gp_q, pd.l, pu.l)):
        add("GatPoly", Box(n_x - l_n // 2, gate_top - overlap, n_x + l_n // 2, join_top))
        low, high = min(n_x - l_n // 2, p_x - l_p // 2), max(n_x + l_n // 2, p_x + l_p // 2)
        add("GatPoly", Box(low, join_top - 2 * poly, high, join_top))
    add("GatPoly", around(x_q_contact, row_q, poly_pad, poly_pad))
    add("GatPoly", around(x_qb_contact, row_qb, poly_pad, poly_pad))
    add("GatPoly", Box(g_q - pd.l // 2, branch_low, poly_left + overlap, branch_low + poly))

    # poly contacts
    wwl_contact = (wwl.x0 + poly_pad // 2, (wwl.y0 + wwl.y1) // 2)
    add("GatPoly", around(*wwl_contact, poly_pad, poly_pad))
    # RWL contact a metal space clear of the stack's own contact metal, its pad grown along the cell height.
    # On an RA shorter than the pad, the pad moves up to keep the gate space to RD.
    rwl_contact = (stack_x0 - r["m1_space"] - contact - half, max(sum(ra_gate) // 2, ra_gate[0] + poly_pad // 2))
    add("GatPoly", Box(rwl_contact[0] - half - r["poly_contact"], rwl_contact[1] - half - r["poly_contact"],
                       max(poly_left + overlap, rwl_contact[0] + half + r["poly_contact"]), rwl_contact[1] + half + r["poly_contact"]))
    for point in (wwl_contact, rwl_contact, (x_q_contact, row_q), (x_qb_contact, row_qb)):
        add("Cont", around(*point, contact, contact))
        add("Metal1", around(*point, contact, pad_end))

    # lone pads grown to the minimum metal 1 area
    area = r["m1_area"]
    add("Metal1", Box(wwl_contact[0] - half, wwl_contact[1] - half, wwl_contact[0] - half + span(area, contact), wwl_contact[1] + half))
    add("Metal1", around(rwl_contact[0], rwl_contact[1], contact, 2 * (span(area, contact) // 2)))

    # metal 1: storage node straps and cross-coupling
    add("Metal1", Box(c_q - half, strip_y, c_q + half, row_q + half))
    add("Metal1", Box(min(c_q, p_q) - half, row_q - half, x_q_contact, row_q + half))
    add("Metal1", Box(p_q - half, row_q - half, p_q + half, pad_bottom + pu.pad // 2))
    add("Metal1", Box(c_qb - half, strip_y, c_qb + half, row_qb + half))
    add("Metal1", Box(x_qb_contact, row_qb - half, max(c_qb, p_qb) + half, row_qb + half))
    add("Metal1", Box(p_qb - half, row_qb - half, p_qb + half, pad_bottom + pu.pad // 2))

    # metal 1: supplies
    rail = 300
    vss_rail = Box(c_vss - half, 0, stack_mid + half, rail)
    add("Metal1", vss_rail)
    add("Metal1", Box(c_vss - half, 0, c_vss + half, strip_y + 20))
    add("Metal1", Box(stack_mid - half, 0, stack_mid + half, stack_vss_y + half))
    add("Metal1", Box(ptap.x0 + 20, ptap.y0 + 20, ptap.x1 - 20, ptap.y1 - 20))
    vdd_rail = Box(tap.x0, tap.y0 + 20, tap.x1, tap.y1 - 20)
    add("Metal1", vdd_rail)
    add("Metal1", Box(p_vdd - half, pad_bottom + 20, p_vdd + half, vdd_rail.y0 + 10))

    # bitlines on metal 2. The write bitline pads stay within the strip's height and the read
    # bitline pad runs along the stack, each grown to the minimum metal 1 area.
    via = r["via1"]
    via_width = via + 2 * r["via1_enclosure"]
    strip_pad = (max(via_width, span(area, pg.pad) + overlap), pg.pad)
    stack_pad = (via_width, max(via + 2 * r["via1_end"], span(area, via_width)))
    bitlines = {"WBL": (c_wbl, strip_y + pg.pad // 2, strip_pad), "WBLB": (c_wblb, strip_y + pg.pad // 2, strip_pad),
                "RBL": (stack_mid, rbl_y, stack_pad)}
    for name, (bx, by, pad) in bitlines.items():
        add("Via1", around(bx, by, via, via))
        add("Metal1", around(bx, by, *pad))

    # outline
    margin = {"Activ": r["active_space"] // 2, "GatPoly": r["poly_space"] // 2, "Metal2": r["m2_space"] // 2}
    left = min(strip.x0 - margin["Activ"], wwl.x0 - margin["GatPoly"], c_wbl - r["m2_width"] // 2 - margin["Metal2"], well.x0)
    right = max(stack_x1 + r["poly_extension"] + margin["GatPoly"], stack_mid + r["m2_width"] // 2 + margin["Metal2"])
    plan.box = Box(left, 0, right, max(well.y1, stack_top + margin["Activ"]))
    for name, (bx, by, _) in bitlines.items():
        add("Metal2", Box(bx - r["m2_width"] // 2, plan.box.y0, bx + r["m2_width"] // 2, plan.box.y1))
        plan.labels.append(("Metal2.label", name, bx, by))
    plan.labels += [("Metal1.label", "WWL", *wwl_contact), ("Metal1.label", "RWL", *rwl_contact),
                    ("Metal1.label", "VSS", (vss_rail.x0 + vss_rail.x1) // 2, rail // 2),
                    ("Metal1.label", "VDD", (vdd_rail.x0 + vdd_rail.x1) // 2, (vdd_rail.y0 + vdd_rail.y1) // 2)]
    add("NWell", well)
    add("prBoundary", plan.box)

    # every drawn shape and PCell must sit inside the outline
    for device in plan.devices:
        if not device.place(device.mos.outline).inside(plan.box):
            raise FloorplanError(f"device {device.name} reaches outside the cell")
    for layer, box in plan.shapes:
        if not box.inside(plan.box):
            raise FloorplanError(f"a {layer} shape reaches outside the cell: {box}")
    return plan
