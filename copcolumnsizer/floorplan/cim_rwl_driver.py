# ==============================================================================
# cim_rwl_driver.py : read wordline driver placement beside the bitcell
# ==============================================================================

from . import rules as kit_rules
from .geometry import Box, Device, Floorplan, FloorplanError, Mos, around, nm, span, square


def well_clearance(row, r, side):
    """How far the driver's NWell must stay from its edge that faces the row's left or right edge."""
    def distance(box):
        return row.box.x1 - box.x1 if side == "right" else box.x0 - row.box.x0

    well = row.anchors["NWell"]
    n_active = [device.place(device.mos.active) for device in row.devices if device.mos.kind == "nmos"]
    n_active += [box for layer, box in row.shapes if layer == "Activ" and not box.inside(well)]
    ties = [box for kind, box in row.taps if kind == "ptap"]
    needs = [r["well_space"] - distance(well)]
    needs += [r["well_nactive"] - distance(box) for box in n_active]
    needs += [r["well_ptap"] - distance(box) for box in ties]
    return max(0, *needs)


def rwl_driver(column, values, row):
    r = kit_rules.in_nm(values)
    margins = kit_rules.edge_margins(r)
    length = nm(column["driver_l"])
    mos = lambda kind, key: Mos(kind, nm(column[key]), length, r)
    nand_n, nand_p = mos("nmos", "driver_nand_n_w"), mos("pmos", "driver_nand_p_w")
    inv_n, inv_p = mos("nmos", "driver_inv_n_w"), mos("pmos", "driver_inv_p_w")

    # Each gate runs straight from its NMOS to its PMOS, which lines up only when every device has
    # the same contact pitch, so a dogbone width is refused.
    for key, device in (("driver_nand_n_w", nand_n), ("driver_nand_p_w", nand_p),
                        ("driver_inv_n_w", inv_n), ("driver_inv_p_w", inv_p)):
        if device.dogbone:
            raise FloorplanError(f"{key} of {device.w} nm is narrower than the {device.pad} nm contact pad, "
                                 "and the driver is not drawn as a dogbone")

    contact = r["contact"]
    half = contact // 2
    poly = r["poly_width"]
    poly_pad = contact + 2 * r["poly_contact"]
    space = r["m1_space"]
    overlap = 10
    pad_end = contact + 2 * r["m1_end"]
    via = r["via1"]
    via_pad = (via + 2 * r["via1_end"], via + 2 * r["via1_enclosure"])
    tap_w = contact + 2 * r["active_contact"]

    top = row.box.y1 - row.box.y0
    vss, vdd = row.anchors["VSS"], row.anchors["VDD"]
    x_track, wwl_track, rwl_pin = row.anchors["X"], row.anchors["WWL"], row.anchors["RWL"]
    x_y = (x_track.y0 + x_track.y1) // 2
    plan = Floorplan(Box(0, 0, 1, 1))
    add = lambda layer, box: plan.shapes.append((layer, box))

    # ------------------------------------------------------------------------------
    # Rows of devices
    # ------------------------------------------------------------------------------
    # The kit's MOS PCells carry Metal1 over the full height of every contact column, so the NMOS
    # keep a metal space above the VSS rail and the PMOS a metal space below the VDD rail. The PMOS
    # PCell also draws pSD 0.3 um past the channel, which must stay half the pSD space from the top edge.

    n_y = max(margins["GatPoly"] + r["poly_extension"], vss.y1 + space)
    n_top = n_y + max(nand_n.w, inv_n.w)
    p_y = n_top + r["well_nactive"] + r["well_active"]
    p_top = p_y + max(nand_p.w, inv_p.w)
    p_limit = min(top - margins["pSD"] - r["psd_gate"], vdd.y0 - space, top - margins["GatPoly"] - r["poly_extension"])
    if p_top > p_limit:
        raise FloorplanError(f"the driver's NMOS ({nand_n.w} nm) and PMOS ({max(nand_p.w, inv_p.w)} nm) do not fit the "
                             f"row height of {top} nm: the PMOS would end at {p_top} nm, above {p_limit} nm")

    # gate contact rows between the NMOS and the PMOS
    gap = (n_top + p_y) // 2
    if gap - via_pad[1] // 2 - space < n_top or gap + via_pad[1] // 2 + space > p_y:
        raise FloorplanError("the gap between the driver's NMOS and PMOS is too short for its gate contacts")

    # ------------------------------------------------------------------------------
    # Inverter next to the bitcell
    # ------------------------------------------------------------------------------
    # RWL | gate | VSS over RWL | gate | VDD, the output column on the bitcell's side

    # The NWell keeps the well rules to what each neighbouring bitcell holds near the shared edge,
    # rather than half the well space from every edge.
    well_left = well_clearance(row, r, "right")
    well_right = well_clearance(row, r, "left")
    xi = max(margins["Activ"], margins["pSD"] + r["psd_active"], well_left + r["well_active"],
             margins["Metal1"] - inv_n.contact_x(0) + half)
    plan.devices.append(Device("inv_n", inv_n, xi, n_y))
    plan.devices.append(Device("inv_p", inv_p, xi, p_y))
    c_rwl, c_rail = xi + inv_n.contact_x(0), xi + inv_n.contact_x(1)
    g_inv = xi + inv_n.source + length // 2

    # Its gate contact sits off the gate, a metal space from the RWL strap, and high enough that
    # its pad keeps a metal space above the VSS column.
    inv_top = n_y + inv_n.w
    inv_contact = (c_rwl + half + space + half, max(inv_top + space + pad_end // 2,
                                                     inv_top + r["contact_on_poly_active"] + half,
                                                     inv_top + r["poly_active"] + poly_pad // 2))

    # ------------------------------------------------------------------------------
    # NAND2
    # ------------------------------------------------------------------------------
    # RWL_N | A | inner | B | VSS in series under VDD | A | RWL_N | B | VDD in parallel. The A contact
    # lies left of the RWL_N column, its poly stub passing under that column's metal.

    # The A pad keeps a metal space from the RWL_N column, its poly the poly space from the inverter's
    # gate, and both clear the inverter's gate contact from above.
    a_to_c0 = half + space + via_pad[1] // 2
    a_pad_w = max(via_pad[1], span(r["m1_area"], via_pad[0]))
    c0_offset = nand_n.contact_x(0)
    xn = max(xi + inv_n.length + r["active_space"],
             g_inv + length // 2 + r["poly_space"] + poly_pad // 2 + a_to_c0 - c0_offset)
    pitch = nand_n.pitch
    for name, device, y in (("na", nand_n, n_y), ("nb", nand_n, n_y), ("pa", nand_p, p_y), ("pb", nand_p, p_y)):
        plan.devices.append(Device(name, device, xn + (pitch if name.endswith("b") else 0), y))
    c0, c1, c2 = xn + c0_offset, xn + c0_offset + pitch, xn + c0_offset + 2 * pitch
    g_a = xn + nand_n.source + length // 2
    g_b = g_a + pitch
    nand_top = n_y + nand_n.w
    nand_right = xn + pitch + nand_n.length

    a_contact = (c0 - a_to_c0, max(nand_top + r["contact_on_poly_active"] + half,
                                   nand_top + r["poly_active"] + poly_pad // 2,
                                   inv_contact[1] + pad_end // 2 + space + via_pad[0] // 2,
                                   inv_contact[1] + poly_pad + r["poly_space"]))
    a_pad = Box(a_contact[0] + via_pad[1] // 2 - a_pad_w, a_contact[1] - via_pad[0] // 2,
                a_contact[0] + via_pad[1] // 2, a_contact[1] + via_pad[0] // 2)
    if a_pad.y1 + space > p_y:
        raise FloorplanError(f"the X contact, which sits above the inverter's gate contact, must end {space} nm below "
                             f"the PMOS at {p_y} nm but ends at {a_pad.y1} nm: driver_nand_n_w is too narrow "
                             "against driver_inv_n_w")
    b_contact = (c1 + half + space + via_pad[0] // 2, gap)
    b_pad_w = max(via_pad[0], span(r["m1_area"], via_pad[1]))
    b_pad = Box(b_contact[0] - via_pad[0] // 2, gap - via_pad[1] // 2, b_contact[0] - via_pad[0] // 2 + b_pad_w,
                gap + via_pad[1] // 2)

    # ------------------------------------------------------------------------------
    # Taps beside the NAND2
    # ------------------------------------------------------------------------------
    # The p tap stands on end below, sized for the Activ and pSD area rules. The n tap is drawn from
    # plain Activ, Cont and Metal1 as in the bitcell, because the ntap1 PCell adds nBuLay.

    tap_psd = r["psd_tie"]
    tap_x = nand_right + max(r["active_space"], r["psd_nactive_substrate"] + tap_psd,
                             r["psd_active"] + r["psd_nactive"])
    tap_mid = tap_x + tap_w // 2
    ptap_h = max(span(r["active_area"], tap_w), span(r["psd_area"], tap_w + 2 * tap_psd) - 2 * tap_psd)
    ptap_y = max(margins["Activ"], margins["pSD"] + tap_psd)
    ptap = Box(tap_x, ptap_y, tap_x + tap_w, ptap_y + ptap_h)
    plan.taps.append(("ptap", ptap))
    ntap_h = span(r["active_area"], tap_w)
    ntap = Box(tap_x, top - r["well_tap"] - ntap_h, tap_x + tap_w, top - r["well_tap"])
    ntap_y = (ntap.y0 + ntap.y1) // 2
    if ntap.y0 - r["well_tap"] < p_y - r["well_active"] or ptap.y1 + tap_psd + r["psd_nactive"] > ntap.y0:
        raise FloorplanError("the driver's taps do not fit the row height")
    add("Activ", ntap)
    add("Cont", around(tap_mid, ntap_y, contact, contact))

    # ------------------------------------------------------------------------------
    # Outline
    # ------------------------------------------------------------------------------

    well = Box(xi - r["well_active"], p_y - r["well_active"], ntap.x1 + r["well_tap"], top)
    right = max(well.x1 + well_right, ptap.x1 + tap_psd + margins["pSD"], b_pad.x1 + margins["Metal1"],
                b_contact[0] + r["m2_width"] // 2 + margins["Metal2"])
    plan.box = box = Box(0, 0, right, top)

    # ------------------------------------------------------------------------------
    # Poly
    # ------------------------------------------------------------------------------

    for gx, n_w, p_w in ((g_inv, inv_n.w, inv_p.w), (g_a, nand_n.w, nand_p.w), (g_b, nand_n.w, nand_p.w)):
        add("GatPoly", Box(gx - length // 2, n_y + n_w + r["poly_extension"] - overlap,
                           gx + length // 2, p_y - r["poly_extension"] + overlap))
    add("GatPoly", around(*inv_contact, poly_pad, poly_pad))
    add("GatPoly", Box(g_inv - length // 2, inv_contact[1] - poly // 2, inv_contact[0], inv_contact[1] + poly // 2))
    add("GatPoly", around(*a_contact, poly_pad, poly_pad))
    add("GatPoly", Box(a_contact[0], a_contact[1] - poly // 2, g_a + length // 2, a_contact[1] + poly // 2))
    add("GatPoly", around(*b_contact, poly_pad, poly_pad))
    add("GatPoly", Box(g_b - length // 2, gap - poly // 2, b_contact[0], gap + poly // 2))
    for point in (inv_contact, a_contact, b_contact):
        add("Cont", around(*point, contact, contact))

    # ------------------------------------------------------------------------------
    # Metal 1
    # ------------------------------------------------------------------------------

    # rails along the bottom and top edges, at the bitcell's heights
    plan.meet("Metal1", Box(0, vss.y0, right, vss.y1), "VSS")
    plan.meet("Metal1", Box(0, vdd.y0, right, vdd.y1), "VDD")
    for x in (c_rail, c2):
        add("Metal1", Box(x - half, vss.y1 - overlap, x + half, n_y + 2 * overlap))
    for x, p_w in ((c_rail, inv_p.w), (c0, nand_p.w), (c2, nand_p.w)):
        add("Metal1", Box(x - half, p_y + p_w - 2 * overlap, x + half, vdd.y0 + overlap))
    add("Metal1", Box(tap_mid - half, vss.y1 - overlap, tap_mid + half, ptap.y1 - r["active_contact"]))
    add("Metal1", Box(tap_mid - half, ntap_y - half - r["m1_end"], tap_mid + half, vdd.y0 + overlap))

    # RWL: the inverter's output column, out to the bitcell's pin on the left edge
    output = Box(c_rwl - half, min(n_y, rwl_pin.y0), c_rwl + half, max(p_y + inv_p.w, rwl_pin.y1))
    if output.y0 < vss.y1 + space or output.y1 > vdd.y0 - space:
        raise FloorplanError(f"the bitcell's RWL pin ({rwl_pin.y0} to {rwl_pin.y1} nm) comes closer to a rail "
                             "than the metal 1 space")
    add("Metal1", output)
    plan.meet("Metal1", Box(0, rwl_pin.y0, c_rwl + half, rwl_pin.y1), "RWL")

    # RWL_N: the NMOS output column up to the shared PMOS output, and over to the inverter's gate
    add("Metal1", Box(c0 - half, nand_top - 2 * overlap, c0 + half, gap + half))
    add("Metal1", Box(c0 - half, gap - half, c1 + half, gap + half))
    add("Metal1", Box(c1 - half, gap - half, c1 + half, p_y + 2 * overlap))
    add("Metal1", around(*inv_contact, contact, pad_end))
    add("Metal1", Box(inv_contact[0] - half, inv_contact[1] - half, c0 + half, inv_contact[1] + half))

    # gate pads for X and PULSE, each grown to the minimum metal 1 area
    add("Metal1", a_pad)
    add("Metal1", b_pad)

    # ------------------------------------------------------------------------------
    # X and PULSE
    # ------------------------------------------------------------------------------
    # X drops from its track through a metal 2 island onto the A contact. PULSE runs down the
    # whole row on metal 2 and lands on the B contact.

    island = square(r["m2_area"])
    island_box = Box(a_contact[0] - island // 2, min(x_y, a_contact[1]) - island // 2,
                     a_contact[0] + island // 2, max(x_y, a_contact[1]) + island // 2)
    pulse = Box(b_contact[0] - r["m2_width"] // 2, 0, b_contact[0] + r["m2_width"] // 2, top)
    if pulse.x0 - island_box.x1 < r["m2_space"]:
        raise FloorplanError("PULSE's metal 2 comes closer than the metal 2 space to the X island")
    add("Via1", around(*a_contact, via, via))
    add("Metal2", island_box)
    add("Via2", around(a_contact[0], x_y, r["via2"], r["via2"]))
    add("Via1", around(*b_contact, via, via))
    plan.meet("Metal2", pulse, "PULSE")

    # the row's tracks pass through, and the well meets the mirrored row's at the top edge
    plan.meet("Metal3", Box(0, x_track.y0, right, x_track.y1), "X")
    plan.meet("Metal3", Box(0, wwl_track.y0, right, wwl_track.y1), "WWL")
    plan.meet("NWell", well, "NWell")

    plan.labels += [("Metal3.label", "X", a_contact[0], x_y),
                    ("Metal2.label", "PULSE", b_contact[0], gap),
                    ("Metal1.label", "RWL", (c_rwl + half) // 2, (rwl_pin.y0 + rwl_pin.y1) // 2),
                    ("Metal1.label", "VSS", tap_mid, (vss.y0 + vss.y1) // 2),
                    ("Metal1.label", "VDD", tap_mid, (vdd.y0 + vdd.y1) // 2)]
    add("prBoundary", box)

    plan.check_outline(margins, tap_psd)
    return plan
