import math
import re

import pytest

from bulvgen import cells, lef, template
from bulvgen.errors import InputError
from bulvgen.template import (
    EDGE_MARGIN, GRID, HEIGHT, IMPLANT_EDGE, N_FINGER_MAX, N_ROW_BOTTOM, NWELL_BOTTOM, NWELL_TOP, P_FINGER_MAX,
    P_ROW_TOP, RAIL_WIDTH, RULES,
)

ROW_CELLS = ["bu_inv_1", "bu_tap"]

ROW_CONSTANTS = [
    "TRACK_PITCH", "HEIGHT", "SITE_WIDTH", "SHIFTER_HEIGHT", "RAIL_WIDTH", "RAIL_LI_WIDTH", "EDGE_MARGIN",
    "NWELL_BOTTOM", "NWELL_TOP", "IMPLANT_EDGE", "LVTN_TOP", "N_ROW_BOTTOM", "P_ROW_TOP", "N_FINGER_MAX",
    "P_FINGER_MAX", "NPC_BOTTOM", "NPC_TOP", "SHIFTER_WELL_BOTTOM", "SHIFTER_WELL_TOP",
]

SHIFTER_WIDTH = 20 * template.SITE_WIDTH


def test_height_is_seven_met1_tracks():
    assert template.TRACKS == 7
    assert template.TRACK_PITCH == 340
    assert HEIGHT == 2380


@pytest.mark.parametrize("name", ROW_CELLS)
def test_rails_are_met1_centred_on_cell_edges(name):
    cell = cells.build(name)
    assert RAIL_WIDTH == 480

    for net, y in (("VSS", 0), ("VDDL", HEIGHT)):
        rail = (0, y - 240, cell.width, y + 240)
        drawn = [(r.x0, r.y0, r.x1, r.y1) for r in cell.on("met1")]
        assert rail in drawn
        assert [(layer, (r.x0, r.y0, r.x1, r.y1)) for layer, r in cell.pins[net]["shapes"]] == [("met1", rail)]


def test_both_sites_in_lef():
    text = lef.sites()
    found = dict(re.findall(r"^SITE (\w+)\n(.*?)^END \1$", text, re.S | re.M))

    assert set(found) == {"unitbu", "unitbu2"}
    assert "SIZE 0.460 BY 2.380 ;" in found["unitbu"]
    assert "SIZE 0.460 BY 4.760 ;" in found["unitbu2"]
    for body in found.values():
        assert "CLASS CORE ;" in body
        assert "SYMMETRY Y ;" in body


@pytest.mark.parametrize("name", ROW_CELLS)
def test_nwell_lower_edge_is_shared(name):
    cell = cells.build(name)
    wells = cell.on("nwell")

    assert min(r.y0 for r in wells) == NWELL_BOTTOM
    assert max(r.y1 for r in wells) == NWELL_TOP
    assert (wells[0].x0, wells[0].x1) == (-EDGE_MARGIN, cell.width + EDGE_MARGIN)


def test_logic_implants_meet_at_implant_edge(inverter):
    assert max(r.y1 for r in inverter.on("nsdm")) == IMPLANT_EDGE
    assert min(r.y0 for r in inverter.on("psdm")) == IMPLANT_EDGE
    assert any(r.x0 == 0 and r.x1 == inverter.width and r.y1 == IMPLANT_EDGE for r in inverter.on("nsdm"))
    assert any(r.x0 == 0 and r.x1 == inverter.width and r.y0 == IMPLANT_EDGE for r in inverter.on("psdm"))


def test_tap_implants_clear_of_implant_edge(tap_cell):
    spacing = RULES["nsd.1"]

    # a logic neighbour has nsdm below the edge and psdm above it
    for r in tap_cell.on("nsdm"):
        assert r.y1 <= IMPLANT_EDGE or r.y0 >= IMPLANT_EDGE + spacing
    for r in tap_cell.on("psdm"):
        assert r.y0 >= IMPLANT_EDGE or r.y1 <= IMPLANT_EDGE - spacing


@pytest.mark.parametrize("rule", sorted(RULES))
def test_rule_on_grid(rule):
    assert RULES[rule] % GRID == 0


@pytest.mark.parametrize("name", ROW_CONSTANTS)
def test_row_constant_on_grid(name):
    value = getattr(template, name)
    assert isinstance(value, int)
    assert value % GRID == 0


def test_diffusion_rows_keep_nwell_rules():
    assert NWELL_BOTTOM - (N_ROW_BOTTOM + N_FINGER_MAX) >= RULES["difftap.9"]
    assert (P_ROW_TOP - P_FINGER_MAX) - NWELL_BOTTOM >= RULES["difftap.8"]


def gap(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def merged(wells):
    groups = []
    for well in wells:
        joined = [group for group in groups if any(gap(well, other) == 0 for other in group)]
        groups = [group for group in groups if not any(group is other for other in joined)]
        groups.append([well] + [other for group in joined for other in group])
    return groups


def spacing_violations(vddl_wells, vddh_wells):
    violations = []
    for vddh in vddh_wells:
        for group in merged(vddl_wells):
            if min(gap(vddh, vddl) for vddl in group) < RULES["nwell.2a"]:
                violations.append((vddh, group))
    return violations


def width_violations(wells):
    violations = []
    for group in merged(wells):
        x0, y0 = min(r[0] for r in group), min(r[1] for r in group)
        x1, y1 = max(r[2] for r in group), max(r[3] for r in group)
        if min(x1 - x0, y1 - y0) < RULES["nwell.1"]:
            violations.append(group)
    return violations


def moved(rect, x):
    return (rect[0] + x, rect[1], rect[2] + x, rect[3])


def shifter_row(width, piece):
    """Wells of the row bu_inv_1 | shifter | shifter | bu_inv_1, as (VDDL wells, VDDH wells)."""
    inverter = cells.build("bu_inv_1")
    logic_well = [(r.x0, r.y0, r.x1, r.y1) for r in inverter.on("nwell")][0]
    vddl_piece, vddh = template.shifter_wells(width, piece)

    first, second = inverter.width, inverter.width + width
    last = inverter.width + 2 * width
    vddl_wells = [moved(logic_well, 0), moved(vddl_piece, first), moved(vddl_piece, second), moved(logic_well, last)]
    vddh_wells = [moved(vddh, first), moved(vddh, second)]
    return vddl_wells, vddh_wells


def test_logic_well_matches_frame(inverter):
    wells = [(r.x0, r.y0, r.x1, r.y1) for r in inverter.on("nwell")]
    assert wells == [(-EDGE_MARGIN, NWELL_BOTTOM, inverter.width + EDGE_MARGIN, NWELL_TOP)]


@pytest.mark.parametrize("piece", [RULES["nwell.1"] - EDGE_MARGIN, 800, 1500])
def test_shifter_row_keeps_well_spacing(piece):
    vddl_wells, vddh_wells = shifter_row(SHIFTER_WIDTH, piece)

    assert spacing_violations(vddl_wells, vddh_wells) == []
    assert len(merged(vddl_wells)) == 3


def test_shifter_piece_under_edge_margin_is_refused():
    with pytest.raises(InputError):
        shifter_row(SHIFTER_WIDTH, EDGE_MARGIN - GRID)


def test_shifter_piece_under_nwell_width_is_refused():
    with pytest.raises(InputError):
        shifter_row(SHIFTER_WIDTH, RULES["nwell.1"] - EDGE_MARGIN - GRID)


def test_shifter_row_wells_meet_nwell_width():
    vddl_wells, vddh_wells = shifter_row(SHIFTER_WIDTH, RULES["nwell.1"] - EDGE_MARGIN)
    assert width_violations(vddl_wells) == []
    assert width_violations(vddh_wells) == []


def test_spacing_helper_reports_a_close_well():
    spacing = RULES["nwell.2a"]
    vddl = (0, 0, 1000, 1000)

    assert spacing_violations([vddl], [(1000 + spacing, 0, 3000, 1000)]) == []
    assert spacing_violations([vddl], [(1000 + spacing - GRID, 0, 3000, 1000)]) != []
    assert spacing_violations([vddl], [(1000, 0, 3000, 1000)]) != []
    assert spacing_violations([vddl], [(1900, 1900, 3000, 3000)]) == []
    assert spacing_violations([vddl], [(1895, 1895, 3000, 3000)]) != []


def test_spacing_helper_merges_touching_wells():
    spacing = RULES["nwell.2a"]
    left, middle, right = (0, 0, 500, 1000), (500, 0, 900, 1000), (5000, 0, 6000, 1000)

    assert len(merged([left, middle, right])) == 2
    assert spacing_violations([left, middle], [(900 + spacing - GRID, 0, 4000, 1000)]) != []
    assert width_violations([left, middle]) == []
    assert width_violations([left]) != []


def test_shifter_wells_need_room():
    piece = RULES["nwell.1"] - EDGE_MARGIN
    least = piece + 2 * RULES["nwell.2a"] + EDGE_MARGIN + RULES["nwell.1"]

    vddl, vddh = template.shifter_wells(least, piece)
    assert vddh[2] - vddh[0] == RULES["nwell.1"]
    with pytest.raises(InputError):
        template.shifter_wells(least - GRID, piece)
