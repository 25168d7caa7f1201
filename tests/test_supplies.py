import dataclasses
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from bulvgen import cells, conditions, liberty
from bulvgen.cells import Port, Rails, Supply
from bulvgen.characterise import Arc, Result
from bulvgen.errors import InputError

CASES = Path(__file__).parent / "cases"


def made_up_cell():
    spec = importlib.util.spec_from_file_location("two_supply_cell", CASES / "two_supply_cell.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.TWO_SUPPLY


# the library's cells

def test_supplies_of_a_logic_cell():
    found = {supply.name: supply for supply in cells.supplies(cells.CELLS["bu_dec2to4_1"])}
    assert list(found) == ["VDDL", "VSS", "VPB", "VNB"]
    assert [found[name].bias for name in found] == ["VPB", "VNB", "", ""]
    assert [found[name].level for name in found] == ["vdd", "0", "vdd", "0"]


def test_supplies_of_the_tap():
    found = cells.supplies(cells.CELLS["bu_tap"])
    assert [(supply.name, supply.bias) for supply in found] == [("VDDL", ""), ("VSS", "")]


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_every_cell_has_its_supplies_and_rails(name):
    entry = cells.CELLS[name]
    supplies = cells.supplies(entry)
    assert [supply.name for supply in supplies] == [port.name for port in entry.ports if port.use != "SIGNAL"]
    assert set(cells.rails(entry)) == {port.name for port in entry.ports if port.use == "SIGNAL"}


def test_rails_of_a_logic_cell():
    found = cells.rails(cells.CELLS["bu_inv_1"])
    assert found == {"A": Rails(), "Y": Rails()}
    assert found["Y"].power_down_function == "(!VDDL + VSS)"


def test_power_down_function_names_every_feed():
    assert Rails("VDDH", "VSS", ("VDDL", "VDDH")).power_down_function == "(!VDDL + !VDDH + VSS)"


# refusals

def entry(ports="A Y VDDL VSS VPB VNB", **changes):
    uses = {"VDDL": "POWER", "VDDH": "POWER", "VPB": "POWER", "VSS": "GROUND", "VNB": "GROUND", "VCC": "POWER"}
    directions = {"A": "INPUT", "Y": "OUTPUT"}
    listed = tuple(Port(name, directions.get(name, "INOUT"), uses.get(name, "SIGNAL")) for name in ports.split())
    return dataclasses.replace(cells.CELLS["bu_inv_1"], ports=listed, **changes)


def test_bias_pin_the_cell_lacks():
    with pytest.raises(InputError, match="VDDL has the bias pin VPB, which is not a port of the cell"):
        cells.supplies(entry("A Y VDDL VSS VNB"))


def test_own_entry_lifts_the_bias_pin():
    found = cells.supplies(entry("A Y VDDL VSS VNB", supplies=(Supply("VDDL", "primary_power", "VDDL", "vdd"),)))
    assert [(supply.name, supply.bias) for supply in found] == [("VDDL", ""), ("VSS", "VNB"), ("VNB", "")]


def test_own_entry_of_a_missing_port():
    with pytest.raises(InputError, match="own supply entry VDDH is not a port"):
        cells.supplies(entry(supplies=(Supply("VDDH", "primary_power", "VDDH", "vddh"),)))


def test_supply_port_without_an_entry():
    with pytest.raises(InputError, match="supply port VCC has no entry"):
        cells.supplies(entry("A Y VDDL VSS VPB VNB VCC"))


@pytest.mark.parametrize("rails, message", [
    ({"Y": Rails(power="VDDH")}, "pin Y names VDDH, which is not a primary power pin"),
    ({"Y": Rails(power="VSS")}, "pin Y names VSS, which is not a primary power pin"),
    ({"A": Rails(ground="VNB")}, "pin A names VNB, which is not a primary ground pin"),
    ({"VDDL": Rails()}, "rails are given for VDDL, which is not a signal pin"),
    ({"Y": Rails(feeds=("VDDH",))}, "pin Y names VDDH"),
])
def test_rails_that_name_the_wrong_pin(rails, message):
    with pytest.raises(InputError, match=message):
        cells.rails(entry(rails=rails))


def test_feeds_that_leave_out_the_own_power():
    cell = entry("A Y VDDL VDDH VSS VPB VNB", rails={"Y": Rails(power="VDDH", feeds=("VDDL",))})
    with pytest.raises(InputError, match="leaves out its own power VDDH"):
        cells.rails(cell)


# a made-up cell on two supplies, written with the library's writer as it is

@pytest.fixture(scope="module")
def two_supply_text():
    cell = made_up_cell()
    corner = conditions.corners()["tt"]
    table = [[1e-9, 2e-9], [3e-9, 4e-9]]
    arc = Arc("A", "X", "positive_unate", {"rise": table, "fall": table}, {"rise": table, "fall": table},
              {"rise": [[1e-15, 2e-15], [3e-15, 4e-15]], "fall": [[1e-15, 2e-15], [3e-15, 4e-15]]})
    result = Result("bu_made_up", corner, 9.52, ["A"], dict(cell.functions), (5, 20), (0.0005, 0.004),
                    {"A": {"both": 1e-15, "rise": 1e-15, "fall": 1e-15}}, [arc], {"!A": 1e-12, "A": 2e-12},
                    cells.supplies(cell), cells.rails(cell))
    return liberty.library(result)


@pytest.fixture(scope="module")
def two_supply_cell(two_supply_text):
    return liberty.parse(two_supply_text, "made-up cell").find("cell", "bu_made_up")[0]


def test_two_supply_pg_pins(two_supply_cell):
    found = {group.names[0]: group.attributes for group in two_supply_cell.find("pg_pin")}
    assert list(found) == ["VDDL", "VDDH", "VSS", "VNB"]
    assert found["VDDH"]["pg_type"] == "primary_power" and found["VDDH"]["voltage_name"] == "VDDH"
    assert "related_bias_pin" not in found["VDDL"]
    assert "related_bias_pin" not in found["VDDH"]
    assert found["VSS"]["related_bias_pin"] == "VNB"


def test_two_supply_voltages(two_supply_text):
    maps = [line.strip() for line in two_supply_text.splitlines() if "voltage_map" in line]
    assert maps == ["voltage_map (VDDL, 0.5);", "voltage_map (VDDH, 1.8);", "voltage_map (VSS, 0);",
                    "voltage_map (VNB, 0);"]


def test_two_supply_pin_rails(two_supply_cell):
    pins = {group.names[0]: group.attributes for group in two_supply_cell.find("pin")}
    assert (pins["A"]["related_power_pin"], pins["A"]["related_ground_pin"]) == ("VDDL", "VSS")
    assert (pins["X"]["related_power_pin"], pins["X"]["related_ground_pin"]) == ("VDDH", "VSS")
    assert pins["X"]["power_down_function"] == "(!VDDL + !VDDH + VSS)"


def test_two_supply_power_groups(two_supply_cell):
    output = two_supply_cell.find("pin", "X")[0]
    assert [group.attributes["related_pg_pin"] for group in output.find("internal_power")] == ["VDDH"]
    assert all("related_pg_pin" not in group.attributes for group in two_supply_cell.find("leakage_power"))


def test_opensta_reads_the_two_supply_cell(tmp_path, two_supply_text):
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on the PATH")
    (tmp_path / "made_up.lib").write_text(two_supply_text)
    (tmp_path / "read.tcl").write_text("read_liberty made_up.lib\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "read.tcl"], cwd=tmp_path, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL, timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "cells 1" in output
    assert "Warning" not in output and "Error" not in output, output
