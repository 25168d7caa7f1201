import pytest

from bulvgen import spice
from bulvgen.spice import SimulationError

DIVIDER = """resistive divider
v1 top 0 1
r1 top mid 1k
r2 mid 0 3k
.control
op
let ratio = v(mid) / v(top)
print ratio
.endc
.end
"""


def test_figures_read():
    text = "ratio = 7.500000e-01\n  tphl                =  2.390000e-08 targ=  1.2e-07 trig=  9.6e-08\n"
    assert spice.figures(text, ["ratio", "tphl"]) == {"ratio": 0.75, "tphl": 2.39e-08}


def test_figures_missing_name():
    with pytest.raises(SimulationError, match="no value for tplh"):
        spice.figures("tphl = 1e-9\n", ["tphl", "tplh"])


def test_figures_empty_output():
    with pytest.raises(SimulationError, match="no value for ratio"):
        spice.figures("", ["ratio"])


@pytest.mark.parametrize("value", ["failed", "1.2.3e-9", "nan", "inf"])
def test_figures_garbled_value(value):
    with pytest.raises(SimulationError, match="tphl"):
        spice.figures(f"tphl = {value}\n", ["tphl"])


@pytest.mark.parametrize("first, second", [("1e-9", "2e-9"), ("2e-9", "1e-9")])
def test_figures_printed_twice_differently(first, second):
    with pytest.raises(SimulationError, match="printed twice"):
        spice.figures(f"tphl = {first}\ntphl = {second}\n", ["tphl"])


def test_header_unknown_corner():
    with pytest.raises(SimulationError, match="ff"):
        spice.header("ff", "1e-18")


def test_models_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        spice.models()


def test_models_of_unknown_kit(tmp_path):
    with pytest.raises(SimulationError, match="nokit"):
        spice.models(pdk_root=str(tmp_path), kit="nokit")


def test_header_names_corner_and_floor():
    lines = spice.header("ss", gmin="1e-18").splitlines()
    assert lines[0].endswith("sky130.lib.spice ss")
    assert lines[1:] == [".temp -40", ".option gmin=1e-18"]


def test_fill_placeholder_without_value():
    with pytest.raises(SimulationError, match="no value for HALF"):
        spice.fill("vin in 0 @VDDL@\n.meas tran x when v(in)=@HALF@\n", {"VDDL": 0.5})


def test_fill_value_without_place():
    with pytest.raises(SimulationError, match="no place for HALF"):
        spice.fill("vin in 0 @VDDL@\n", {"VDDL": 0.5, "HALF": 0.25})


def test_fill_header_without_place():
    with pytest.raises(SimulationError, match="no place for HEADER"):
        spice.fill("vin in 0 0.5\n", {}, "tt", "1e-18")


def test_fill_header_given_twice():
    with pytest.raises(SimulationError, match="both by a corner and as a value"):
        spice.fill("title\n@HEADER@\n", {"HEADER": ".temp 25"}, "tt", "1e-18")


def test_fill_unknown_corner():
    with pytest.raises(SimulationError, match="unknown corner 'ff'"):
        spice.fill("title\n@HEADER@\n", {}, "ff", "1e-18")


def test_fill_header_without_gmin():
    with pytest.raises(SimulationError, match="names no gmin"):
        spice.fill("title\n@HEADER@\n", {}, "tt")


@pytest.mark.parametrize("corner, temperature", [("tt", "25"), ("ss", "-40")])
def test_fill_header_of_the_corner(corner, temperature):
    lines = spice.fill("title\n@HEADER@\nvin in 0 @VDDL@\n.end\n", {"VDDL": 0.5}, corner, "1e-18").splitlines()
    assert lines == ["title", f".lib {spice.models()} {corner}", f".temp {temperature}", ".option gmin=1e-18",
                     "vin in 0 0.5", ".end"]


def test_run_and_read(tmp_path):
    output = spice.run(DIVIDER, tmp_path / "divider")
    assert spice.figures(output, ["ratio"])["ratio"] == pytest.approx(0.75, rel=1e-6)
    assert (tmp_path / "divider" / ".spiceinit").read_text() == "set num_threads=1\n"


def test_run_reports_ngspice_error(tmp_path):
    deck = DIVIDER.replace("r2 mid 0 3k", "x2 mid 0 nosuchcell")
    with pytest.raises(SimulationError):
        spice.run(deck, tmp_path / "broken")
