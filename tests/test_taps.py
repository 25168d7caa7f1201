from pathlib import Path

import pytest

from bulvgen import template
from bulvgen.errors import InputError
from bulvgen.template import SITE_WIDTH

CASES = Path(__file__).parent / "cases"


def test_latchup_distance_from_kit(tech):
    assert template.latchup_distance(tech) == 15000


def test_tap_pitch_for_bu_tap(tap_cell):
    pitch = template.tap_pitch(15000, tap_cell.width)

    assert pitch == 29900
    assert pitch == 65 * SITE_WIDTH


def test_tap_pitch_holds_for_inverter(tech, inverter, tap_cell):
    distance = template.latchup_distance(tech)
    pitch = template.tap_pitch(distance, tap_cell.width)
    spans = inverter.diffusion_spans()

    assert template.check_tap_pitch(pitch, distance, tap_cell.width, inverter.width, spans) <= distance
    with pytest.raises(InputError):
        template.check_tap_pitch(pitch + SITE_WIDTH, distance, tap_cell.width, inverter.width, spans)


def test_tap_pitch_needs_room_past_the_tap():
    assert template.tap_pitch(3 * SITE_WIDTH // 2, 2 * SITE_WIDTH) == 3 * SITE_WIDTH
    with pytest.raises(InputError):
        template.tap_pitch(SITE_WIDTH, 2 * SITE_WIDTH)


def test_worst_tap_distance_small_case():
    assert template.worst_tap_distance(4600, 920, 920, [(100, 300)]) == 2200
    assert template.worst_tap_distance(4600, 920, 920, []) == 0


def test_worst_tap_distance_cell_must_fit():
    assert template.worst_tap_distance(2760, 920, 1840, [(0, 100)]) == 560
    with pytest.raises(InputError):
        template.worst_tap_distance(2760, 920, 1845, [(0, 100)])


def test_worst_tap_distance_counts_diffusion_across_midpoint():
    assert template.worst_tap_distance(2760, 920, 1840, [(0, 1840)]) == 1380


def test_check_tap_pitch_refuses_diffusion_across_midpoint():
    with pytest.raises(InputError):
        template.check_tap_pitch(30360, 15000, 920, 920, [(280, 640)])


def test_missing_tech_file(tmp_path):
    path = tmp_path / "absent.tech"
    with pytest.raises(InputError, match="absent.tech"):
        template.latchup_distance(path)


@pytest.mark.parametrize("case", ["garbled.tech", "lu_missing.tech", "lu_zero.tech"])
def test_bad_tech_file_named(case):
    path = CASES / case
    with pytest.raises(InputError) as error:
        template.latchup_distance(path)
    assert str(path) in str(error.value)


def test_missing_rule_named():
    with pytest.raises(InputError, match=r"LU\.3"):
        template.latchup_distance(CASES / "lu_missing.tech")


@pytest.mark.parametrize("case, distance", [("lu2_smaller.tech", 12000), ("lu3_smaller.tech", 9500)])
def test_smaller_latchup_rule_wins(case, distance):
    assert template.latchup_distance(CASES / case) == distance


def test_unknown_kit():
    with pytest.raises(InputError, match="nokit"):
        template.tech_file(kit="nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(InputError, match="PDK_ROOT"):
        template.tech_file()
