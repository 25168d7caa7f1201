import dataclasses
import copy
import re

import pytest

from bulvgen import cells, contacts
from bulvgen.__main__ import main
from bulvgen.errors import InputError
from bulvgen.geometry import Drawing, Rect, centred
from bulvgen.template import HEIGHT, NWELL_TOP, RAIL_WIDTH, RULES, site_centre

LICON = RULES["licon.1"]
MCON = RULES["ct.1"]
ENCLOSURE = RULES["nsd.5a"]
PROBE_TAP = Rect(1000, 300, 1500, 700)
LABEL_PINS = {"li1.label": "li1.pin", "met1.label": "met1.pin", "nwell.label": "nwell.pin", "pwell.label": "pwell.pin"}


@pytest.fixture(scope="module")
def library():
    return {name: entry.builder() for name, entry in cells.CELLS.items()}


def with_shapes(cell, *shapes):
    changed = copy.deepcopy(cell)
    changed.extend(shapes)
    return changed


def replaced(cell, old, new):
    changed = copy.deepcopy(cell)
    changed.shapes[changed.shapes.index(old)] = new
    return changed


def moved(cell, layer, rect, dx, dy):
    return replaced(cell, (layer, rect), (layer, Rect(rect.x0 + dx, rect.y0 + dy, rect.x1 + dx, rect.y1 + dy)))


def probe(*shapes):
    cell = Drawing("probe", 4600, HEIGHT)
    cell.extend(shapes)
    return cell


def nfet_drain_licon(cell):
    row = next(diff for diff in cell.on("diff") if diff.y1 < HEIGHT // 2)
    licons = sorted((rect for rect in cell.on("licon") if contacts.covered(rect, [row])), key=lambda rect: rect.x0)
    return licons[len(licons) // 2]


def first_diffusion_licon(cell):
    diffusions = cell.on("diff")
    return next(rect for rect in cell.on("licon") if any(contacts.covered(rect, [d]) for d in diffusions))


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_library_cells_land(name, library):
    contacts.check_landing(library[name])


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_library_cells_enclose_taps_and_diffusions(name, library):
    contacts.check_implants(library[name])


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_library_pin_shapes_lie_on_their_drawing(name, library):
    contacts.check_pin_shapes(library[name])


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_every_port_label_sits_on_a_pin_shape(name, library):
    cell = library[name]
    for label in cell.labels:
        assert any(rect.x0 <= label.x <= rect.x1 and rect.y0 <= label.y <= rect.y1
                   for rect in cell.on(LABEL_PINS[label.layer])), f"{name}: label {label.text} has no pin shape under it"
    assert sorted(label.text for label in cell.labels) == sorted(port.name for port in cells.CELLS[name].ports)


def test_licon_over_field_on_rail(inverter):
    # the mcon on the VDDL rail turned into a licon: li1 and met1 above, nothing below
    cut = centred(site_centre(0), HEIGHT, LICON, LICON)
    with pytest.raises(InputError, match=r"bu_inv_1: licon at \(230, 2380\) nm does not land on diff, tap or poly"):
        contacts.check_landing(with_shapes(inverter, ("licon", cut)))


def test_licon_just_past_diffusion_edge(inverter):
    licon = first_diffusion_licon(inverter)
    diff = next(d for d in inverter.on("diff") if contacts.covered(licon, [d]))
    flush = Rect(diff.x0, licon.y0, diff.x0 + LICON, licon.y1)
    contacts.check_landing(with_shapes(inverter, ("licon", flush), ("li1", flush)))

    past = Rect(diff.x0 - 5, licon.y0, diff.x0 - 5 + LICON, licon.y1)
    with pytest.raises(InputError, match="does not land on diff, tap or poly"):
        contacts.check_landing(with_shapes(inverter, ("licon", past), ("li1", past)))


def test_licon_half_on_poly_half_on_diffusion(inverter):
    cut = centred(10200, 700, LICON, LICON)
    with pytest.raises(InputError, match=r"licon at \(10200, 700\) nm does not land"):
        contacts.check_landing(with_shapes(inverter, ("poly", Rect(10000, 500, 10200, 900)),
                                           ("diff", Rect(10200, 500, 10400, 900)), ("licon", cut),
                                           ("li1", cut.grown(50))))


def test_butting_licon_on_diffusion_and_tap(inverter):
    base = Rect(10000, 500, 10400, 900)
    cut = centred(10200, 700, LICON, LICON)
    contacts.check_landing(with_shapes(inverter, ("diff", Rect(10000, 500, 10200, 900)),
                                       ("tap", Rect(10200, 500, 10400, 900)), ("licon", cut), ("li1", base)))


def test_licon_without_li1(inverter):
    cut = centred(10200, 700, LICON, LICON)
    with pytest.raises(InputError, match=r"licon at \(10200, 700\) nm is not under li1"):
        contacts.check_landing(with_shapes(inverter, ("diff", cut.grown(100)), ("licon", cut)))


def test_mcon_without_met1(inverter):
    cut = centred(10200, 700, MCON, MCON)
    with pytest.raises(InputError, match=r"mcon at \(10200, 700\) nm is not under met1"):
        contacts.check_landing(with_shapes(inverter, ("li1", cut.grown(50)), ("mcon", cut)))


def test_mcon_just_past_li1(inverter):
    cut = centred(10200, 700, MCON, MCON)
    metal = ("met1", cut.grown(100))
    contacts.check_landing(with_shapes(inverter, ("li1", cut), metal, ("mcon", cut)))

    with pytest.raises(InputError, match=r"mcon at \(10200, 700\) nm does not land on li1"):
        contacts.check_landing(with_shapes(inverter, ("li1", Rect(cut.x0 + 5, cut.y0, cut.x1, cut.y1)), metal,
                                           ("mcon", cut)))


def test_landing_pieced_from_two_rectangles(inverter):
    cut = centred(10200, 700, MCON, MCON)
    halves = [("li1", Rect(cut.x0, cut.y0, 10200, cut.y1)), ("li1", Rect(10200, cut.y0, cut.x1, cut.y1))]
    contacts.check_landing(with_shapes(inverter, *halves, ("met1", cut.grown(100)), ("mcon", cut)))


def test_subtract_leaves_ring():
    outer = Rect(0, 0, 100, 100)
    parts = contacts.subtract(outer, Rect(25, 25, 75, 75))
    assert sum(part.width * part.height for part in parts) == 100 * 100 - 50 * 50
    assert contacts.subtract(outer, Rect(100, 0, 200, 100)) == [outer]


def test_generator_writes_nothing_for_a_bad_cut(tmp_path, monkeypatch, capsys):
    def broken():
        cell = cells.bu_inv_1()
        cell.add("licon", centred(site_centre(0), HEIGHT, LICON, LICON))
        return cell

    monkeypatch.setitem(cells.CELLS, "bu_inv_1", dataclasses.replace(cells.CELLS["bu_inv_1"], builder=broken))
    assert main(["gds", "bu_tap", "bu_inv_1", "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert "bu_inv_1" in error and "licon" in error and "(230, 2380)" in error
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("growth, gap", [(5, 50), (40, 15)])
def test_drain_licon_grown_toward_gate(inverter, growth, gap):
    # the review's mutation: Magic reads the strip off li1 as bare diffusion, so its licon.11 never sees it
    licon = nfet_drain_licon(inverter)
    gate = max((rect for rect in inverter.on("poly") if rect.x1 <= licon.x0), key=lambda rect: rect.x1)
    grown = Rect(licon.x0 - growth, licon.y0, licon.x1, licon.y1)
    assert licon.x0 - gate.x1 == RULES["licon.11"] and grown.x0 - gate.x1 == gap

    x, y = grown.centre
    with pytest.raises(InputError, match=rf"bu_inv_1: licon at \({x}, {y}\) nm is not under li1"):
        contacts.check_landing(replaced(inverter, ("licon", licon), ("licon", grown)))


def test_licon_over_substrate_under_rail_mcon(monkeypatch):
    def broken():
        cell = cells.bu_fill_2()
        pad = next(rect for rect in cell.on("mcon") if rect.centre[1] == 0)
        cell.shapes[cell.shapes.index(("li1", pad))] = ("licon", pad)
        return cell

    monkeypatch.setitem(cells.CELLS, "bu_fill_2", dataclasses.replace(cells.CELLS["bu_fill_2"], builder=broken))
    with pytest.raises(InputError, match=r"bu_fill_2: licon at \(230, 0\) nm does not land on diff, tap or poly"):
        cells.build("bu_fill_2")


def test_well_tap_enclosed_exactly_at_rule(tap_cell):
    tap = next(rect for rect in tap_cell.on("tap") if contacts.in_nwell(tap_cell, "tap", rect))
    assert contacts.covered(tap.grown(ENCLOSURE), tap_cell.on("nsdm"))
    assert not contacts.covered(tap.grown(ENCLOSURE + 5), tap_cell.on("nsdm"))
    contacts.check_implants(tap_cell)


@pytest.mark.parametrize("growth, enclosure", [(5, 120), (20, 105)])
def test_well_tap_grown_at_top(tap_cell, growth, enclosure):
    tap = next(rect for rect in tap_cell.on("tap") if contacts.in_nwell(tap_cell, "tap", rect))
    grown = Rect(tap.x0, tap.y0, tap.x1, tap.y1 + growth)
    x, y = grown.centre
    with pytest.raises(InputError, match=rf"bu_tap: nsdm encloses the tap at \({x}, {y}\) nm by {enclosure} nm, "
                                         r"under the 125 nm of nsd\.5a"):
        contacts.check_implants(replaced(tap_cell, ("tap", tap), ("tap", grown)))


def test_diffusion_near_cell_edge(inverter):
    # the implant of the cell beside it would cover the strip past the edge, but only the cell's own counts
    diff = next(rect for rect in inverter.on("diff") if rect.y1 < HEIGHT // 2)
    flush = Rect(ENCLOSURE, diff.y0, diff.x1, diff.y1)
    contacts.check_implants(replaced(inverter, ("diff", diff), ("diff", flush)))

    past = Rect(ENCLOSURE - 5, diff.y0, diff.x1, diff.y1)
    with pytest.raises(InputError, match=r"nsdm encloses the diff at \(\d+, \d+\) nm by 120 nm"):
        contacts.check_implants(replaced(inverter, ("diff", diff), ("diff", past)))


@pytest.mark.parametrize("bottom, top", [(110, 120), (120, 110)])
def test_least_enclosure_is_reported(bottom, top):
    implant = Rect(PROBE_TAP.x0 - ENCLOSURE, PROBE_TAP.y0 - bottom, PROBE_TAP.x1 + ENCLOSURE, PROBE_TAP.y1 + top)
    with pytest.raises(InputError, match=r"probe: psdm encloses the tap at \(1250, 500\) nm by 110 nm"):
        contacts.check_implants(probe(("tap", PROBE_TAP), ("psdm", implant)))


def test_enclosure_pieced_from_two_implants():
    outer = PROBE_TAP.grown(ENCLOSURE)
    halves = [("psdm", Rect(outer.x0, outer.y0, 1250, outer.y1)), ("psdm", Rect(1250, outer.y0, outer.x1, outer.y1))]
    contacts.check_implants(probe(("tap", PROBE_TAP), *halves))


def test_tap_without_implant():
    with pytest.raises(InputError, match=r"probe: tap at \(1250, 500\) nm is not wholly inside psdm"):
        contacts.check_implants(probe(("tap", PROBE_TAP)))


@pytest.mark.parametrize("layer, well, implant, other", [
    ("tap", False, "psdm", "nsdm"),
    ("tap", True, "nsdm", "psdm"),
    ("diff", False, "nsdm", "psdm"),
    ("diff", True, "psdm", "nsdm"),
])
def test_implant_follows_the_well(layer, well, implant, other):
    wells = [("nwell", PROBE_TAP.grown(500))] if well else []
    contacts.check_implants(probe(*wells, (layer, PROBE_TAP), (implant, PROBE_TAP.grown(ENCLOSURE))))
    with pytest.raises(InputError, match=rf"{layer} at \(1250, 500\) nm is not wholly inside {implant}"):
        contacts.check_implants(probe(*wells, (layer, PROBE_TAP), (other, PROBE_TAP.grown(ENCLOSURE))))


def test_tap_across_nwell_edge():
    with pytest.raises(InputError, match=r"probe: tap at \(1250, 500\) nm straddles the nwell edge"):
        contacts.check_implants(probe(("nwell", Rect(0, 500, 4600, 2000)), ("tap", PROBE_TAP),
                                      ("nsdm", PROBE_TAP.grown(ENCLOSURE))))


def test_generator_writes_nothing_for_a_short_implant(tmp_path, monkeypatch, capsys):
    def broken():
        cell = cells.bu_tap()
        tap = next(rect for rect in cell.on("tap") if rect.y0 > HEIGHT // 2)
        cell.shapes[cell.shapes.index(("tap", tap))] = ("tap", Rect(tap.x0, tap.y0, tap.x1, tap.y1 + 20))
        return cell

    monkeypatch.setitem(cells.CELLS, "bu_tap", dataclasses.replace(cells.CELLS["bu_tap"], builder=broken))
    assert main(["gds", "bu_fill_1", "bu_tap", "--out", str(tmp_path)]) == 2
    assert "bu_tap: nsdm encloses the tap" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("shift, fails", [(0, False), (5, True), (30, True)])
def test_pin_shape_moved_off_its_wire(library, shift, fails):
    cell = library["bu_dec2to4i_1"]
    pin = cell.pins["I1"]["shapes"][0][1]
    assert pin in cell.on("li1.pin") and pin in cell.on("li1")
    changed = moved(cell, "li1.pin", pin, shift, 0)
    if not fails:
        contacts.check_pin_shapes(changed)
        return
    x, y = pin.centre
    with pytest.raises(InputError, match=rf"bu_dec2to4i_1: li1\.pin at \({x + shift}, {y}\) nm is not wholly on li1"):
        contacts.check_pin_shapes(changed)


@pytest.mark.parametrize("layer, drawing, top", [("met1.pin", "met1", HEIGHT + RAIL_WIDTH // 2), ("nwell.pin", "nwell", NWELL_TOP)])
def test_supply_pin_shape_just_past_its_drawing(inverter, layer, drawing, top):
    pin = next(rect for rect in inverter.on(layer) if rect.centre[1] == HEIGHT)
    assert max(rect.y1 for rect in inverter.on(drawing)) == top
    contacts.check_pin_shapes(moved(inverter, layer, pin, 0, top - pin.y1))
    with pytest.raises(InputError, match=rf"{re.escape(layer)} at \(230, \d+\) nm is not wholly on {drawing}"):
        contacts.check_pin_shapes(moved(inverter, layer, pin, 0, top - pin.y1 + 5))


def test_pwell_pin_just_past_the_nwell(inverter):
    pin = inverter.on("pwell.pin")[0]
    bottom = min(rect.y0 for rect in inverter.on("nwell"))
    contacts.check_pin_shapes(moved(inverter, "pwell.pin", pin, 0, bottom - pin.y1))
    with pytest.raises(InputError, match=r"bu_inv_1: pwell\.pin at \(230, \d+\) nm reaches into the nwell"):
        contacts.check_pin_shapes(moved(inverter, "pwell.pin", pin, 0, bottom - pin.y1 + 5))


def test_pin_shape_without_drawing_layer(inverter):
    changed = copy.deepcopy(inverter)
    changed.shapes.append(("met2.pin", Rect(0, 0, 170, 170)))
    with pytest.raises(InputError, match=r"met2\.pin at \(85, 85\) nm has no drawing layer"):
        contacts.check_pin_shapes(changed)


def test_pin_shape_with_no_drawing_at_all():
    with pytest.raises(InputError, match=r"probe: li1\.pin at \(1250, 500\) nm is not wholly on li1"):
        contacts.check_pin_shapes(probe(("li1.pin", PROBE_TAP)))


def test_build_refuses_a_stray_pin_shape(monkeypatch):
    def broken():
        cell = cells.bu_inv_1()
        pin = cell.pins["A"]["shapes"][0][1]
        cell.shapes[cell.shapes.index(("li1.pin", pin))] = ("li1.pin", Rect(pin.x0, pin.y0 + 30, pin.x1, pin.y1 + 30))
        return cell

    monkeypatch.setitem(cells.CELLS, "bu_inv_1", dataclasses.replace(cells.CELLS["bu_inv_1"], builder=broken))
    with pytest.raises(InputError, match=r"bu_inv_1: li1\.pin at \(\d+, \d+\) nm is not wholly on li1"):
        cells.build("bu_inv_1")


def relabelled(cell, text, **changes):
    changed = copy.deepcopy(cell)
    label = next(label for label in changed.labels if label.text == text)
    for name, value in changes.items():
        setattr(label, name, value)
    return changed


def without_label(cell, text):
    changed = copy.deepcopy(cell)
    changed.labels = [label for label in changed.labels if label.text != text]
    return changed


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_library_pin_shapes_hold_their_labels(name):
    contacts.check_pin_labels(cells.build(name))


def test_label_moved_off_its_pin_shape(monkeypatch):
    # the review's mutation: the label still lies on the rail, so only its pin shape tells
    def broken():
        cell = cells.bu_dec2to4i_1()
        next(label for label in cell.labels if label.text == "VDDL").x = 2070
        return cell

    monkeypatch.setitem(cells.CELLS, "bu_dec2to4i_1", dataclasses.replace(cells.CELLS["bu_dec2to4i_1"], builder=broken))
    with pytest.raises(InputError, match=r"bu_dec2to4i_1: met1\.label VDDL at \(2070, 2380\) nm is not on a met1\.pin shape"):
        cells.build("bu_dec2to4i_1")


@pytest.mark.parametrize("past, fails", [(0, False), (5, True)])
def test_label_on_the_edge_of_its_pin_shape(inverter, past, fails):
    pin = next(rect for rect in inverter.on("met1.pin") if rect.centre[1] == HEIGHT)
    changed = relabelled(inverter, "VDDL", x=pin.x1 + past)
    if not fails:
        contacts.check_pin_labels(changed)
        return
    with pytest.raises(InputError, match=rf"bu_inv_1: met1\.label VDDL at \({pin.x1 + past}, {HEIGHT}\) nm is not on a met1\.pin"):
        contacts.check_pin_labels(changed)


def test_pin_shape_deleted_with_its_label_kept(tmp_path, monkeypatch, capsys):
    def broken():
        cell = cells.bu_fill_2()
        pin = next(rect for rect in cell.on("met1.pin") if rect.centre[1] == HEIGHT)
        cell.shapes.remove(("met1.pin", pin))
        return cell

    monkeypatch.setitem(cells.CELLS, "bu_fill_2", dataclasses.replace(cells.CELLS["bu_fill_2"], builder=broken))
    assert main(["gds", "bu_fill_1", "bu_fill_2", "--out", str(tmp_path)]) == 2
    assert "bu_fill_2: met1.label VDDL at (230, 2380) nm is not on a met1.pin shape" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_pin_shape_with_two_labels(inverter):
    pin = inverter.pins["A"]["shapes"][0][1]
    x, y = pin.centre
    changed = copy.deepcopy(inverter)
    changed.label("li1.label", "Y", x, y)
    with pytest.raises(InputError, match=rf"bu_inv_1: li1\.pin at \({x}, {y}\) nm holds 2 labels, A and Y"):
        contacts.check_pin_labels(changed)


def test_pin_shape_without_label(inverter):
    x, y = inverter.pins["A"]["shapes"][0][1].centre
    with pytest.raises(InputError, match=rf"bu_inv_1: li1\.pin at \({x}, {y}\) nm holds no li1\.label"):
        contacts.check_pin_labels(without_label(inverter, "A"))


def test_label_on_the_pin_shape_of_another_layer(inverter):
    with pytest.raises(InputError, match=r"bu_inv_1: li1\.label VDDL at \(230, 2380\) nm is not on a li1\.pin shape"):
        contacts.check_pin_labels(relabelled(inverter, "VDDL", layer="li1.label"))


def test_label_without_pin_layer(inverter):
    with pytest.raises(InputError, match=r"bu_inv_1: met2\.label VDDL at \(230, 2380\) nm has no pin layer"):
        contacts.check_pin_labels(relabelled(inverter, "VDDL", layer="met2.label"))


def test_pin_shape_without_label_layer(inverter):
    changed = copy.deepcopy(inverter)
    changed.shapes.append(("met2.pin", Rect(0, 0, 170, 170)))
    with pytest.raises(InputError, match=r"bu_inv_1: met2\.pin at \(85, 85\) nm has no label layer"):
        contacts.check_pin_labels(changed)
