from dataclasses import dataclass, field

from bulvgen.errors import InputError
from bulvgen.geometry import Rect, centred
from bulvgen.template import (
    DEVICE_KINDS, GRID, HEIGHT, N_FINGER_MAX, N_ROW_BOTTOM, N_TRACK, P_FINGER_MAX, P_ROW_TOP, P_TRACK, RAIL_LI_WIDTH,
    RULES,
)

LICON = RULES["licon.1"]
MCON = RULES["ct.1"]

# li1 of inner nets keeps its spacing from the li1 under each rail
INNER_LI_BOTTOM = RAIL_LI_WIDTH // 2 + RULES["li.3"]
INNER_LI_TOP = HEIGHT - INNER_LI_BOTTOM


def contact_pitch(length):
    """Distance between the contact columns on either side of one gate."""
    return 2 * (LICON // 2 + RULES["licon.11"]) + length


def licon_stack(x, y0, y1, pitch=LICON + RULES["licon.2"]):
    """Licons centred at x, as many as fit between y0 and y1, centred in that window."""
    if y1 - y0 < LICON:
        raise InputError(f"no room for a licon between y = {y0} and {y1} nm")
    count = (y1 - y0 - LICON) // pitch + 1
    span = LICON + (count - 1) * pitch
    bottom = y0 + (y1 - y0 - span) // 2
    bottom -= bottom % GRID
    return [centred(x, bottom + LICON // 2 + k * pitch, LICON, LICON) for k in range(count)]


@dataclass
class Column:
    net: str
    x: int
    licons: list
    li: Rect


@dataclass
class Fet:
    kind: str
    w: int
    l: int
    fingers: int
    row: str
    diff: Rect
    gates: list
    columns: list
    shapes: list = field(default_factory=list)


def check_size(kind, w, l, fingers):
    if kind not in DEVICE_KINDS:
        raise InputError(f"unknown device kind {kind}")
    for name, value in (("width", w), ("length", l)):
        if not isinstance(value, int) or value <= 0:
            raise InputError(f"{kind}: {name} {value!r} nm is not a positive whole number")
        if value % GRID:
            raise InputError(f"{kind}: {name} {value} nm is off the {GRID} nm grid")
    if not isinstance(fingers, int) or fingers < 1:
        raise InputError(f"{kind}: finger count {fingers!r} is not a positive whole number")
    limits = DEVICE_KINDS[kind]
    if w < limits["min_w"] or l < limits["min_l"]:
        raise InputError(f"{kind}: W = {w} nm, L = {l} nm is below the model's least size")
    row_limit = N_FINGER_MAX if limits["type"] == "n" else P_FINGER_MAX
    if w > row_limit:
        raise InputError(f"{kind}: finger width {w} nm exceeds the row's {row_limit} nm; fold it into more fingers")


def fet(kind, w, l, fingers, x, nets, rails=("VSS", "VDDL", "VDDH")):
    """One FET of any finger count in its diffusion row, first contact column centred at x.

    nets names the contact columns left to right, fingers + 1 of them."""
    check_size(kind, w, l, fingers)
    if len(nets) != fingers + 1:
        raise InputError(f"{kind}: {fingers} fingers need {fingers + 1} column nets, got {len(nets)}")
    pitch = contact_pitch(l)
    return strip(kind, w, l, [x + k * pitch for k in range(fingers + 1)], nets, rails)


def strip(kind, w, l, xs, nets, rails=("VSS", "VDDL", "VDDH"), gate_xs=None):
    """A run of gates on one diffusion, with a contact column at each x of xs and a gate between each pair,
    centred unless gate_xs places it.

    Columns of rail nets reach their rail on li1.  Every column keeps its licons on the far side of the row's
    own routing track, and the li1 of other columns reaches that track, so the channel stays clear."""
    check_size(kind, w, l, max(len(xs) - 1, 1))
    if len(nets) != len(xs) or len(xs) < 2:
        raise InputError(f"{kind}: {len(xs)} columns with {len(nets)} nets; a strip needs two columns or more and a net for each")
    for x in xs:
        if x % GRID:
            raise InputError(f"{kind}: x = {x} nm is off the {GRID} nm grid")
    if gate_xs is None:
        gate_xs = [(left + right) // 2 for left, right in zip(xs, xs[1:])]
    if len(gate_xs) != len(xs) - 1:
        raise InputError(f"{kind}: {len(xs)} columns need {len(xs) - 1} gates, got {len(gate_xs)}")
    least = contact_pitch(l) // 2
    for left, gate_x, right in zip(xs, gate_xs, xs[1:]):
        if gate_x - left < least or right - gate_x < least:
            raise InputError(f"{kind}: gate at {gate_x} nm is closer than {least} nm to the columns at {left} and {right} nm")
    row = DEVICE_KINDS[kind]["type"]
    if row == "n":
        y0, y1 = N_ROW_BOTTOM, N_ROW_BOTTOM + w
    else:
        y0, y1 = P_ROW_TOP - w, P_ROW_TOP
    edge = LICON // 2 + RULES["licon.5a"]
    diff = Rect(xs[0] - edge, y0, xs[-1] + edge, y1)
    shapes = [("diff", diff)]

    gates = []
    for gate_x in gate_xs:
        gate_x0 = gate_x - l // 2
        gate_x0 -= gate_x0 % GRID
        gate = Rect(gate_x0, y0 - RULES["poly.8"], gate_x0 + l, y1 + RULES["poly.8"])
        gates.append(gate)
        shapes.append(("poly", gate))

    columns = []
    enclosure = RULES["licon.5c"]
    li_extra = RULES["li.5"]
    for net, column_x in zip(nets, xs):
        window_bottom, window_top = y0 + enclosure, y1 - enclosure
        if row == "n":
            window_top = min(window_top, N_TRACK + MCON // 2 - li_extra)
        else:
            window_bottom = max(window_bottom, P_TRACK - MCON // 2 + li_extra)
        if net not in rails:
            window_bottom = max(window_bottom, INNER_LI_BOTTOM + li_extra)
            window_top = min(window_top, INNER_LI_TOP - li_extra)
        if window_top - window_bottom < LICON:
            raise InputError(f"{kind}: no room for a licon in a {w} nm finger")
        licons = licon_stack(column_x, window_bottom, window_top)
        li = Rect(column_x - LICON // 2, licons[0].y0 - li_extra, column_x + LICON - LICON // 2, licons[-1].y1 + li_extra)
        if net in rails:
            li = Rect(li.x0, li.y0, li.x1, HEIGHT) if row == "p" else Rect(li.x0, 0, li.x1, li.y1)
        elif row == "n":
            li = Rect(li.x0, li.y0, li.x1, max(li.y1, N_TRACK + MCON // 2))
        else:
            li = Rect(li.x0, min(li.y0, P_TRACK - MCON // 2), li.x1, li.y1)
        shapes.extend(("licon", licon) for licon in licons)
        shapes.append(("li1", li))
        columns.append(Column(net, column_x, licons, li))

    implant = "nsdm" if row == "n" else "psdm"
    shapes.append((implant, diff.grown(RULES["nsd.5a"])))
    threshold = DEVICE_KINDS[kind]["threshold"]
    if threshold:
        enclosure = RULES["lvtn.4b"] if threshold == "lvtn" else RULES["hvtp.4"]
        around = Rect(gates[0].x0, y0, gates[-1].x1, y1).grown(enclosure)
        shapes.append((threshold, around))
    return Fet(kind, w, l, len(xs) - 1, row, diff, gates, columns, shapes)


def poly_contact(x, y):
    """Licon on a poly pad, with its npc and an li1 pad; the li1 and poly reach past the licon vertically."""
    licon = centred(x, y, LICON, LICON)
    pad = licon.grown(RULES["licon.8"], RULES["licon.8a"])
    li = licon.grown(0, RULES["li.5"])
    npc = licon.grown(RULES["licon.15"])
    return licon, [("licon", licon), ("poly", pad), ("li1", li), ("npc", npc)]


def mcon(x, y):
    """Mcon with its li1 and met1 landing, met1 reaching past it horizontally."""
    cut = centred(x, y, MCON, MCON)
    return [("mcon", cut), ("li1", cut), ("met1", cut.grown(RULES["m1.5"], RULES["m1.4"]))]


def tap(kind, rect):
    """A tap: kind 'n' ties an nwell, 'p' the substrate. Its licons run along the longer side,
    with the tap's one-direction enclosure at both ends."""
    if kind not in ("n", "p"):
        raise InputError(f"unknown tap kind {kind!r}")
    if rect.width * rect.height < RULES["psd.10b"]:
        raise InputError(f"tap {rect} is under the kit's least tap area")
    if min(rect.width, rect.height) < LICON:
        raise InputError(f"tap {rect} is narrower than a licon")
    end = RULES["licon.7"]
    if rect.width >= rect.height:
        row = licon_stack(0, rect.x0 + end, rect.x1 - end)
        y = rect.centre[1]
        licons = [centred(licon.centre[1], y, LICON, LICON) for licon in row]
    else:
        licons = licon_stack(rect.centre[0], rect.y0 + end, rect.y1 - end)
    implant = "nsdm" if kind == "n" else "psdm"
    shapes = [("tap", rect), (implant, rect.grown(RULES["nsd.5a"]))]
    shapes.extend(("licon", licon) for licon in licons)
    return licons, shapes
