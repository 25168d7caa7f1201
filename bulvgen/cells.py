from bulvgen import contacts, primitives
from bulvgen.errors import InputError
from bulvgen.geometry import Drawing, Rect, centred
from bulvgen.template import (
    EDGE_MARGIN, HEIGHT, IMPLANT_EDGE, LOW_NFET, LOW_PFET, LVTN_TOP, NPC_BOTTOM, NPC_TOP, NWELL_BOTTOM, NWELL_TOP,
    RAIL_LI_WIDTH, RAIL_WIDTH, RULES, SITE_WIDTH, site_centre,
)


def frame(name, sites, logic=True):
    """Boundary, rails, and for logic cells the wells, implants and bands that every row cell shares."""
    width = sites * SITE_WIDTH
    cell = Drawing(name, width, HEIGHT)
    cell.add("boundary", Rect(0, 0, width, HEIGHT))
    cell.add("standardc", Rect(0, 0, width, HEIGHT))
    cell.add("nwell", Rect(-EDGE_MARGIN, NWELL_BOTTOM, width + EDGE_MARGIN, NWELL_TOP))

    for net, y in (("VSS", 0), ("VDDL", HEIGHT)):
        rail = cell.add("met1", Rect(0, y - RAIL_WIDTH // 2, width, y + RAIL_WIDTH // 2))
        cell.add("li1", Rect(0, y - RAIL_LI_WIDTH // 2, width, y + RAIL_LI_WIDTH // 2))
        for k in range(sites):
            cell.extend(primitives.mcon(site_centre(k), y))
        cell.pin(net, "met1", rail, use="GROUND" if net == "VSS" else "POWER", direction="INOUT")
        cell.label("met1.label", net, site_centre(0), y)

    if logic:
        cell.add("nsdm", Rect(0, -EDGE_MARGIN, width, IMPLANT_EDGE))
        cell.add("psdm", Rect(0, IMPLANT_EDGE, width, HEIGHT + EDGE_MARGIN))
    return cell


def body_pins(cell):
    """VPB on the nwell and VNB on the substrate, as the kit's tapless cells carry them."""
    well = Rect(-EDGE_MARGIN, NWELL_BOTTOM, cell.width + EDGE_MARGIN, NWELL_TOP)
    cell.pin("VPB", "nwell", well, use="POWER", direction="INOUT")
    cell.label("nwell.label", "VPB", site_centre(0), HEIGHT)
    mark = centred(site_centre(0), 0, RAIL_LI_WIDTH, RAIL_LI_WIDTH)
    cell.add("pwell.pin", mark)
    cell.pin("VNB", "pwell", mark, use="GROUND", direction="INOUT")
    cell.label("pwell.label", "VNB", site_centre(0), 0)


def signal_pin(cell, name, rect, direction):
    centre = rect.centre[0]
    if (centre - SITE_WIDTH // 2) % SITE_WIDTH:
        raise InputError(f"{cell.name}: pin {name} at x = {centre} nm is not on a site centre")
    cell.add("li1.pin", rect)
    cell.pin(name, "li1", rect, direction=direction)
    cell.label("li1.label", name, centre, rect.centre[1])


def inverter(name, n_width, n_fingers, p_width, p_fingers, sites=3):
    """Inverter with its input on a poly bar across both rows and its output on the drain columns."""
    devices = [
        ("MN", LOW_NFET, n_width, 150, n_fingers, ["VSS" if k % 2 == 0 else "Y" for k in range(n_fingers + 1)]),
        ("MP", LOW_PFET, p_width, 150, p_fingers, ["VDDL" if k % 2 == 0 else "Y" for k in range(p_fingers + 1)]),
    ]
    cell = frame(name, sites)
    cell.add("lvtn", Rect(0, -EDGE_MARGIN, cell.width, LVTN_TOP))
    cell.add("npc", Rect(0, NPC_BOTTOM, cell.width, NPC_TOP))
    first = primitives.LICON // 2 + RULES["licon.5a"] + RULES["difftap.3"] // 2

    fets = {}
    for device, kind, w, l, fingers, nets in devices:
        fets[device] = primitives.fet(kind, w, l, fingers, first, nets)
        cell.extend(fets[device].shapes)
    n, p = fets["MN"], fets["MP"]

    # input: every gate meets a poly bar to the contact under pin A
    # the contact sits left of the pin centre so that its pad keeps half the poly spacing from the cell edge
    pin_x = site_centre(sites - 1)
    contact_x = min(pin_x, cell.width - RULES["poly.2"] // 2 - RULES["licon.8"] - primitives.LICON // 2)
    contact_y = (NPC_BOTTOM + NPC_TOP) // 2
    licon, shapes = primitives.poly_contact(contact_x, contact_y)
    cell.extend(shapes)
    pad = next(rect for layer, rect in shapes if layer == "poly")
    cell.add("poly", Rect(n.gates[0].x0, pad.y0, pad.x1, pad.y1))
    for k in range(max(n.fingers, p.fingers)):
        x0, x1 = (n.gates[k].x0, n.gates[k].x1) if k < n.fingers else (p.gates[k].x0, p.gates[k].x1)
        bottom = n.gates[k].y1 if k < n.fingers else pad.y0
        top = p.gates[k].y0 if k < p.fingers else pad.y1
        cell.add("poly", Rect(x0, bottom, x1, top))
    half = max(pin_x - licon.x0, licon.x1 - pin_x, RULES["li.1"] // 2)
    pin_a = Rect(pin_x - half, primitives.INNER_LI_BOTTOM, pin_x + half, licon.y1 + RULES["li.5"])
    cell.add("li1", pin_a)
    signal_pin(cell, "A", pin_a, "INPUT")

    # output: the drain columns joined on li1
    drain_n, drain_p = n.columns[1], p.columns[1]
    pin_y = Rect(drain_n.li.x0, drain_n.li.y0, drain_n.li.x1, drain_p.li.y1)
    cell.add("li1", pin_y)
    signal_pin(cell, "Y", pin_y, "OUTPUT")

    body_pins(cell)
    return cell


def bu_inv_1():
    return inverter("bu_inv_1", 420, 2, 420, 2, sites=4)


def bu_tap():
    cell = frame("bu_tap", 2, logic=False)

    # tap implants stay one implant spacing clear of the logic cells' common implant edge
    spacing = RULES["nsd.1"]
    cell.add("nsdm", Rect(0, -EDGE_MARGIN, cell.width, EDGE_MARGIN))
    cell.add("psdm", Rect(0, EDGE_MARGIN, cell.width, IMPLANT_EDGE - spacing))
    cell.add("nsdm", Rect(0, IMPLANT_EDGE + spacing, cell.width, HEIGHT - EDGE_MARGIN))
    cell.add("psdm", Rect(0, HEIGHT - EDGE_MARGIN, cell.width, HEIGHT + EDGE_MARGIN))

    # substrate tap below the nwell, well tap inside it, each joined to its rail on li1
    side = RULES["difftap.3"] // 2
    enclosure = RULES["nsd.5a"]
    substrate_top = min(IMPLANT_EDGE - spacing - enclosure, NWELL_BOTTOM - RULES["difftap.11"])
    substrate = Rect(side, EDGE_MARGIN + enclosure, cell.width - side, substrate_top)
    licons, shapes = primitives.tap("p", substrate)
    cell.extend(shapes)
    for licon in licons:
        cell.add("li1", Rect(licon.x0, 0, licon.x1, licon.y1 + RULES["li.5"]))

    well = Rect(side, max(IMPLANT_EDGE + spacing + enclosure, NWELL_BOTTOM + RULES["difftap.10"]), cell.width - side,
                HEIGHT - EDGE_MARGIN - enclosure)
    licons, shapes = primitives.tap("n", well)
    cell.extend(shapes)
    for licon in licons:
        cell.add("li1", Rect(licon.x0, licon.y0 - RULES["li.5"], licon.x1, HEIGHT))
    return cell


CELLS = {"bu_inv_1": bu_inv_1, "bu_tap": bu_tap}


def build(name):
    if name not in CELLS:
        raise InputError(f"unknown cell {name!r}; the library has {', '.join(sorted(CELLS))}")
    cell = CELLS[name]()
    contacts.check_landing(cell)
    return cell
