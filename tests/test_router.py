import pytest

from bulvgen import cells, layout, primitives, router
from bulvgen.layout import Device
from bulvgen.contacts import covered
from bulvgen.errors import InputError
from bulvgen.geometry import Drawing, Rect
from bulvgen.router import Channel, Plan, RoutingError, Terminal, check_spacing
from bulvgen.template import HEIGHT, LOW_NFET, LOW_PFET, SITE_WIDTH

WIDTH = 2760
STANDARD = router.standard_channel()
LI_ONLY = Channel(STANDARD.li_tracks, STANDARD.contact, ())


def on_site_centre(rect):
    return (rect.centre[0] - SITE_WIDTH // 2) % SITE_WIDTH == 0


def n_gate(x):
    return primitives.strip(LOW_NFET, 420, 150, [x - 215, x + 215], ["VSS", "VSS"]).gates[0]


def column_li(net, x, row):
    """li1 of a column from its licons to its row's track, as primitives.strip draws it."""
    return (net, "li1", Rect(x - 85, 260, x + 85, 595) if row == "n" else Rect(x - 85, 1785, x + 85, 2120))


def nand2():
    devices = {
        "MNA": Device(LOW_NFET, "A", ("VSS", "M"), 420),
        "MNB": Device(LOW_NFET, "B", ("M", "Y"), 420),
        "MPA": Device(LOW_PFET, "A", ("VDDL", "Y"), 420),
        "MPB": Device(LOW_PFET, "B", ("Y", "VDDL"), 420),
    }
    strips = [("n", 0, ["VSS", "MNA", "M", "MNB", "Y"]), ("p", 0, ["VDDL", "MPA", "Y", "MPB", "VDDL"])]
    return layout.draw_cell("t_nand2", 4, devices, strips, [("A", "INPUT"), ("B", "INPUT"), ("Y", "OUTPUT")])


def buffer():
    devices = {
        "MN0": Device(LOW_NFET, "A", ("X", "VSS"), 420),
        "MN1": Device(LOW_NFET, "X", ("VSS", "Y"), 420),
        "MP0": Device(LOW_PFET, "A", ("X", "VDDL"), 420),
        "MP1": Device(LOW_PFET, "X", ("VDDL", "Y"), 420),
    }
    strips = [("n", 0, ["X", "MN0", "VSS", "MN1", "Y"]), ("p", 0, ["X", "MP0", "VDDL", "MP1", "Y"])]
    return layout.draw_cell("t_buffer", 5, devices, strips, [("A", "INPUT"), ("Y", "OUTPUT")])


# small cells

@pytest.mark.parametrize("fingers", [1, 2])
def test_inverter_routes_on_li1(fingers):
    cell = cells.inverter("t_inv", 420, fingers, 420, fingers, sites=3)

    assert cell.routing.metal == []
    assert sorted(cell.routing.pins) == ["A", "Y"]
    assert all(on_site_centre(rect) for rect in cell.routing.pins.values())


@pytest.mark.parametrize("build", [nand2, buffer])
def test_two_stage_cells_route(build):
    cell = build()

    assert cell.routing.metal == []
    assert all(on_site_centre(rect) for rect in cell.routing.pins.values())


# cyclic vertical constraint

def dogleg(upper, lower):
    """Each net's p column stands over the other's span."""
    return [(upper, 1000, "p"), (upper, 2000, "n"), (lower, 1500, "p"), (lower, 500, "n")]


def parts_of(columns):
    levels = {"n": STANDARD.n_level, "p": STANDARD.p_level}
    return router.segments(router.by_net([Terminal(net, x, levels[row]) for net, x, row in columns]))


@pytest.mark.parametrize("upper, lower", [("X", "Y"), ("Y", "X")])
def test_constraint_graph_finds_cycle(upper, lower):
    parts = parts_of(dogleg(upper, lower))
    edges = router.constraint_graph(parts, STANDARD)

    assert edges == {((upper, 0), (lower, 0)), ((lower, 0), (upper, 0))}
    assert router.cycles(parts, edges) == [("X", 0), ("Y", 0)]


def test_constraint_graph_one_way_has_no_cycle():
    parts = parts_of([("A", 1000, "n"), ("A", 2000, "p"), ("B", 1500, "n"), ("B", 2500, "p")])
    edges = router.constraint_graph(parts, STANDARD)

    assert edges == {(("A", 0), ("B", 0))}
    assert router.cycles(parts, edges) == []


@pytest.mark.parametrize("upper, lower", [("X", "Y"), ("Y", "X")])
def test_cycle_without_metal_is_refused(upper, lower):
    with pytest.raises(RoutingError, match="t_cycle: cyclic vertical constraint between nets X, Y"):
        router.route("t_cycle", WIDTH, dogleg(upper, lower), [], [], channel=LI_ONLY)


def test_cycle_with_metal_lifts_one_net():
    result = router.route("t_cycle", WIDTH, dogleg("X", "Y"), [], [])

    assert result.metal == ["X"]
    assert result.tracks[("Y", 0)] in STANDARD.li_tracks


def test_lifted_net_mcons_land_on_own_li1():
    # X's p column reaches the met1 trunk by a riser, right above net Z's column li1
    columns = dogleg("X", "Y") + [("Z", 1000, "n")]
    drawn = [column_li(*column) for column in columns]
    result = router.route("t_cycle", WIDTH, columns, [], [], drawn)
    own = [rect for net, layer, rect in drawn if net == "X"] + [
        rect for layer, rect, net in result.shapes if layer == "li1" and net == "X"]

    mcons = [rect for layer, rect, net in result.shapes if layer == "mcon" and net == "X"]
    assert mcons
    assert all(covered(mcon, own) for mcon in mcons)


# tracks

def test_more_nets_than_tracks():
    columns = [("A", 1000, "n"), ("A", 2000, "p"), ("B", 1500, "n"), ("B", 2500, "p")]
    one_track = Channel((1190,), 1190, ())

    with pytest.raises(RoutingError, match="t_tracks: no track left for net B"):
        router.route("t_tracks", WIDTH * 2, columns, [], [], channel=one_track)


def test_as_many_tracks_as_nets():
    columns = [("A", 1000, "n"), ("A", 2000, "p"), ("B", 1500, "n"), ("B", 2500, "p")]
    two_tracks = Channel((850, 1530), 1190, ())

    result = router.route("t_tracks", WIDTH * 2, columns, [], [], channel=two_tracks)

    assert result.tracks == {("A", 0): 1530, ("B", 0): 850}


# grid and pins

def test_strip_refuses_column_off_grid():
    with pytest.raises(InputError, match="x = 262 nm is off the 5 nm grid"):
        primitives.strip(LOW_NFET, 420, 150, [262, 742], ["VSS", "Y"])


def test_route_refuses_column_off_grid():
    # the router checks no x itself; the first li1 drawn from the column refuses it, as a plain InputError
    with pytest.raises(InputError, match="off the 5 nm grid") as error:
        router.route("t_grid", WIDTH, [("A", 1002, "n"), ("A", 1500, "p")], [], [])

    assert not isinstance(error.value, RoutingError)


@pytest.mark.xfail(strict=True, reason="route checks no column against the 5 nm grid; a net with a single column is "
                                       "never drawn, so a column at x = 1002 nm passes")
def test_route_refuses_lone_column_off_grid():
    with pytest.raises(InputError):
        router.route("t_grid", WIDTH, [("A", 1002, "n")], [], [])


def test_pin_off_site_centre_is_refused():
    cell = Drawing("t_pin", 3 * SITE_WIDTH, HEIGHT)

    layout.signal_pin(cell, "A", Rect(145, 1105, 315, 1275), "INPUT")
    with pytest.raises(InputError, match="t_pin: pin B at x = 300 nm is not on a site centre"):
        layout.signal_pin(cell, "B", Rect(215, 1105, 385, 1275), "INPUT")


def test_pin_without_room_on_a_site_centre():
    plan = Plan("t_pin", 920)
    plan.add([("li1", Rect(500, 1105, 670, 1615), "A")])

    with pytest.raises(RoutingError, match="t_pin: no room for pin A on a site centre"):
        router.place_pin("t_pin", 920, "A", plan)


# rule check

RULE_WIDTH = 10000


def check(*items):
    plan = Plan("t_rules", RULE_WIDTH)
    plan.add(list(items))
    check_spacing("t_rules", RULE_WIDTH, plan)


@pytest.mark.parametrize("layer", sorted(router.LIMITS))
def test_spacing_between_nets(layer):
    width, space = router.LIMITS[layer]["width"], router.LIMITS[layer]["space"]
    left = (layer, Rect(4000, 700, 4000 + width, 1700), "a")

    check(left, (layer, Rect(4000 + width + space, 700, 4000 + 2 * width + space, 1700), "b"))
    with pytest.raises(RoutingError, match=f"t_rules: {layer} of nets a and b"):
        check(left, (layer, Rect(4000 + width + space - 5, 700, 4000 + 2 * width + space - 5, 1700), "b"))


@pytest.mark.parametrize("layer", sorted(router.LIMITS))
def test_least_width(layer):
    width = router.LIMITS[layer]["width"]

    check((layer, Rect(4000, 700, 4000 + width, 1700), "a"))
    with pytest.raises(RoutingError, match=f"t_rules: {layer} of net a .* under the {width} nm width"):
        check((layer, Rect(4000, 700, 4000 + width - 5, 1700), "a"))


def test_same_net_notch():
    left = ("poly", Rect(4000, 700, 4150, 1700), "a")
    right = ("poly", Rect(4250, 700, 4400, 1700), "a")

    with pytest.raises(RoutingError, match="t_rules: poly of net a .* leaves a gap under 210 nm"):
        check(left, right)
    check(left, right, ("poly", Rect(4100, 700, 4300, 1700), "a"))


def test_plan_fills_li1_notch():
    check(("li1", Rect(4000, 700, 4170, 1700), "a"), ("li1", Rect(4250, 700, 4420, 1700), "a"))


@pytest.mark.parametrize("layer", ["li1", "poly", "met1"])
def test_side_clearance(layer):
    side = router.LIMITS[layer]["space"] // 2

    check((layer, Rect(side, 700, 1000, 1700), "a"), (layer, Rect(9000, 700, RULE_WIDTH - side, 1700), "b"))
    with pytest.raises(RoutingError, match=f"t_rules: {layer} of net a .* within {side} nm of the cell's side"):
        check((layer, Rect(side - 5, 700, 1000, 1700), "a"))
    with pytest.raises(RoutingError, match=f"t_rules: {layer} of net b .* within {side} nm of the cell's side"):
        check((layer, Rect(9000, 700, RULE_WIDTH - side + 5, 1700), "b"))


@pytest.mark.parametrize("layer, width, height", [("li1", 170, 330), ("met1", 140, 595)])
def test_least_area(layer, width, height):
    area = router.LIMITS[layer]["area"]
    assert width * height >= area > width * (height - 5)

    check((layer, Rect(4000, 700, 4000 + width, 700 + height), "a"))
    with pytest.raises(RoutingError, match=f"t_rules: {layer} of net a .* under the {area} nm2 area"):
        check((layer, Rect(4000, 700, 4000 + width, 700 + height - 5), "a"))


@pytest.mark.xfail(strict=True, reason="check_spacing exempts any li1 rectangle that touches another of its net from "
                                       "the area rule, so two overlapping pieces whose union is under li.6 pass")
def test_least_area_of_joined_pieces():
    with pytest.raises(RoutingError, match="under the 56100 nm2 area"):
        check(("li1", Rect(4000, 700, 4170, 870), "a"), ("li1", Rect(4085, 700, 4255, 870), "a"))


# choices

@pytest.mark.parametrize("blocker", [None, 1080, 1680])
def test_contact_avoids_blocking_column(blocker):
    columns = [("B", blocker, "n"), ("B", blocker, "p")] if blocker else []
    result = router.route("t_contact", WIDTH, columns, [("A", n_gate(1380))], [])
    contact = next(rect.centre[0] for layer, rect, net in result.shapes if layer == "licon" and net == "A")

    reach = router.PAD_LI[0] + router.LIMITS["li1"]["space"] + router.LI_HALF
    if blocker is None:
        assert contact == 1380
    elif blocker < 1380:
        assert contact > 1380 and contact - blocker >= reach
    else:
        assert contact < 1380 and blocker - contact >= reach


@pytest.mark.parametrize("first_pads, second_pads", [(2, 3), (3, 2)])
def test_break_cycles_lifts_net_with_more_contacts(first_pads, second_pads):
    terminals = [Terminal("P", 1000 + 500 * k, STANDARD.contact) for k in range(first_pads)]
    terminals += [Terminal("Q", 1250 + 500 * k, STANDARD.contact) for k in range(second_pads)]
    parts = router.segments(router.by_net(terminals))
    edges = {(("P", 0), ("Q", 0)), (("Q", 0), ("P", 0))}

    assert router.break_cycles(parts, edges, STANDARD) == ["P" if first_pads > second_pads else "Q"]


def test_contact_pad_alone_joins_a_single_strip():
    result = router.route("t_contact", WIDTH, [], [("A", n_gate(1380))], [])
    poly = [rect for layer, rect, _ in result.shapes if layer == "poly"]

    assert len(poly) == len(set(poly))
    gate = n_gate(1380)
    group = router.Group("A", [[gate]])
    flush = gate.x0 + router.PAD_POLY[0]
    assert router.bar_shapes(group, 1380, STANDARD.contact) == []
    assert router.bar_shapes(group, flush, STANDARD.contact) == []
    bar = router.bar_shapes(group, flush + 5, STANDARD.contact)
    assert [rect.x0 for _, rect, _ in bar] == [gate.x0]


@pytest.mark.parametrize("wire, added", [(Rect(605, 425, 775, 1615), False), (Rect(645, 425, 815, 1615), True)])
def test_pin_adds_li1_only_where_it_widens_its_net(wire, added):
    plan = Plan("t_pin", 920)
    plan.add([("li1", wire, "Y")])
    pin = router.place_pin("t_pin", 920, "Y", plan)

    assert (pin == wire) != added
    assert plan.shapes["li1"] == [("Y", wire)] + ([("Y", pin)] if added else [])


# garbled input

def test_column_in_no_row():
    with pytest.raises(RoutingError, match="t_garbled: column of net A at x = 1000 nm is in no row"):
        router.route("t_garbled", WIDTH, [("A", 1000, "x"), ("A", 1500, "n")], [], [])


def test_gates_of_two_nets_on_one_strip():
    p_gate = primitives.strip(LOW_PFET, 420, 150, [1165, 1595], ["VDDL", "VDDL"]).gates[0]

    with pytest.raises(RoutingError, match="t_garbled: gates of nets A and B at x = 1380 nm"):
        router.route("t_garbled", WIDTH, [], [("B", p_gate), ("A", n_gate(1380))], [])
