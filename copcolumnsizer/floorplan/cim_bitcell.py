# ==============================================================================
# cim_bitcell.py : bitcell device placement and bounding box
# ==============================================================================

from . import rules as kit_rules
from .geometry import Box, Device, Floorplan, FloorplanError, Junction, Mos, around, nm, span


def bitcell(sizes, values):
    r = kit_rules.in_nm(values)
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
