from pathlib import Path

import pytest

from bulvgen import conditions
from bulvgen.conditions import TABLE, Corner
from bulvgen.errors import InputError

CASES = Path(__file__).parent / "cases"


def test_corners_are_the_locked_ones():
    found = conditions.corners()
    assert found["tt"] == Corner("tt", "tt", 0.5, 25.0, TABLE["tt"], {"vddh": 1.8})
    assert found["ss"] == Corner("ss", "ss", 0.5, -40.0, TABLE["ss"], {"vddh": 1.8})
    assert conditions.typical() == "tt"


@pytest.mark.parametrize("case, message", [
    ("characterise_garbled.toml", "characterise_garbled.toml"),
    ("characterise_corner_without_temp.toml", "temp"),
    ("characterise_no_gmin.toml", "no corner"),
    ("nothing_here.toml", "nothing_here.toml"),
])
def test_corners_of_a_bad_file(case, message):
    with pytest.raises(InputError, match=message):
        conditions.corners(CASES / case)


def test_locked_corner_without_its_conditions():
    with pytest.raises(InputError, match="corner ss has no table index and no settle time"):
        conditions.corners(table={"tt": TABLE["tt"]})


def test_every_corner_of_the_table_settles():
    for name, entry in TABLE.items():
        assert entry.settle_ns_per_ff > 0, name
        assert list(entry.slews) == sorted(entry.slews) and list(entry.loads) == sorted(entry.loads), name
        assert 0 < entry.slew_low < entry.delay_threshold < entry.slew_high < 1, name


@pytest.mark.parametrize("quantity, level", [("vdd", 0.5), ("0", 0.0), ("vddh", 1.8)])
def test_supply_levels_of_a_corner(quantity, level):
    assert conditions.corners()["ss"].level(quantity) == level


def test_supply_level_the_corner_lacks():
    with pytest.raises(InputError, match="corner tt has no parameter vddx"):
        conditions.corners()["tt"].level("vddx")


def test_options_without_gmin():
    with pytest.raises(InputError, match="gmin"):
        conditions.options(CASES / "characterise_no_gmin.toml")


def test_floor_of_the_configured_options():
    assert conditions.floor(conditions.options()) == "1e-18"
    assert conditions.floor("abstol=1e-15 gmin=1e-17 vntol=1e-7") == "1e-17"


def test_floor_of_options_without_gmin():
    with pytest.raises(InputError, match="set no gmin"):
        conditions.floor("abstol=1e-15")
