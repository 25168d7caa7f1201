from dataclasses import dataclass

from bulvgen import contacts, primitives, router
from bulvgen.errors import InputError
from bulvgen.geometry import Drawing, Rect, centred
from bulvgen.template import (
    EDGE_MARGIN, GRID, HEIGHT, IMPLANT_EDGE, LOW_NFET, LOW_PFET, LVTN_TOP, NPC_BOTTOM, NPC_TOP, NWELL_BOTTOM, NWELL_TOP,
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


def signal_pin(cell, name, rect, direction, metal=()):
    """Pin marker and label on a site centre.  The LEF pin also takes every li1 and met1 shape of the net in metal,
    so that a block router may reach the net anywhere and not only at the marker."""
    centre = rect.centre[0]
    if (centre - SITE_WIDTH // 2) % SITE_WIDTH:
        raise InputError(f"{cell.name}: pin {name} at x = {centre} nm is not on a site centre")
    cell.add("li1.pin", rect)
    cell.pin(name, "li1", rect, direction=direction)
    for layer, shape in dict.fromkeys(metal):
        if (layer, shape) != ("li1", rect):
            cell.pin(name, layer, shape, direction=direction)
    cell.label("li1.label", name, centre, rect.centre[1])


# a gate moves this far per step, and at most this many steps, from the columns that block its contact
SPREAD_STEPS = 400
SPREAD_STEP = 3 * GRID


@dataclass(frozen=True)
class Device:
    kind: str
    gate: str
    ends: tuple
    width: int
    length: int = 150


def slot_positions(name, strips, length, gate_nets=None, extra=None):
    """x of each slot, contact columns on even slots and gates on odd ones.

    A break in a row's diffusion spreads its slots, and so do two neighbouring gates of different nets, whose
    poly contacts need the router's contact pitch."""
    gate_nets = gate_nets or {}
    extra = extra or {}
    first = primitives.LICON // 2 + RULES["licon.5a"] + RULES["difftap.3"] // 2
    break_pitch = 2 * (primitives.LICON // 2 + RULES["licon.5a"]) + RULES["difftap.3"]
    spans = {}
    for row, start, items in strips:
        if start % 2 or len(items) % 2 == 0:
            raise InputError(f"{name}: a strip must start on a column slot and end on a column")
        end = start + len(items) - 1
        for other_start, other_end in spans.get(row, []):
            if start <= other_end and other_start <= end:
                raise InputError(f"{name}: two strips of the {row} row share slot {max(start, other_start)}")
        spans.setdefault(row, []).append((start, end))
    pitch = primitives.contact_pitch(length)
    xs = []
    for k in range(max(end for row in spans.values() for _, end in row) + 1):
        x = first if k == 0 else xs[-1] + pitch // 2 + extra.get(k, 0)
        if k % 2 and k - 2 in gate_nets and k in gate_nets and gate_nets[k] != gate_nets[k - 2]:
            x = max(x, xs[k - 2] + router.CONTACT_PITCH)
        for row in spans.values():
            if any(start == k for start, _ in row):
                x = max([x] + [xs[end] + break_pitch for _, end in row if end < k])
        xs.append(x)
    return xs


def rail_net(rect):
    return "VSS" if rect.centre[1] < HEIGHT // 2 else "VDDL"


def layout(name, sites, devices, strips, pins):
    """Draw the diffusion strips of a cell from its device list and route it.

    strips holds (row, first slot, items), items alternating contact column nets and device names.  Where the
    router finds no room for a gate's contact, the gate is moved one spread step further from the columns that
    block it and the cell is drawn again, up to a fixed number of steps."""
    extra = {}
    for _ in range(SPREAD_STEPS):
        try:
            return draw(name, sites, devices, strips, pins, extra)
        except router.ContactRoom as error:
            xs = slot_positions(name, strips, max(device.length for device in devices.values()), gate_slots(devices, strips), extra)
            for x, left, right in error.sides:
                slot = min(range(len(xs)), key=lambda k: abs(xs[k] - x))
                for side, blocked in ((slot, left), (slot + 1, right)):
                    if blocked or not (left or right):
                        extra[side] = extra.get(side, 0) + SPREAD_STEP
            last = error
    raise InputError(f"{last}, even with its gates spread")


def gate_slots(devices, strips):
    return {start + 2 * k + 1: devices[device].gate
            for _, start, items in strips for k, device in enumerate(items[1::2]) if device in devices}


def draw(name, sites, devices, strips, pins, extra):
    cell = frame(name, sites)
    drawn = [(rail_net(rect), layer, rect) for layer, rect in cell.shapes if layer in ("li1", "met1", "mcon")]
    xs = slot_positions(name, strips, max(device.length for device in devices.values()), gate_slots(devices, strips), extra)
    reach = xs[-1] + primitives.LICON // 2 + RULES["licon.5a"] + RULES["difftap.3"] // 2
    if reach > cell.width:
        raise InputError(f"{name}: the devices reach {reach} nm, wider than {sites} sites")

    columns, gates, used = [], [], []
    for row, start, items in strips:
        nets, names = items[0::2], items[1::2]
        missing = [device for device in names if device not in devices]
        if missing:
            raise InputError(f"{name}: strip names unknown device {missing[0]}")
        sizes = {(devices[device].kind, devices[device].width, devices[device].length) for device in names}
        if len(sizes) > 1:
            raise InputError(f"{name}: devices {', '.join(names)} share a diffusion but differ in kind or size")
        for index, device in enumerate(names):
            if sorted(devices[device].ends) != sorted(nets[index:index + 2]):
                raise InputError(f"{name}: device {device} joins {' and '.join(devices[device].ends)}, "
                                 f"not the columns {' and '.join(nets[index:index + 2])} beside it")
        kind, width, length = sizes.pop()
        fet = primitives.strip(kind, width, length, [xs[start + 2 * k] for k in range(len(nets))], nets,
                               gate_xs=[xs[start + 2 * k + 1] for k in range(len(names))])
        cell.extend(fet.shapes)
        for column in fet.columns:
            columns.append((column.net, column.x, fet.row))
            drawn.append((column.net, "li1", column.li))
            drawn += [(column.net, "licon", licon) for licon in column.licons]
        gates += [(devices[device].gate, gate) for device, gate in zip(names, fet.gates)]
        used += names
    unplaced = sorted(set(devices) - set(used))
    twice = sorted({device for device in used if used.count(device) > 1})
    if unplaced or twice:
        raise InputError(f"{name}: device {(unplaced + twice)[0]} is {'not placed' if unplaced else 'placed twice'}")

    if any(device.kind == LOW_NFET for device in devices.values()):
        cell.add("lvtn", Rect(0, -EDGE_MARGIN, cell.width, LVTN_TOP))
    cell.add("npc", Rect(0, NPC_BOTTOM, cell.width, NPC_TOP))
    result = router.route(name, cell.width, columns, gates, [net for net, _ in pins], drawn)
    for layer, rect, _ in result.shapes:
        cell.add(layer, rect)
    metal = drawn + [(net, layer, rect) for layer, rect, net in result.shapes]
    for net, direction in pins:
        signal_pin(cell, net, result.pins[net], direction,
                   [(layer, rect) for other, layer, rect in metal if other == net and layer in ("li1", "met1")])
    body_pins(cell)
    cell.routing = result
    return cell


def inverter(name, n_width, n_fingers, p_width, p_fingers, sites=3):
    """Inverter with every finger's gate on input A and its drains on output Y."""
    devices = {}
    strips = []
    for row, kind, rail, width, fingers in (("n", LOW_NFET, "VSS", n_width, n_fingers), ("p", LOW_PFET, "VDDL", p_width, p_fingers)):
        items = [rail]
        for k in range(fingers):
            device = f"M{row.upper()}{k}"
            devices[device] = Device(kind, "A", (rail, "Y"), width)
            items += [device, "Y" if k % 2 == 0 else rail]
        strips.append((row, 0, items))
    return layout(name, sites, devices, strips, [("A", "INPUT"), ("Y", "OUTPUT")])


def bu_inv_1():
    return inverter("bu_inv_1", 420, 2, 420, 2, sites=3)


def bu_dec2to4_1():
    a, b = "A", "B"
    n, p = 420, 630
    devices = {
        "MNI": Device(LOW_NFET, a, ("VSS", "AN"), n),
        "MPI": Device(LOW_PFET, a, ("VDDL", "AN"), p),
        "MP0": Device(LOW_PFET, b, ("AN", "D0"), p),
        "MN0": Device(LOW_NFET, b, ("D0", "VSS"), n),
        "MN0R": Device(LOW_NFET, a, ("D0", "VSS"), n),
        "MP2": Device(LOW_PFET, b, (a, "D2"), p),
        "MN2": Device(LOW_NFET, b, ("D2", "VSS"), n),
        "MN2R": Device(LOW_NFET, "AN", ("D2", "VSS"), n),
        "MN1T": Device(LOW_NFET, "AN", (b, "D1"), n),
        "MP1T": Device(LOW_PFET, a, (b, "D1"), p),
        "MN1": Device(LOW_NFET, a, ("D1", "VSS"), n),
        "MN3T": Device(LOW_NFET, a, (b, "D3"), n),
        "MP3T": Device(LOW_PFET, "AN", (b, "D3"), p),
        "MN3": Device(LOW_NFET, "AN", ("D3", "VSS"), n),
    }
    strips = [
        ("n", 0, ["AN", "MNI", "VSS", "MN0", "D0", "MN0R", "VSS", "MN2", "D2", "MN2R", "VSS", "MN3", "D3", "MN3T", b,
                  "MN1T", "D1", "MN1", "VSS"]),
        ("p", 0, ["VDDL", "MPI", "AN", "MP0", "D0"]),
        ("p", 6, [a, "MP2", "D2"]),
        ("p", 10, ["D3", "MP3T", b]),
        ("p", 16, ["D1", "MP1T", b]),
    ]
    pins = [(a, "INPUT"), (b, "INPUT"), ("D0", "OUTPUT"), ("D1", "OUTPUT"), ("D2", "OUTPUT"), ("D3", "OUTPUT")]
    return layout("bu_dec2to4_1", 18, devices, strips, pins)


def bu_dec2to4i_1():
    n, p = 420, 630
    devices = {
        "MNI": Device(LOW_NFET, "A", ("VSS", "AN"), n),
        "MPI": Device(LOW_PFET, "A", ("VDDL", "AN"), p),
        "MN0T": Device(LOW_NFET, "AN", ("B", "I0"), n),
        "MP0T": Device(LOW_PFET, "A", ("B", "I0"), p),
        "MP0": Device(LOW_PFET, "AN", ("VDDL", "I0"), p),
        "MN2T": Device(LOW_NFET, "A", ("B", "I2"), n),
        "MP2T": Device(LOW_PFET, "AN", ("B", "I2"), p),
        "MP2": Device(LOW_PFET, "A", ("VDDL", "I2"), p),
        "MN1": Device(LOW_NFET, "B", ("A", "I1"), n),
        "MP1": Device(LOW_PFET, "B", ("VDDL", "I1"), p),
        "MP1R": Device(LOW_PFET, "AN", ("VDDL", "I1"), p),
        "MN3": Device(LOW_NFET, "B", ("AN", "I3"), n),
        "MP3": Device(LOW_PFET, "B", ("VDDL", "I3"), p),
        "MP3R": Device(LOW_PFET, "A", ("VDDL", "I3"), p),
    }
    strips = [
        ("p", 0, ["AN", "MPI", "VDDL", "MP3", "I3", "MP3R", "VDDL", "MP1", "I1", "MP1R", "VDDL", "MP0", "I0", "MP0T", "B",
                  "MP2T", "I2", "MP2", "VDDL"]),
        ("n", 0, ["VSS", "MNI", "AN", "MN3", "I3"]),
        ("n", 6, ["A", "MN1", "I1"]),
        ("n", 10, ["I0", "MN0T", "B"]),
        ("n", 16, ["I2", "MN2T", "B"]),
    ]
    pins = [("A", "INPUT"), ("B", "INPUT"), ("I0", "OUTPUT"), ("I1", "OUTPUT"), ("I2", "OUTPUT"), ("I3", "OUTPUT")]
    return layout("bu_dec2to4i_1", 18, devices, strips, pins)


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


def fill(name, sites):
    """Rails, wells and implants with no device, so that a row's nwell and implants stay whole across a gap."""
    cell = frame(name, sites)
    body_pins(cell)
    return cell


def bu_fill_1():
    return fill("bu_fill_1", 1)


def bu_fill_2():
    return fill("bu_fill_2", 2)


CELLS = {
    "bu_inv_1": bu_inv_1,
    "bu_dec2to4_1": bu_dec2to4_1,
    "bu_dec2to4i_1": bu_dec2to4i_1,
    "bu_tap": bu_tap,
    "bu_fill_1": bu_fill_1,
    "bu_fill_2": bu_fill_2,
}


# LEF class of the cells that are not logic
CLASSES = {"bu_tap": "CORE WELLTAP", "bu_fill_1": "CORE SPACER", "bu_fill_2": "CORE SPACER"}


# output functions in Liberty syntax; cells without logic have none
FUNCTIONS = {
    "bu_inv_1": {"Y": "!A"},
    "bu_dec2to4_1": {"D0": "!A&!B", "D1": "!A&B", "D2": "A&!B", "D3": "A&B"},
    "bu_dec2to4i_1": {"I0": "A|B", "I1": "A|!B", "I2": "!A|B", "I3": "!A|!B"},
}


def build(name):
    if name not in CELLS:
        raise InputError(f"unknown cell {name!r}; the library has {', '.join(sorted(CELLS))}")
    cell = CELLS[name]()
    contacts.check_landing(cell)
    return cell
