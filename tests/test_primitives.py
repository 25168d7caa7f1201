import pytest

from bulvgen import primitives
from bulvgen.errors import InputError
from bulvgen.geometry import Rect
from bulvgen.primitives import contact_pitch, fet
from bulvgen.template import DEVICE_KINDS, GRID, LOW_NFET, LOW_PFET, N_FINGER_MAX, P_FINGER_MAX, RULES, on_grid

X = 260

SIZES = [
    (kind, w)
    for kind, limits in DEVICE_KINDS.items()
    for w in ((420, 525, 630) if limits["type"] == "p" else (420,))
]


def column_nets(kind, fingers):
    rail = "VSS" if DEVICE_KINDS[kind]["type"] == "n" else "VDDL"
    return [rail if k % 2 == 0 else "Y" for k in range(fingers + 1)]


def assert_on_grid(shapes):
    for layer, rect in shapes:
        assert all(on_grid(value) for value in (rect.x0, rect.y0, rect.x1, rect.y1)), (layer, rect)


@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
@pytest.mark.parametrize("kind, w", SIZES)
@pytest.mark.parametrize("l", [150, 180])
def test_fet_geometry(kind, w, l, fingers):
    device = fet(kind, w, l, fingers, X, column_nets(kind, fingers))
    assert_on_grid(device.shapes)

    assert len(device.gates) == fingers
    assert all(gate.width == l for gate in device.gates)

    licons = [rect for layer, rect in device.shapes if layer == "licon"]
    assert len(device.columns) == fingers + 1
    assert len({licon.centre[0] for licon in licons}) == fingers + 1

    columns = [column.x for column in device.columns]
    assert {b - a for a, b in zip(columns, columns[1:])} == {contact_pitch(l)}
    assert contact_pitch(l) == 2 * (RULES["licon.1"] // 2 + RULES["licon.11"]) + l

    diff = device.diff
    assert diff.height == w
    for licon in licons:
        assert min(licon.x0 - diff.x0, diff.x1 - licon.x1) >= RULES["licon.5a"]
        assert min(licon.y0 - diff.y0, diff.y1 - licon.y1) >= RULES["licon.5c"]
        assert all(abs(licon.centre[0] - gate.centre[0]) - (licon.width + l) // 2 >= RULES["licon.11"]
                   for gate in device.gates)


def test_fet_odd_grid_length():
    device = fet(LOW_NFET, 420, 155, 1, X, ["VSS", "Y"])
    assert device.gates[0].width == 155


def test_poly_contact_on_grid():
    licon, shapes = primitives.poly_contact(1135, 1100)
    assert_on_grid(shapes)

    pad = next(rect for layer, rect in shapes if layer == "poly")
    assert licon.x0 - pad.x0 == RULES["licon.8"]
    assert licon.y0 - pad.y0 == RULES["licon.8a"]


def test_mcon_on_grid():
    shapes = primitives.mcon(230, 0)
    assert_on_grid(shapes)

    cut = next(rect for layer, rect in shapes if layer == "mcon")
    metal = next(rect for layer, rect in shapes if layer == "met1")
    assert cut.width == RULES["ct.1"]
    assert (cut.x0 - metal.x0, cut.y0 - metal.y0) == (RULES["m1.5"], RULES["m1.4"])


@pytest.mark.parametrize("kind, rect", [("p", Rect(145, 315, 775, 595)), ("n", Rect(145, 1605, 775, 2065))])
def test_tap_on_grid(kind, rect):
    licons, shapes = primitives.tap(kind, rect)
    assert_on_grid(shapes)

    assert licons
    for licon in licons:
        assert rect.x0 <= licon.x0 and licon.x1 <= rect.x1
        assert rect.y0 <= licon.y0 and licon.y1 <= rect.y1


@pytest.mark.parametrize("w", [423, 0, -420])
def test_fet_refuses_bad_width(w):
    with pytest.raises(InputError):
        fet(LOW_PFET, w, 150, 1, X, ["VDDL", "Y"])


@pytest.mark.parametrize("kind, limit", [(LOW_NFET, N_FINGER_MAX), (LOW_PFET, P_FINGER_MAX)])
def test_fet_row_limit(kind, limit):
    nets = column_nets(kind, 1)
    assert fet(kind, limit, 150, 1, X, nets).diff.height == limit
    with pytest.raises(InputError):
        fet(kind, limit + GRID, 150, 1, X, nets)


@pytest.mark.parametrize("kind", sorted(DEVICE_KINDS))
def test_fet_least_size(kind):
    least_w, least_l = DEVICE_KINDS[kind]["min_w"], DEVICE_KINDS[kind]["min_l"]
    nets = column_nets(kind, 1)

    fet(kind, least_w, least_l, 1, X, nets)
    with pytest.raises(InputError):
        fet(kind, least_w - GRID, least_l, 1, X, nets)
    with pytest.raises(InputError):
        fet(kind, least_w, least_l - GRID, 1, X, nets)


def test_fet_finger_count():
    assert len(fet(LOW_NFET, 420, 150, 1, X, ["VSS", "Y"]).gates) == 1
    with pytest.raises(InputError):
        fet(LOW_NFET, 420, 150, 0, X, ["VSS"])


def test_fet_unknown_kind():
    with pytest.raises(InputError, match="g5v0d10v5"):
        fet("sky130_fd_pr__nfet_g5v0d10v5", 420, 150, 1, X, ["VSS", "Y"])


@pytest.mark.parametrize("fingers", [1, 2, 4])
def test_fet_column_net_count(fingers):
    nets = column_nets(LOW_PFET, fingers)

    assert len(fet(LOW_PFET, 630, 150, fingers, X, nets).columns) == fingers + 1
    with pytest.raises(InputError):
        fet(LOW_PFET, 630, 150, fingers, X, nets[:-1])
    with pytest.raises(InputError):
        fet(LOW_PFET, 630, 150, fingers, X, nets + ["Y"])


def test_fet_off_grid_position():
    fet(LOW_NFET, 420, 150, 1, X + GRID, ["VSS", "Y"])
    with pytest.raises(InputError):
        fet(LOW_NFET, 420, 150, 1, X + 2, ["VSS", "Y"])


def test_tap_least_area():
    assert 415 * 170 >= RULES["psd.10b"] > 410 * 170

    primitives.tap("p", Rect(0, 0, 415, 170))
    with pytest.raises(InputError, match="area"):
        primitives.tap("p", Rect(0, 0, 410, 170))


def test_tap_narrower_than_licon():
    primitives.tap("n", Rect(0, 0, 170, 500))
    with pytest.raises(InputError, match="narrower"):
        primitives.tap("n", Rect(0, 0, 165, 500))


def test_tap_unknown_kind():
    with pytest.raises(InputError):
        primitives.tap("x", Rect(0, 0, 630, 280))
