from dataclasses import dataclass, field

from bulvgen.contacts import covered
from bulvgen.errors import InputError
from bulvgen.geometry import Rect, centred
from bulvgen.template import (
    HEIGHT, N_FINGER_MAX, N_ROW_BOTTOM, N_TRACK, NPC_BOTTOM, NPC_TOP, P_FINGER_MAX, P_ROW_TOP, P_TRACK, RAIL_WIDTH,
    GRID, RULES, SITE_WIDTH, TRACK_YS,
)

LICON = RULES["licon.1"]
MCON = RULES["ct.1"]
LI_HALF = RULES["li.1"] // 2
POLY_HALF = RULES["poly.1a"] // 2

# per layer: least width, least spacing, least area (nm2), and the clearance every shape keeps from the cell's sides
LIMITS = {
    "li1": {"width": RULES["li.1"], "space": RULES["li.3"], "area": RULES["li.6"]},
    "poly": {"width": RULES["poly.1a"], "space": RULES["poly.2"], "area": 0},
    "met1": {"width": RULES["m1.1"], "space": RULES["m1.2"], "area": RULES["m1.6"]},
    "licon": {"width": LICON, "space": RULES["licon.2"], "area": 0},
    "mcon": {"width": MCON, "space": RULES["ct.2"], "area": 0},
}

# poly pad and li1 pad of a gate contact; the li1 reaches along the track
PAD_POLY = (LICON // 2 + RULES["licon.8"], LICON // 2 + RULES["licon.8a"])
PAD_LI = (LICON // 2 + RULES["li.5"], LICON // 2)
MCON_METAL = (MCON // 2 + RULES["m1.5"], MCON // 2 + RULES["m1.4"])

# least distance between the contacts of two gates of different nets on the contact row
CONTACT_PITCH = max(2 * PAD_LI[0] + RULES["li.3"], 2 * PAD_POLY[0] + RULES["poly.2"])


class RoutingError(InputError):
    pass


class ContactRoom(RoutingError):
    """No place on the contact row for a group's contact; the placement may spread the group's gates and try again."""

    def __init__(self, message, sides):
        super().__init__(message)
        self.sides = sides


@dataclass(frozen=True)
class Channel:
    """Levels of one row, by y: the n row's track, the li1 tracks between the rows, the p row's track."""
    li_tracks: tuple
    contact: int
    metal_tracks: tuple
    n_level: int = N_TRACK
    p_level: int = P_TRACK


def standard_channel():
    """Tracks of the template's row: li1 tracks clear of both rows' contact li1, one of them fit for poly contacts."""
    n_li_top = N_TRACK + MCON // 2
    p_li_bottom = P_TRACK - MCON // 2
    li_tracks = tuple(y for y in TRACK_YS
                      if y - LI_HALF - RULES["li.3"] >= n_li_top and y + LI_HALF + RULES["li.3"] <= p_li_bottom)
    n_diff_top = N_ROW_BOTTOM + N_FINGER_MAX
    p_diff_bottom = P_ROW_TOP - P_FINGER_MAX
    contact = [y for y in li_tracks
               if y - LICON // 2 - RULES["licon.15"] >= NPC_BOTTOM and y + LICON // 2 + RULES["licon.15"] <= NPC_TOP
               and y - LICON // 2 - RULES["licon.14"] >= n_diff_top and y + LICON // 2 + RULES["licon.14"] <= p_diff_bottom]
    if not contact:
        raise RoutingError("the template leaves no track for poly contacts")
    rail_edge = RAIL_WIDTH // 2 + RULES["m1.2"]
    metal = tuple(y for y in TRACK_YS if y - MCON_METAL[1] >= rail_edge and y + MCON_METAL[1] <= HEIGHT - rail_edge)
    return Channel(li_tracks, contact[len(contact) // 2], metal)


@dataclass(frozen=True)
class Terminal:
    net: str
    x: int
    level: int


@dataclass
class Group:
    net: str
    strips: list
    contact: int = None


@dataclass
class Routing:
    shapes: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    metal: list = field(default_factory=list)


def gap(a, b):
    """Euclidean distance between two rectangles, 0 when they touch or overlap."""
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


class Plan:
    """Shapes of one cell by layer and net, with the clearance test the router places against."""

    def __init__(self, cell, width):
        self.cell = cell
        self.width = width
        self.shapes = {layer: [] for layer in LIMITS}

    def clear(self, layer, rect, net):
        space = LIMITS[layer]["space"]
        return all(other_net == net or gap(rect, other) >= space for other_net, other in self.shapes[layer])

    def fits(self, items):
        return all(self.clear(layer, rect, net) for layer, rect, net in items) and all(
            self.clear_among(items, index) for index in range(len(items)))

    @staticmethod
    def clear_among(items, index):
        layer, rect, net = items[index]
        for other_layer, other, other_net in items[:index]:
            if other_layer == layer and other_net != net and gap(rect, other) < LIMITS[layer]["space"]:
                return False
        return True

    def add(self, items):
        for layer, rect, net in items:
            self.shapes[layer].append((net, rect))
        for layer, rect, net in items:
            if layer in ("li1", "met1"):
                self.fill(layer, rect, net)

    def fill(self, layer, rect, net):
        """Join a shape to any shape of its own net that faces it closer than the spacing, so no notch is left."""
        space = LIMITS[layer]["space"]
        for other_net, other in list(self.shapes[layer]):
            if other_net != net or not 0 < gap(rect, other) < space:
                continue
            if rect.x1 <= other.x0 or other.x1 <= rect.x0:
                box = Rect(min(rect.x0, other.x0), max(rect.y0, other.y0), max(rect.x1, other.x1), min(rect.y1, other.y1))
            else:
                box = Rect(max(rect.x0, other.x0), min(rect.y0, other.y0), min(rect.x1, other.x1), max(rect.y1, other.y1))
            if min(box.width, box.height) >= LIMITS[layer]["width"] and self.clear(layer, box, net):
                self.shapes[layer].append((net, box))


def strips_of(cell, gates):
    """Gates that share an x form one poly strip, which must carry one net."""
    by_x = {}
    for net, rect in gates:
        by_x.setdefault((rect.x0, rect.x1), []).append((net, rect))
    strips = []
    for (x0, x1), members in sorted(by_x.items()):
        nets = sorted({net for net, _ in members})
        if len(nets) > 1:
            raise RoutingError(f"{cell}: gates of nets {' and '.join(nets)} at x = {(x0 + x1) // 2} nm meet in the channel")
        strips.append((nets[0], [rect for _, rect in members]))
    firsts = [rects[0] for _, rects in strips]
    for a, b in zip(firsts, firsts[1:]):
        if a.x1 > b.x0 - RULES["poly.2"]:
            raise RoutingError(f"{cell}: gates at x = {a.centre[0]} and {b.centre[0]} nm sit closer than the poly spacing")
    return strips


def group_strips(strips):
    groups = []
    for net, rects in strips:
        if groups and groups[-1].net == net:
            groups[-1].strips.append(rects)
        else:
            groups.append(Group(net, [rects]))
    return groups


def contact_shapes(net, x, y):
    licon = centred(x, y, LICON, LICON)
    return [("licon", licon, net),
            ("poly", Rect(x - PAD_POLY[0], y - PAD_POLY[1], x + PAD_POLY[0], y + PAD_POLY[1]), net),
            ("li1", Rect(x - PAD_LI[0], y - PAD_LI[1], x + PAD_LI[0], y + PAD_LI[1]), net)]


def strip_poly(net, rects, y):
    """Each gate of a strip reaches the contact row on poly."""
    low = min([rect.y1 for rect in rects if rect.y1 <= y] + [y - POLY_HALF])
    high = max([rect.y0 for rect in rects if rect.y0 >= y] + [y + POLY_HALF])
    return [("poly", Rect(rects[0].x0, low, rects[0].x1, high), net)]


def place_contacts(cell, width, groups, slots, columns, channel, plan, pins):
    """A poly contact for each group of same-net strips, where its li1 pad leaves other nets' columns free.

    slots holds the x of every contact column and gate; a contact may sit over any of them next to its group."""
    y = channel.contact
    edge = RULES["poly.2"] // 2
    blocking = PAD_LI[0] + RULES["li.3"] + LI_HALF
    centres = site_centres(width)
    rows = {}
    for net, _, row in columns:
        rows.setdefault(net, set()).add(row)
    contacted = {group.net for group in groups}
    crossing = {net for net, found in rows.items() if len(found) > 1 or net in contacted}
    for group in groups:
        first, last = group.strips[0][0].centre[0], group.strips[-1][0].centre[0]
        candidates = []
        steps = range(first - SITE_WIDTH, last + SITE_WIDTH + 1, 3 * GRID)
        for x in sorted(set(slots) | set(steps)):
            if x < first - SITE_WIDTH or x > last + SITE_WIDTH:
                continue
            if x - PAD_POLY[0] < edge or x + PAD_POLY[0] > width - edge:
                continue
            if x - PAD_LI[0] < RULES["li.3"] // 2 or x + PAD_LI[0] > width - RULES["li.3"] // 2:
                continue
            items = contact_shapes(group.net, x, y) + bar_shapes(group, x, y)
            if not plan.fits(items):
                continue
            blockers = sum(1 for net, column, _ in columns
                           if net != group.net and net in crossing and abs(column - x) < blocking)
            if blockers:
                continue
            pin_misfit = group.net in pins and not any(abs(x - centre) <= PAD_LI[0] - LI_HALF for centre in centres)
            candidates.append((pin_misfit, abs(2 * x - first - last), x, items))
        if not candidates:
            near = [column for net, column, _ in columns
                    if net != group.net and net in crossing and first - blocking - SITE_WIDTH < column < last + blocking + SITE_WIDTH]
            sides = [(rects[0].centre[0], any(column < rects[0].centre[0] for column in near),
                      any(column > rects[0].centre[0] for column in near)) for rects in group.strips]
            raise ContactRoom(f"{cell}: no room for a poly contact of net {group.net} at x = {first} nm", sides)
        _, _, x, items = min(candidates, key=lambda candidate: candidate[:3])
        group.contact = x
        plan.add(items)


def bar_shapes(group, x, y):
    """Poly along the contact row joining the strips of a group and its contact, where the pad alone does not.

    The bar is as tall as the contact's pad, so that pad, bar and strips leave no notch between them."""
    xs = [rects[0].x0 for rects in group.strips] + [rects[0].x1 for rects in group.strips]
    x0, x1 = min(xs + [x - PAD_POLY[0]]), max(xs + [x + PAD_POLY[0]])
    if (x0, x1) == (x - PAD_POLY[0], x + PAD_POLY[0]):
        return []
    return [("poly", Rect(x0, y - PAD_POLY[1], x1, y + PAD_POLY[1]), group.net)]


def site_centres(width):
    return [SITE_WIDTH // 2 + k * SITE_WIDTH for k in range(width // SITE_WIDTH)]


def by_net(terminals):
    nets = {}
    for terminal in terminals:
        nets.setdefault(terminal.net, []).append(terminal)
    return nets


def terminal_half(terminal, channel):
    return PAD_LI[0] if terminal.level == channel.contact and terminal.level not in (channel.n_level, channel.p_level) else LI_HALF


def li_route(net, terminals, y, channel):
    """Trunk on track y and a branch from each terminal to it, all on li1."""
    x0 = min(t.x - terminal_half(t, channel) for t in terminals)
    x1 = max(t.x + terminal_half(t, channel) for t in terminals)
    items = [("li1", Rect(x0, y - LI_HALF, x1, y + LI_HALF), net)]
    for t in terminals:
        if t.level != y:
            items.append(("li1", Rect(t.x - LI_HALF, min(t.level, y) - LI_HALF, t.x + LI_HALF, max(t.level, y) + LI_HALF), net))
    return items


def metal_route(net, terminals, y, plan):
    """Trunk on met1 at y; each terminal reaches it through an li1 branch where that fits, or else through an
    mcon on its own li1 and a met1 riser."""
    items = []
    for t in terminals:
        via = [("mcon", centred(t.x, y, MCON, MCON), net),
               ("met1", Rect(t.x - MCON_METAL[0], y - MCON_METAL[1], t.x + MCON_METAL[0], y + MCON_METAL[1]), net)]
        cuts = [rect for other, rect in plan.shapes["mcon"] if other == net] + [rect for layer, rect, _ in items if layer == "mcon"]
        if any(gap(rect, via[0][1]) < RULES["ct.2"] for rect in cuts):
            # another segment of the net already has its cut here
            items.append(via[1])
            continue
        if t.level != y:
            branch = ("li1", Rect(t.x - LI_HALF, min(t.level, y) - LI_HALF, t.x + LI_HALF, max(t.level, y) + LI_HALF), net)
            if plan.fits(items + [branch] + via):
                items += [branch] + via
                continue
            items += [("mcon", centred(t.x, t.level, MCON, MCON), net),
                      ("met1", Rect(t.x - MCON_METAL[0], t.level - MCON_METAL[1], t.x + MCON_METAL[0], t.level + MCON_METAL[1]), net),
                      ("met1", Rect(t.x - RULES["m1.1"] // 2, min(t.level, y), t.x + RULES["m1.1"] // 2, max(t.level, y)), net),
                      via[1]]
            continue
        items += via
    x0 = min(t.x for t in terminals) - MCON_METAL[0]
    x1 = max(t.x for t in terminals) + MCON_METAL[0]
    items.append(("met1", Rect(x0, y - RULES["m1.1"] // 2, x1, y + RULES["m1.1"] // 2), net))
    return items


def segments(nets):
    """Each net split at its terminals into two-terminal segments, left to right, so that each may take its own track."""
    parts = {}
    for net, terminals in sorted(nets.items()):
        ordered = sorted(terminals, key=lambda t: (t.x, t.level))
        for index, pair in enumerate(zip(ordered, ordered[1:])):
            parts[(net, index)] = list(pair)
    return parts


def constraint_graph(parts, channel):
    """Edges (upper, lower): a column terminal reaching over another net's segment forces the order of their tracks."""
    reach = RULES["li.3"] + LI_HALF
    bounds = {key: (min(t.x for t in ts) - LI_HALF, max(t.x for t in ts) + LI_HALF) for key, ts in parts.items()}
    edges = set()
    for key, terminals in parts.items():
        for other, (x0, x1) in bounds.items():
            if other[0] == key[0]:
                continue
            for t in terminals:
                if t.x + reach <= x0 or t.x - reach >= x1:
                    continue
                if t.level >= channel.p_level:
                    edges.add((key, other))
                elif t.level <= channel.n_level:
                    edges.add((other, key))
    return edges


def cycles(keys, edges):
    """Segments that lie on a cycle of the constraint graph."""
    successors = {key: {b for a, b in edges if a == key} for key in keys}
    on_cycle = set()
    for start in keys:
        seen, stack = set(), list(successors[start])
        while stack:
            key = stack.pop()
            if key == start:
                on_cycle.add(start)
                break
            if key not in seen:
                seen.add(key)
                stack.extend(successors[key])
    return sorted(on_cycle)


def break_cycles(parts, edges, channel):
    """Nets to lift onto met1, whole, until the constraint graph has no cycle.

    The net with most poly contacts in the remaining cycles goes first, since an mcon on each pad reaches a met1
    trunk with nothing to cross, and among equals the one on most edges within those cycles."""
    lifted = []
    remaining = set(edges)
    while True:
        looped = set(cycles(parts, remaining))
        if not looped:
            return lifted
        nets = sorted({net for net, _ in looped})
        pads = {net: len({t for key in parts if key[0] == net for t in parts[key] if t.level == channel.contact}) for net in nets}
        degree = {net: sum(1 for a, b in remaining if a in looped and b in looped and net in (a[0], b[0])) for net in nets}
        net = max(nets, key=lambda net: (pads[net], degree[net]))
        lifted.append(net)
        remaining = {(a, b) for a, b in remaining if net not in (a[0], b[0])}


def route(cell, width, columns, gates, pins, drawn=(), rails=("VSS", "VDDL", "VDDH"), channel=None):
    """Connect the terminals of one cell.

    columns holds (net, x, row) for each contact column, gates (net, rect) for each gate, pins the nets that
    need a pin, and drawn (net, layer, rect) the shapes already in the cell.  Nothing is returned but a whole
    routing: any net that cannot be finished raises RoutingError."""
    channel = channel or standard_channel()

    # shapes already drawn
    for net, x, row in columns:
        if row not in ("n", "p"):
            raise RoutingError(f"{cell}: column of net {net} at x = {x} nm is in no row")
    plan = Plan(cell, width)
    plan.add([(layer, rect, net) for net, layer, rect in drawn if layer in LIMITS])
    plan.add([("poly", rect, net) for net, rect in gates])
    fixed = {layer: len(shapes) for layer, shapes in plan.shapes.items()}
    signals = [(net, x, row) for net, x, row in columns if net not in rails]

    # contacts
    strips = strips_of(cell, gates)
    for net, rects in strips:
        plan.add(strip_poly(net, rects, channel.contact))
    groups = group_strips(strips)
    slots = sorted({x for _, x, _ in columns} | {rects[0].centre[0] for _, rects in strips})
    place_contacts(cell, width, groups, slots, signals, channel, plan, pins)

    # segments
    terminals = [Terminal(net, x, channel.n_level if row == "n" else channel.p_level) for net, x, row in signals]
    terminals += [Terminal(group.net, group.contact, channel.contact) for group in groups]
    result = Routing()
    routed = {net: ts for net, ts in by_net(terminals).items() if len(ts) > 1}
    parts = segments(routed)

    # constraints and cycles
    edges = constraint_graph(parts, channel)
    looped = cycles(parts, edges)
    looped_nets = sorted({net for net, _ in looped})
    if looped and not channel.metal_tracks:
        raise RoutingError(f"{cell}: cyclic vertical constraint between nets {', '.join(looped_nets)}")
    lifted = break_cycles(parts, edges, channel)
    edges = {(a, b) for a, b in edges if a[0] not in lifted and b[0] not in lifted}

    # left-edge on li1
    by_left = lambda key: (min(t.x for t in parts[key]), key)
    waiting = sorted((key for key in parts if key[0] not in lifted), key=by_left)
    above = {key: {a for a, b in edges if b == key} for key in parts}
    for y in sorted(channel.li_tracks, reverse=True):
        done_before = set(result.tracks)
        for key in list(waiting):
            if not above[key] <= done_before:
                continue
            items = li_route(key[0], parts[key], y, channel)
            if plan.fits(items):
                plan.add(items)
                result.tracks[key] = y
                waiting.remove(key)

    # met1 trunks
    for key in waiting:
        if key[0] not in lifted:
            lifted.append(key[0])
    for net in lifted:
        order = sorted(channel.metal_tracks, key=lambda y: (sum(1 for t in routed[net] if t.level != y), abs(y - channel.contact)))
        for y in order:
            items = metal_route(net, routed[net], y, plan)
            if plan.fits(items):
                plan.add(items)
                result.tracks[(net, "met1")] = y
                result.metal.append(net)
                break
        else:
            if any(net == key[0] for key in looped):
                raise RoutingError(f"{cell}: cyclic vertical constraint between nets {', '.join(looped_nets)}, "
                                   f"and no met1 track takes net {net}")
            raise RoutingError(f"{cell}: no track left for net {net}")

    # pins
    for net in pins:
        result.pins[net] = place_pin(cell, width, net, plan)

    # check
    check_spacing(cell, width, plan)
    for layer, shapes in plan.shapes.items():
        result.shapes += [(layer, rect, net) for net, rect in shapes[fixed[layer]:]]
    return result


def place_pin(cell, width, net, plan):
    """Pin rectangle centred on a site centre, inside the net's li1 where it can be, otherwise widening one of its shapes."""
    own = [rect for other, rect in plan.shapes["li1"] if other == net]
    if not own:
        raise RoutingError(f"{cell}: pin {net} has no li1 to sit on")
    candidates = []
    metal = [rect for _, rect in plan.shapes["met1"]]
    for rect in own:
        for centre in site_centres(width):
            half = max(LI_HALF, centre - rect.x0, rect.x1 - centre) if not (
                rect.x0 + LI_HALF <= centre <= rect.x1 - LI_HALF) else LI_HALF
            if half > SITE_WIDTH:
                continue
            pin = Rect(centre - half, rect.y0, centre + half, rect.y1)
            if pin.x0 < RULES["li.3"] // 2 or pin.x1 > width - RULES["li.3"] // 2:
                continue
            extra = pin.width * pin.height - (min(pin.x1, rect.x1) - max(pin.x0, rect.x0)) * rect.height
            if extra and not plan.clear("li1", pin, net):
                continue
            covered = any(m.x0 <= pin.x0 and pin.x1 <= m.x1 and m.y0 <= pin.y0 and pin.y1 <= m.y1 for m in metal)
            candidates.append((covered, extra, -pin.height, centre, pin))
    if not candidates:
        raise RoutingError(f"{cell}: no room for pin {net} on a site centre")
    pin = min(candidates, key=lambda candidate: candidate[:4])[-1]
    if pin not in own:
        plan.add([("li1", pin, net)])
    return pin


def bridged(a, b, shapes):
    """Whether shapes of the same net fill the whole gap between a and b, so that the two form one polygon without a notch."""
    if a.x1 <= b.x0 or b.x1 <= a.x0:
        x0, x1 = min(a.x1, b.x1), max(a.x0, b.x0)
        y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
    else:
        x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
        y0, y1 = min(a.y1, b.y1), max(a.y0, b.y0)
    if x1 <= x0 or y1 <= y0:
        return joined(a, b, shapes)
    return covered(Rect(x0, y0, x1, y1), shapes)


def joined(a, b, shapes):
    """Whether a chain of touching shapes leads from a to b; two corners of one polygon face each other only diagonally."""
    reached, frontier = [a], [a]
    while frontier:
        current = frontier.pop()
        for shape in shapes:
            if shape not in reached and gap(shape, current) == 0:
                if shape == b:
                    return True
                reached.append(shape)
                frontier.append(shape)
    return False


def check_spacing(cell, width, plan):
    """Width, area, spacing and side clearance of every routed shape; a failure names the layer, the nets and the place."""
    for layer, shapes in plan.shapes.items():
        limits = LIMITS[layer]
        if layer in ("licon", "mcon"):
            for index, (net, rect) in enumerate(shapes):
                for _, other in shapes[:index]:
                    if rect != other and gap(rect, other) == 0:
                        raise RoutingError(f"{cell}: {layer} cuts at {rect.centre} and {other.centre} nm overlap")
        for net, rect in shapes:
            if min(rect.width, rect.height) < limits["width"]:
                raise RoutingError(f"{cell}: {layer} of net {net} at {rect.centre} nm is under the {limits['width']} nm width")
        for index, (net, rect) in enumerate(shapes):
            for other_net, other in shapes[:index]:
                distance = gap(rect, other)
                if other_net != net and distance < limits["space"]:
                    raise RoutingError(f"{cell}: {layer} of nets {other_net} and {net} at {rect.centre} nm "
                                       f"{'touch' if distance == 0 else 'sit closer than ' + str(limits['space']) + ' nm'}")
                if other_net == net and 0 < distance < limits["space"] and not bridged(rect, other, [
                        shape for shape_net, shape in shapes if shape_net == net]):
                    raise RoutingError(f"{cell}: {layer} of net {net} at {rect.centre} nm leaves a gap under {limits['space']} nm")
    for layer in ("li1", "poly", "met1"):
        side = LIMITS[layer]["space"] // 2
        for net, rect in plan.shapes[layer]:
            if rect.x1 <= 0 or rect.x0 >= width or rect.x0 == 0 and rect.x1 == width:
                continue
            if rect.x0 < side or rect.x1 > width - side:
                raise RoutingError(f"{cell}: {layer} of net {net} at {rect.centre} nm is within {side} nm of the cell's side")
    nets = {}
    for layer in ("li1", "met1"):
        for net, rect in plan.shapes[layer]:
            nets.setdefault((layer, net), []).append(rect)
    for (layer, net), rects in nets.items():
        for rect in rects:
            if rect.width * rect.height >= LIMITS[layer]["area"]:
                continue
            if not any(other is not rect and gap(rect, other) == 0 for other in rects):
                raise RoutingError(f"{cell}: {layer} of net {net} at {rect.centre} nm is under the {LIMITS[layer]['area']} nm2 area")
