from pathlib import Path

import gdstk
import pytest

from bulvgen import cells, template
from bulvgen.__main__ import TOOLS, check_tools, main
from bulvgen.errors import InputError
from bulvgen.template import SITE_WIDTH

CELL_NAMES = list(cells.CELLS)


def nm(text):
    return round(float(text) * 1000)


def parse_macro(text):
    macro = {"pins": {}, "obs": {}}
    pin = None
    target = None
    layer = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "PIN":
            pin = macro["pins"][words[1]] = {"shape": None, "layers": {}}
            target = pin["layers"]
        elif key == "OBS":
            pin = None
            target = macro["obs"]
        elif key in ("USE", "DIRECTION", "SHAPE") and pin is not None:
            pin[key.lower()] = words[1]
        elif key in ("SIZE", "SITE") and pin is None and target is None:
            macro[key.lower()] = " ".join(words[1:])
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            target.setdefault(layer, []).append(tuple(nm(value) for value in words[1:5]))
    return macro


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    assert main(["lef", "--out", str(out)]) == 0
    assert main(["gds", "--out", str(out)]) == 0
    return out


@pytest.fixture(scope="module")
def inverter_lef(built):
    return parse_macro((built / "lef" / "bu_inv_1.lef").read_text())


@pytest.mark.parametrize("name", CELL_NAMES)
def test_gds_readable(built, name):
    library = gdstk.read_gds(str(built / "gds" / f"{name}.gds"))
    assert [cell.name for cell in library.top_level()] == [name]


@pytest.mark.parametrize("name", CELL_NAMES + ["unitbu"])
def test_lef_names_generator(built, name):
    first = (built / "lef" / f"{name}.lef").read_text().splitlines()[0]
    assert first.startswith("#")
    assert "bulvgen" in first


def test_unknown_cell(tmp_path, capsys):
    assert main(["gds", "bu_nand9", "--out", str(tmp_path)]) == 2
    assert "bu_nand9" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_unknown_kit(tmp_path, capsys):
    assert main(["lef", "--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "nokit" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_missing_tech_file(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "pdk"
    empty.mkdir()
    out = tmp_path / "out"
    monkeypatch.setenv("PDK_ROOT", str(empty))

    assert main(["gds", "--out", str(out)]) == 2
    assert str(template.tech_file()) in capsys.readouterr().err
    assert not out.exists()


def test_missing_ngspice():
    def which(name):
        return None if name == "ngspice" else f"/usr/bin/{name}"

    check_tools([name for name in TOOLS if name != "ngspice"], which=which)
    with pytest.raises(InputError, match="ngspice"):
        check_tools(TOOLS, which=which)


def on_site_centre(rect):
    x0, _, x1, _ = rect
    return (x0 + x1) % 2 == 0 and ((x0 + x1) // 2 - SITE_WIDTH // 2) % SITE_WIDTH == 0


@pytest.mark.parametrize("name", ["A", "Y"])
def test_signal_pins_on_site_centres(inverter_lef, name):
    pin = inverter_lef["pins"][name]
    assert set(pin["layers"]) <= {"li1", "met1"}
    assert on_site_centre(pin["layers"]["li1"][0])


@pytest.mark.parametrize("name", cells.logic_cells())
def test_signal_pins_hold_their_net_metal(built, name):
    macro = parse_macro((built / "lef" / f"{name}.lef").read_text())
    routing = cells.build(name).routing
    for pin, rect in routing.pins.items():
        shapes = macro["pins"][pin]["layers"]
        drawn = [(layer, (r.x0, r.y0, r.x1, r.y1)) for layer, r, net in routing.shapes if net == pin and layer in ("li1", "met1")]
        assert drawn
        for layer, box in drawn:
            assert box in shapes[layer]


@pytest.mark.parametrize("name", ["VDDL", "VSS"])
def test_rail_pins_abut(inverter_lef, name):
    pin = inverter_lef["pins"][name]
    assert list(pin["layers"]) == ["met1"]
    assert pin["shape"] == "ABUTMENT"


def test_inverter_size_and_site(inverter_lef):
    assert inverter_lef["size"] == "1.380 BY 2.380"
    assert inverter_lef["site"] == "unitbu"


@pytest.fixture(scope="module")
def decoder_lef(built):
    return parse_macro((built / "lef" / "bu_dec2to4_1.lef").read_text())


def test_decoder_size_and_pins(decoder_lef):
    assert decoder_lef["size"] == "8.280 BY 2.380"
    assert sorted(decoder_lef["pins"]) == ["A", "B", "D0", "D1", "D2", "D3", "VDDL", "VNB", "VPB", "VSS"]
    for name in ("A", "B", "D0", "D1", "D2", "D3"):
        assert on_site_centre(decoder_lef["pins"][name]["layers"]["li1"][0])


def test_inverted_decoder_size_and_pins(built):
    macro = parse_macro((built / "lef" / "bu_dec2to4i_1.lef").read_text())
    assert macro["size"] == "8.280 BY 2.380"
    assert sorted(macro["pins"]) == ["A", "B", "I0", "I1", "I2", "I3", "VDDL", "VNB", "VPB", "VSS"]
    for name in ("A", "B", "I0", "I1", "I2", "I3"):
        assert on_site_centre(macro["pins"][name]["layers"]["li1"][0])


@pytest.mark.parametrize("name", [name for name, entry in cells.CELLS.items() if entry.kind == "CORE SPACER"])
def test_fill_cells(built, name):
    macro = parse_macro((built / "lef" / f"{name}.lef").read_text())
    sites = int(name.rsplit("_", 1)[1])
    assert macro["size"] == f"{sites * SITE_WIDTH / 1000:.3f} BY 2.380"
    assert not cells.build(name).on("diff")


@pytest.mark.parametrize("name", CELL_NAMES)
def test_lef_follows_registry(built, name):
    text = (built / "lef" / f"{name}.lef").read_text()
    macro = parse_macro(text)
    entry = cells.CELLS[name]
    assert f"  CLASS {entry.kind} ;" in text.splitlines()
    assert sorted(macro["pins"]) == sorted(port.name for port in entry.ports)
    for port in entry.ports:
        assert (macro["pins"][port.name]["direction"], macro["pins"][port.name]["use"]) == (port.direction, port.use)


@pytest.mark.parametrize("name, nfets, pfets", [("bu_dec2to4_1", 9, 5), ("bu_dec2to4i_1", 5, 9)])
def test_decoder_schematic_counts(name, nfets, pfets):
    text = (Path(__file__).parent.parent / "cells" / f"{name}.spice").read_text()
    lines = [line.split() for line in text.splitlines() if line.startswith("XM")]
    assert len(lines) == 14
    assert sum("nfet" in words[5] for words in lines) == nfets
    assert sum("pfet" in words[5] for words in lines) == pfets


@pytest.mark.parametrize("name", CELL_NAMES)
@pytest.mark.parametrize("layer", ["li1", "met1"])
def test_metal_covered_by_lef(built, name, layer):
    macro = parse_macro((built / "lef" / f"{name}.lef").read_text())
    covers = list(macro["obs"].get(layer, []))
    for pin in macro["pins"].values():
        covers += pin["layers"].get(layer, [])

    for rect in cells.build(name).on(layer):
        assert any(x0 <= rect.x0 and y0 <= rect.y0 and rect.x1 <= x1 and rect.y1 <= y1 for x0, y0, x1, y1 in covers), rect


@pytest.mark.parametrize("name", CELL_NAMES)
def test_no_layer_holds_a_rectangle_twice(built, name):
    cell = gdstk.read_gds(str(built / "gds" / f"{name}.gds")).top_level()[0]
    seen = set()
    for polygon in cell.polygons:
        shape = (polygon.layer, polygon.datatype, tuple(sorted((round(x * 1000), round(y * 1000)) for x, y in polygon.points)))
        assert shape not in seen, f"{name}: {shape} is drawn twice"
        seen.add(shape)
