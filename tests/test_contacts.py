import copy

import pytest

from bulvgen import cells, contacts
from bulvgen.__main__ import main
from bulvgen.errors import InputError
from bulvgen.geometry import Rect, centred
from bulvgen.template import HEIGHT, RULES, site_centre

LICON = RULES["licon.1"]
MCON = RULES["ct.1"]


def with_shapes(cell, *shapes):
    changed = copy.deepcopy(cell)
    changed.extend(shapes)
    return changed


def first_diffusion_licon(cell):
    diffusions = cell.on("diff")
    return next(rect for rect in cell.on("licon") if any(contacts.covered(rect, [d]) for d in diffusions))


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_library_cells_land(name):
    contacts.check_landing(cells.CELLS[name]())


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

    monkeypatch.setitem(cells.CELLS, "bu_inv_1", broken)
    assert main(["gds", "bu_tap", "bu_inv_1", "--out", str(tmp_path)]) == 2
    error = capsys.readouterr().err
    assert "bu_inv_1" in error and "licon" in error and "(230, 2380)" in error
    assert list(tmp_path.iterdir()) == []
