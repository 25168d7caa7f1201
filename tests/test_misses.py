import pytest

import misses
from misses import Figure, Miss

LISTED = Miss(3, 150, least=Figure(0.9, "pass stage delay"), greatest=Figure(1.5, "receiver stage delay"))
LOW = (0.9, "pass stage delay")
HIGH = (1.5, "receiver stage delay")


# the pending list

def test_every_listed_miss_stands_in_the_pending_list_with_its_figures():
    rows = misses.pending_rows()
    for key, miss in misses.ROWS.items():
        assert key in rows
        assert rows[key].startswith(miss.reason()), key


def test_pending_rows_of_paths_and_power_are_listed_misses():
    rows = misses.pending_rows()
    chosen = [key for key in rows if key.startswith(("library:paths:", "library:power:"))]
    assert sorted(chosen) == sorted(list(misses.ROWS) + list(misses.OTHER_ROWS))


def test_pending_row_twice_fails(tmp_path):
    (tmp_path / "pending").write_text("library:paths:one first\n# note\nlibrary:paths:one second\n")
    with pytest.raises(AssertionError, match="row library:paths:one stands twice"):
        misses.pending_rows(tmp_path / "pending")


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        misses.pending_rows(tmp_path / "pending")


def test_reason_gives_count_bounds_and_figures():
    assert LISTED.reason() == ("3 of 150 figures outside 0.95 to 1.30; least 0.900 (pass stage delay); greatest 1.500 "
                               "(receiver stage delay)")
    assert Miss(1, 1, greatest=Figure(1.7, "energy"), bounds=(0.95, 1.05)).reason() == \
        "1 of 1 figures outside 0.95 to 1.05; greatest 1.700 (energy)"


# pinning a miss

def test_unchanged_miss_passes():
    assert misses.pinned(LISTED, 3, LOW, HIGH) == []


@pytest.mark.parametrize("shift", [misses.PIN * 0.98, -misses.PIN * 0.98])
def test_figure_just_inside_the_pin_passes(shift):
    assert misses.pinned(LISTED, 3, (0.9 + shift, LOW[1]), (1.5 + shift, HIGH[1])) == []


@pytest.mark.parametrize("shift", [misses.PIN * 1.02, -misses.PIN * 1.02])
def test_figure_just_past_the_pin_fails(shift):
    assert misses.pinned(LISTED, 3, (0.9 + shift, LOW[1]), HIGH) == [f"least {0.9 + shift:.4f}, listed 0.900"]
    assert misses.pinned(LISTED, 3, LOW, (1.5 + shift, HIGH[1])) == [f"greatest {1.5 + shift:.4f}, listed 1.500"]


@pytest.mark.parametrize("count", [2, 4])
def test_other_count_fails(count):
    assert misses.pinned(LISTED, count, LOW, HIGH) == [f"{count} figures outside, listed 3"]


def test_miss_that_heals_fails():
    near = Miss(1, 150, least=Figure(0.948, "driver stage arrival"))
    assert misses.pinned(near, 1, (0.9501, "driver stage arrival"), (1.0, "driver stage arrival")) == [
        "least 0.9501 at the driver stage arrival lies within 0.95 to 1.30, listed outside"]


def test_side_that_crosses_its_bound_fails():
    low_only = Miss(1, 150, least=Figure(0.9, "pass stage delay"))
    assert misses.pinned(low_only, 1, LOW, (1.3001, "receiver stage delay")) == [
        "greatest 1.3001 at the receiver stage delay lies outside, listed within"]
    high_only = Miss(1, 150, greatest=Figure(1.5, "receiver stage delay"))
    assert misses.pinned(high_only, 1, (0.9499, "driver stage arrival"), HIGH) == [
        "least 0.9499 at the driver stage arrival lies outside, listed within"]


def test_miss_that_moves_to_another_stage_fails():
    assert misses.pinned(LISTED, 3, (0.9, "receiver stage delay"), HIGH) == [
        "least at the receiver stage delay, listed at the pass stage delay"]
