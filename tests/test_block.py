import dataclasses
import os
import re
import subprocess
from pathlib import Path

import pytest

from bulvgen import block, cells
from bulvgen.__main__ import main
from bulvgen.errors import InputError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
NETLIST = ROOT / "block" / "bu_block.v"
SCRIPT = ROOT / "block" / "block.tcl"
TOP = "bu_block"


def read(tmp_path, netlist=NETLIST, top=TOP):
    module = block.read_netlist(netlist, top, tmp_path)
    block.check_netlist(module, netlist)
    return module


def test_block_uses_every_library_cell(tmp_path):
    assert block.unused_cells(read(tmp_path), SCRIPT) == []
    assert main(["block-netlist", "--every-cell", "--folder", str(tmp_path)]) == 0
    assert (tmp_path / "netlist.v").is_file()


def test_script_inserts_taps_and_fills():
    assert block.inserted_cells(SCRIPT) == {"bu_tap", "bu_fill_1", "bu_fill_2"}
    assert block.tap_master(SCRIPT) == "bu_tap"


def test_netlist_holds_the_logic_cells(tmp_path):
    assert block.instances(read(tmp_path)) == {"bu_inv_1": 4, "bu_dec2to4_1": 1, "bu_dec2to4i_1": 1}


def test_cell_added_to_library_and_missing_from_block_fails(tmp_path, monkeypatch):
    module = read(tmp_path)
    monkeypatch.setitem(cells.CELLS, "bu_nor2_1", cells.CELLS["bu_inv_1"])

    assert block.unused_cells(module, SCRIPT) == ["bu_nor2_1"]


def test_user_block_need_not_use_every_cell(tmp_path, capsys):
    netlist = CASES / "block_six_decoders.v"

    assert main(["block-netlist", "--netlist", str(netlist), "--top", "six_decoders", "--folder", str(tmp_path)]) == 0
    assert "library cells only" in capsys.readouterr().out
    assert main(["block-netlist", "--netlist", str(netlist), "--top", "six_decoders", "--folder", str(tmp_path), "--every-cell"]) == 2
    assert "does not use bu_inv_1" in capsys.readouterr().err


def test_cell_kept_out_of_the_block_passes(tmp_path, monkeypatch):
    module = read(tmp_path)
    monkeypatch.setitem(cells.CELLS, "bu_nor2_1", dataclasses.replace(cells.CELLS["bu_inv_1"], in_block=False))

    assert block.unused_cells(module, SCRIPT) == []


def test_master_outside_library_fails(tmp_path, capsys):
    netlist = tmp_path / "block.v"
    netlist.write_text(NETLIST.read_text().replace("bu_inv_1 a_first", "bu_inv_9 a_first"))

    with pytest.raises(InputError, match="bu_inv_9' referenced in module `.bu_block' in cell `.a_first' is not part"):
        block.read_netlist(netlist, TOP, tmp_path)
    assert main(["block-netlist", "--netlist", str(netlist), "--folder", str(tmp_path)]) == 2
    assert "Yosys refused the netlist" in capsys.readouterr().err


def test_missing_top_module_fails(tmp_path, capsys):
    with pytest.raises(InputError, match="decoder_pair' not found"):
        block.read_netlist(NETLIST, "decoder_pair", tmp_path)

    assert main(["block-netlist", "--top", "decoder_pair", "--folder", str(tmp_path)]) == 2
    assert "decoder_pair" in capsys.readouterr().err


def test_hierarchical_netlist_passes(tmp_path):
    module = read(tmp_path, CASES / "block_hierarchy.v", "decoder_pair")

    assert block.instances(module) == {"bu_inv_1": 4, "bu_dec2to4_1": 2}
    assert block.unused_cells(module, SCRIPT) == ["bu_dec2to4i_1"]
    assert "module buffered_decoder" in (tmp_path / "netlist.v").read_text()


def test_master_outside_library_below_the_top_names_its_module(tmp_path):
    netlist = tmp_path / "block.v"
    netlist.write_text((CASES / "block_hierarchy.v").read_text().replace("bu_inv_1 b_buffer", "bu_buf_1 b_buffer"))

    with pytest.raises(InputError, match="bu_buf_1' referenced in module `.buffered_decoder'"):
        block.read_netlist(netlist, "decoder_pair", tmp_path)


def test_module_outside_the_top_hierarchy_is_not_checked(tmp_path):
    netlist = tmp_path / "block.v"
    spare = "\nmodule spare (a, y);\n  input a;\n  output y;\n  bu_buf_1 only (.A(a), .Y(y));\nendmodule\n"
    netlist.write_text((CASES / "block_hierarchy.v").read_text() + spare)

    assert set(block.instances(read(tmp_path, netlist, "decoder_pair"))) == {"bu_inv_1", "bu_dec2to4_1"}
    with pytest.raises(InputError, match="bu_buf_1' referenced in module `.spare'"):
        block.read_netlist(netlist, "spare", tmp_path)


def test_script_inserting_a_master_outside_library_fails(tmp_path):
    script = tmp_path / "block.tcl"
    script.write_text(SCRIPT.read_text().replace("{bu_fill_2 bu_fill_1}", "{bu_fill_4 bu_fill_2 bu_fill_1}"))

    with pytest.raises(InputError, match="inserts bu_fill_4"):
        block.unused_cells(read(tmp_path), script)


@pytest.mark.parametrize("name, message", [("block_no_endmodule.v", "syntax error"),
                                           ("block_broken_instance.v", "syntax error"),
                                           ("block_open_module.v", "syntax error"),
                                           ("block_module_twice.v", "Re-definition of module"),
                                           ("block_recursive.v", "recursive")])
def test_netlist_that_yosys_refuses_fails_with_its_message(tmp_path, name, message, capsys):
    with pytest.raises(InputError, match=message):
        block.read_netlist(CASES / name, TOP, tmp_path)

    assert main(["block-netlist", "--netlist", str(CASES / name), "--folder", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err


def test_netlist_without_a_cell_fails(tmp_path):
    with pytest.raises(InputError, match="holds no cell instance"):
        read(tmp_path, CASES / "block_no_cell.v")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(InputError, match="not found"):
        block.read_netlist(tmp_path / "absent.v", TOP, tmp_path)


def test_missing_library_model_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(cells.CELLS, "bu_nor2_1", cells.CELLS["bu_inv_1"])

    with pytest.raises(InputError, match="bu_nor2_1.v"):
        block.read_netlist(NETLIST, TOP, tmp_path)


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(InputError, match="yosys is not on PATH"):
        block.read_netlist(NETLIST, TOP, tmp_path)


@pytest.mark.parametrize("text", ['{"modules": {"bu_block": {"cells": {}}}}', '{"modules": {"bu_block": {"ports": {}, '
                                  '"cells": {"u": {"type": "bu_inv_1", "connections": []}}}}}', '{"modules": ', ''])
def test_garbled_yosys_netlist_fails(tmp_path, text):
    (tmp_path / "netlist.json").write_text(text)

    with pytest.raises(InputError, match="not Yosys's netlist"):
        block.top_module(tmp_path / "netlist.json", TOP)


def test_script_without_inserted_cells_fails():
    with pytest.raises(InputError, match="inserts no tap"):
        block.inserted_cells(CASES / "block_no_taps.tcl")
    with pytest.raises(InputError, match="names 0 tap masters"):
        block.tap_master(CASES / "block_no_taps.tcl")


# what Yosys reads and OpenROAD would not
def test_netlist_written_by_yosys_with_attributes_passes(tmp_path):
    written = tmp_path / "written.v"
    result = subprocess.run(["yosys", "-q", "-p", f"read_verilog -lib {ROOT / 'verilog' / 'bu_inv_1.v'} "
                             f"{ROOT / 'verilog' / 'bu_dec2to4_1.v'} {ROOT / 'verilog' / 'bu_dec2to4i_1.v'}; "
                             f"read_verilog {NETLIST}; hierarchy -top {TOP}; write_verilog {written}"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "(* src =" in written.read_text()

    assert block.instances(read(tmp_path, written)) == {"bu_inv_1": 4, "bu_dec2to4_1": 1, "bu_dec2to4i_1": 1}


def test_parameters_and_attributes_pass(tmp_path):
    module = read(tmp_path, CASES / "block_attributes.v", "attributed_block")

    assert block.instances(module) == {"bu_inv_1": 2, "bu_dec2to4_1": 1}
    assert "(*" not in (tmp_path / "netlist.v").read_text()


@pytest.mark.parametrize("name, top, message", [
    ("block_constant.v", "constant_block", "input B of decoder (bu_dec2to4_1) is tied to the constant 0"),
    ("block_constant_assign.v", "constant_block", "input B of decoder (bu_dec2to4_1) is tied to the constant 0"),
    ("block_constant_port.v", "constant_block", "port spare of module constant_block is tied to the constant 1"),
    ("block_unconnected.v", "open_block", "input B of decoder (bu_dec2to4_1) is not connected"),
    ("block_undriven.v", "open_block", "input B of decoder (bu_dec2to4_1) is on a net that nothing drives"),
    ("block_two_drivers.v", "shorted_block", "two drivers, first/Y and second/Y"),
    ("block_logic.v", "gate_block", "logic that is not a library cell"),
])
def test_netlist_that_would_float_a_gate_fails(tmp_path, name, top, message, capsys):
    with pytest.raises(InputError, match=re.escape(message)):
        read(tmp_path, CASES / name, top)

    assert main(["block-netlist", "--netlist", str(CASES / name), "--top", top, "--folder", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err


def test_constant_fails_before_any_cell_is_drawn(tmp_path):
    result = subprocess.run(["make", "-o", ".venv/bin/python", "block", f"BLOCK_NETLIST={CASES / 'block_constant.v'}",
                             "BLOCK_TOP=constant_block", f"BLOCK_OUT={tmp_path}"],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert "tied to the constant 0" in result.stderr
    assert "bulvgen gds" not in result.stdout


# core size settings
@pytest.mark.parametrize("given, size", [
    ({}, block.Size(sites=40, rows=4)),
    ({"sites": "60"}, block.Size(sites=60, rows=4)),
    ({"sites": "60", "rows": "3"}, block.Size(sites=60, rows=3)),
    ({"utilisation": "0.7"}, block.Size(utilisation=0.7)),
    ({"utilisation": "0.999"}, block.Size(utilisation=0.999)),
])
def test_size_settings(given, size):
    assert block.size_settings(**given) == size


@pytest.mark.parametrize("given, message", [
    ({"utilisation": "0.7", "sites": "40"}, "BLOCK_UTILISATION=0.7 and BLOCK_SITES=40 both set the core size"),
    ({"utilisation": "0.7", "rows": "4"}, "BLOCK_UTILISATION=0.7 and BLOCK_ROWS=4 both set the core size"),
    ({"utilisation": "0.7", "sites": "40", "rows": "4"}, "BLOCK_SITES=40 and BLOCK_ROWS=4 both set"),
    ({"utilisation": "1"}, "not a fraction between 0 and 1"),
    ({"utilisation": "0"}, "not a fraction between 0 and 1"),
    ({"utilisation": "40%"}, "not a fraction between 0 and 1"),
    ({"utilisation": "nan"}, "not a fraction between 0 and 1"),
    ({"sites": "0"}, "BLOCK_SITES is 0, not a positive whole number"),
    ({"rows": "2.5"}, "BLOCK_ROWS is 2.5, not a positive whole number"),
])
def test_size_settings_refused(given, message):
    with pytest.raises(InputError, match=re.escape(message)):
        block.size_settings(**given)


def test_conflicting_make_variables_stop_before_the_netlist_is_read(tmp_path):
    result = subprocess.run(["make", "-o", ".venv/bin/python", "block-netlist", "BLOCK_UTILISATION=0.5", "BLOCK_SITES=40",
                             "BLOCK_ROWS=4", f"BLOCK_OUT={tmp_path}"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "BLOCK_UTILISATION=0.5 and BLOCK_SITES=40 and BLOCK_ROWS=4 both set the core size" in result.stderr
    assert not (tmp_path / "netlist.v").exists()


# the script's settings
def test_grid_keeps_the_block_tracks():
    assert block.grid() == {
        "SITE_WIDTH": "0.460", "ROW_HEIGHT": "2.380", "RAIL_WIDTH": "0.480",
        "LI1_TRACKS": "0.230,0.460,0.170,0.340", "MET1_TRACKS": "0.170,0.340,0.170,0.340",
        "MET2_TRACKS": "0.230,0.460,0.230,0.460", "MET3_TRACKS": "0.340,0.680,0.340,0.680",
        "MET4_TRACKS": "0.460,0.920,0.460,0.920", "MET5_TRACKS": "1.700,3.400,1.700,3.400",
    }


def run_script(tmp_path, **changes):
    """The block script on settings that pass its checks, changed by name; None removes one.  A missing tech LEF stops
    the run just after the checks."""
    settings = {"BLOCK_OUT": str(tmp_path), "BLOCK_NETLIST": str(NETLIST), "BLOCK_TOP": TOP, "BLOCK_SITES": "40",
                "BLOCK_ROWS": "4", "TAP_PITCH": "29.90", "BLOCK_SEED": "1",
                "TECH_LEF": str(tmp_path / "absent.tlef"), "CELL_LEFS": str(tmp_path / "absent.lef"), **block.grid()}
    settings.update(changes)
    env = {"PATH": os.environ["PATH"], **{name: value for name, value in settings.items() if value is not None}}
    result = subprocess.run(["openroad", "-exit", "-no_init", str(SCRIPT)], env=env, cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    return result.stdout + result.stderr


@pytest.mark.parametrize("changes", [{}, {"BLOCK_SITES": "1", "BLOCK_ROWS": "1"}, {"BLOCK_SEED": "7"}])
def test_script_accepts_settings_within_limits(tmp_path, changes):
    log = run_script(tmp_path, **changes)
    assert "absent.tlef" in log
    assert "which make block sets" not in log and " not a" not in log


@pytest.mark.parametrize("changes, message", [
    ({"SITE_WIDTH": None}, "SITE_WIDTH is not set"),
    ({"BLOCK_TOP": ""}, "BLOCK_TOP is not set"),
    ({"MET3_TRACKS": None}, "MET3_TRACKS is not set"),
    ({"ROW_HEIGHT": "2,38"}, "ROW_HEIGHT is 2,38, not a positive length"),
    ({"RAIL_WIDTH": "0"}, "RAIL_WIDTH is 0, not a positive length"),
    ({"TAP_PITCH": "wide"}, "TAP_PITCH is wide, not a positive length"),
    ({"MET2_TRACKS": "0.230,0.460,0.230"}, "MET2_TRACKS is 0.230,0.460,0.230, not 4 positive lengths"),
    ({"LI1_TRACKS": "0.230,0.460,0.170,0.340,0.1"}, "not 4 positive lengths"),
    ({"MET5_TRACKS": "1.700,-3.400,1.700,3.400"}, "not 4 positive lengths"),
    ({"BLOCK_SITES": "0"}, "BLOCK_SITES is 0, not a positive whole number"),
    ({"BLOCK_ROWS": "2.5"}, "BLOCK_ROWS is 2.5, not a positive whole number"),
    ({"BLOCK_ROWS": None}, "BLOCK_ROWS is not set"),
    ({"BLOCK_SEED": "0"}, "BLOCK_SEED is 0, not a positive whole number"),
])
def test_script_refuses_a_missing_or_bad_setting(tmp_path, changes, message):
    log = run_script(tmp_path, **changes)
    assert message in log
    assert "absent.tlef" not in log


# the GDS merge
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("merge")
    assert main(["gds", "bu_inv_1", "bu_tap", "--out", str(out)]) == 0
    assert main(["lef", "bu_inv_1", "bu_tap", "--out", str(out)]) == 0
    return out


def merge(drawn, definition, names, out):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    lefs = [kit / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef", drawn / "lef" / "unitbu.lef"]
    lefs += [drawn / "lef" / f"{name}.lef" for name in ("bu_inv_1", "bu_tap")]
    command = ["klayout", "-b", "-r", str(ROOT / "block" / "merge.py"), "-rd", f"def_file={definition}", "-rd", f"gds_out={out}",
               "-rd", "gds_files=" + " ".join(str(drawn / "gds" / f"{name}.gds") for name in names),
               "-rd", "lef_files=" + " ".join(map(str, lefs)), "-rd", f"layer_map={kit / 'libs.tech/klayout/tech/sky130A.map'}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def test_merge_places_the_drawn_cells(drawn, tmp_path):
    import gdstk

    result = merge(drawn, CASES / "merge_pair.def", ["bu_inv_1", "bu_tap"], tmp_path / "pair.gds")
    assert result.returncode == 0, result.stderr

    merged = {cell.name: cell for cell in gdstk.read_gds(str(tmp_path / "pair.gds")).cells}
    source = gdstk.read_gds(str(drawn / "gds" / "bu_inv_1.gds")).cells[0]
    assert [cell.name for cell in gdstk.read_gds(str(tmp_path / "pair.gds")).top_level()] == ["merge_pair"]
    assert len(merged["bu_inv_1"].polygons) == len(source.polygons)
    assert {(ref.cell.name, tuple(ref.origin)) for ref in merged["merge_pair"].references} == {("bu_tap", (0, 0)), ("bu_inv_1", (0.92, 0))}


def test_merge_refuses_a_missing_cell_layout(drawn, tmp_path):
    result = merge(drawn, CASES / "merge_pair.def", ["bu_inv_1"], tmp_path / "short.gds")
    assert result.returncode != 0
    assert "bu_tap" in result.stderr
    assert not (tmp_path / "short.gds").exists()


def test_merge_refuses_garbled_def(drawn, tmp_path):
    result = merge(drawn, CASES / "merge_garbled.def", ["bu_inv_1", "bu_tap"], tmp_path / "garbled.gds")
    assert result.returncode != 0
    assert not (tmp_path / "garbled.gds").exists()



# places between taps
DISTANCE = 32
TAP = 2


@pytest.fixture(scope="module")
def abstracts(tmp_path_factory):
    out = tmp_path_factory.mktemp("abstracts")
    assert main(["lef", "--out", str(out)]) == 0
    return out / "lef"


def lef_files(abstracts):
    return [abstracts / "unitbu.lef"] + [abstracts / f"{name}.lef" for name in cells.CELLS]


def kit_lef():
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def tapcell(abstracts, sites, rows):
    settings = {"TECH_LEF": str(kit_lef()), "CELL_LEFS": " ".join(map(str, lef_files(abstracts))), "NETLIST": str(NETLIST),
                "TOP": TOP, "SITES": str(sites), "ROWS": str(rows), "DISTANCE": "14.95"}
    result = subprocess.run(["openroad", "-exit", "-no_init", str(CASES / "tapcell.tcl")], env={**os.environ, **settings},
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    found = {}
    for line in result.stdout.splitlines():
        if line.startswith("tap "):
            site, row = map(int, line.split()[1:])
            found.setdefault(row, []).append(site)
    return {row: sorted(starts) for row, starts in found.items()}


# the cores hold the first and last rows, the inner rows of both parities, and a tap moved left to abut the end cap
@pytest.mark.parametrize("sites, rows", [(40, 4), (140, 6), (35, 3), (67, 3), (99, 5), (50, 1), (34, 2)])
def test_taps_where_tapcell_puts_them(abstracts, sites, rows):
    plan = block.Floorplan(sites, rows)
    expected = {row: block.tap_starts(plan, row, DISTANCE, TAP) for row in range(rows)}

    assert tapcell(abstracts, sites, rows) == expected


def test_tapcell_distance_rounds_down():
    assert block.tapcell_distance(29900) == 32
    assert block.tapcell_distance(29440) == 32
    assert block.tapcell_distance(29438) == 31


def test_library_block_rows():
    spans = block.free_spans(block.Floorplan(40, 4), DISTANCE, TAP)

    assert spans == [[(2, 32), (34, 38)], [(2, 38)], [(2, 32), (34, 38)], [(2, 32), (34, 38)]]


# a 20-site two-row cell on 130 sites by 4 rows: the pairs are rows 0 and 1, and 2 and 3; row 0 and row 3 have taps
# at 32, 64 and 96, row 1 at 64 and row 2 at 32 and 96, so both pairs leave four stretches of 30 sites free in both
# rows, 2 to 32, 34 to 64, 66 to 96 and 98 to 128, each with one place: 8 places, where a count of rows would give
# two pairs of 126 sites and 12. A one-row cell of 20 sites has 4, 6, 5 and 4 places in rows 0 to 3
def test_places_of_a_two_row_cell_by_hand():
    spans = block.free_spans(block.Floorplan(130, 4), DISTANCE, TAP)

    assert block.places(20, 2, spans) == 8
    assert block.places(20, 1, spans) == 4 + 6 + 5 + 4


@pytest.mark.parametrize("height, widest", [(1, 62), (2, 30)])
def test_widest_place(height, widest):
    assert block.widest_place(height, DISTANCE, TAP) == widest


@pytest.mark.parametrize("shape, message", [((31, 2), "31 sites and 2 rows has no place"), ((63, 1), "63 sites and 1 rows has no place")])
def test_cell_with_no_place_at_any_size_fails(shape, message):
    assert block.floorplans([(30, 2)], 0.5, DISTANCE, TAP)
    assert block.floorplans([(62, 1)], 0.5, DISTANCE, TAP)
    with pytest.raises(InputError, match=message):
        block.floorplans([shape, (3, 1)], 0.5, DISTANCE, TAP)


# 60 sites by 3 rows leaves 30 and 24 sites in rows 0 and 2 and 56 in row 1: seven places for an 18-site cell
def test_exact_fit_is_not_enough():
    plan = block.Floorplan(60, 3)
    spans = block.free_spans(plan, DISTANCE, TAP)

    assert block.places(18, 1, spans) == 7
    assert block.shortfall([(18, 1)] * 6, plan, DISTANCE, TAP) is None
    assert block.shortfall([(18, 1)] * 7, plan, DISTANCE, TAP) == "no spare place for a cell of 18 sites"
    assert block.shortfall([(18, 1)] * 8, plan, DISTANCE, TAP) == "no place for every cell (7 places for 8 cells of 18 sites)"


# 60 by 3 has 54, 56 and 54 free sites in its rows, and 90% of 164 is 147.6
def test_fill_limit():
    plan = block.Floorplan(60, 3)

    assert block.shortfall([(3, 1)] * 49, plan, DISTANCE, TAP) is None
    assert block.shortfall([(3, 1)] * 48 + [(4, 1)], plan, DISTANCE, TAP) == "the cells fill 148 of 164 free sites, over 90%"


@pytest.mark.parametrize("shapes", [[(18, 1)] * 2 + [(3, 1)] * 4, [(3, 1)] * 4 + [(18, 1)] * 2])
def test_packing_does_not_depend_on_the_order(shapes):
    spans = block.free_spans(block.Floorplan(28, 3), DISTANCE, TAP)

    assert block.pack(shapes, spans) == [[], [], [(2, 26)]]


def test_narrow_cells_that_cannot_share_a_row_fail():
    spans = block.free_spans(block.Floorplan(24, 2), DISTANCE, TAP)

    assert block.unplaced([(18, 1), (18, 1), (3, 1)], spans) == "no place for every cell (the narrower cells do not fit beside the wider)"


# four bu_inv_1 of 3 sites and two bu_dec2to4_1 of 18 fill 48 site rows, so at 0.75 the core needs 64. The smaller
# cores within the aspect limit either leave no 18-site stretch free after the inverters (22, 23, 24, 25, 26 and 27
# by 3) or are too narrow for a decoder (16 to 21 by 4). At 28 by 3 the decoders take rows 0 and 1 with two
# inverters each beside them, and row 2 stays free
def test_core_from_utilisation_by_hand():
    shapes = [(3, 1)] * 4 + [(18, 1)] * 2

    assert block.floorplans(shapes, 0.75, DISTANCE, TAP)[0] == block.Floorplan(28, 3)


def test_floorplans_grow_from_the_smallest():
    plans = block.floorplans([(18, 1)] * 6, 0.7, DISTANCE, TAP)

    assert [plan.area for plan in plans] == sorted(plan.area for plan in plans)
    assert all(0.5 <= plan.aspect <= 2 for plan in plans)
    assert plans[0].area >= 6 * 18 / 0.7


def test_fixed_core_too_small_fails():
    with pytest.raises(InputError, match="a core of 40 sites by 4 rows has no place for every cell .5 places for 6 cells of 18 sites"):
        block.check_fixed([(18, 1)] * 6, block.Floorplan(40, 4), DISTANCE, TAP)


def test_lef_sizes(abstracts):
    sizes = block.lef_sizes(lef_files(abstracts))

    assert sizes["bu_dec2to4_1"] == (18, 1) and sizes["bu_inv_1"] == (3, 1) and sizes["bu_tap"] == (2, 1)


@pytest.mark.parametrize("text, message", [("MACRO odd\n  SIZE 0.500 BY 2.380 ;\nEND odd\n", "not whole sites and rows"),
                                           ("MACRO bare\n  CLASS CORE ;\nEND bare\n", "macro bare has no SIZE")])
def test_garbled_lef_size_fails(tmp_path, text, message):
    (tmp_path / "cell.lef").write_text(text)

    with pytest.raises(InputError, match=message):
        block.lef_sizes([tmp_path / "cell.lef"])


def test_master_without_lef_fails():
    with pytest.raises(InputError, match="no LEF macro for bu_nor2_1"):
        block.shapes_of({"bu_nor2_1": 1}, {"bu_inv_1": (3, 1)})


# retries after a failed detailed placement
def fake_openroad(monkeypatch, logs):
    calls = []

    def run(command, env, stdout, stderr):
        calls.append((env["BLOCK_SITES"], env["BLOCK_ROWS"]))
        text, code = logs[len(calls) - 1]
        stdout.write(text)
        return subprocess.CompletedProcess(command, code)

    monkeypatch.setattr(block.subprocess, "run", run)
    return calls


PLANS = [block.Floorplan(60, 3), block.Floorplan(61, 3), block.Floorplan(60, 4), block.Floorplan(62, 3), block.Floorplan(63, 3)]
FAILED = ("[ERROR DPL-0036] Detailed placement failed.\n", 1)


def test_failed_placement_grows_one_step(tmp_path, monkeypatch, capsys):
    calls = fake_openroad(monkeypatch, [FAILED, ("routed\n", 0)])

    assert block.route(tmp_path, TOP, PLANS, {}, SCRIPT) == PLANS[1]
    assert calls == [("60", "3"), ("61", "3")]
    assert "grows one step" in capsys.readouterr().out


def test_retries_are_bounded(tmp_path, monkeypatch):
    calls = fake_openroad(monkeypatch, [FAILED] * 5)

    with pytest.raises(InputError, match="DPL-0036"):
        block.route(tmp_path, TOP, PLANS, {}, SCRIPT)
    assert len(calls) == block.RETRIES + 1


def test_other_failure_is_not_retried(tmp_path, monkeypatch):
    calls = fake_openroad(monkeypatch, [("[ERROR GRT-0118] Routing congestion too high.\n", 1), ("routed\n", 0)])

    with pytest.raises(InputError, match="GRT-0118"):
        block.route(tmp_path, TOP, PLANS, {}, SCRIPT)
    assert len(calls) == 1


def test_missing_openroad_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))

    with pytest.raises(InputError, match="openroad is not on PATH"):
        block.route(tmp_path, TOP, PLANS, {}, SCRIPT)


def test_fixed_core_is_not_retried(tmp_path, monkeypatch):
    calls = fake_openroad(monkeypatch, [FAILED, ("routed\n", 0)])

    with pytest.raises(InputError, match="DPL-0036"):
        block.route(tmp_path, TOP, PLANS[:1], {}, SCRIPT)
    assert len(calls) == 1


# routed blocks
def route_netlist(abstracts, folder, netlist, top, **size):
    options = [f"--{name}={value}" for name, value in size.items()]
    assert main(["block-netlist", "--netlist", str(netlist), "--top", top, "--folder", str(folder)] + options) == 0
    assert main(["block-route", "--top", top, "--folder", str(folder), "--tech-lef", str(kit_lef()), "--lef",
                 *map(str, lef_files(abstracts))] + options) == 0
    rows = [line.split() for line in (folder / "6_final.def").read_text().splitlines() if line.startswith("ROW ")]
    return [(words[2], int(words[7])) for words in rows]


def test_core_from_utilisation(abstracts, tmp_path):
    found = route_netlist(abstracts, tmp_path, CASES / "block_hierarchy.v", "decoder_pair", utilisation="0.75")

    assert [sites for site, sites in found if site == "unitbu"] == [28] * 3


@pytest.mark.parametrize("name, top", [("block_six_decoders.v", "six_decoders"), ("block_seven_decoders.v", "seven_decoders")])
def test_decoders_alone_route_at_0_7(abstracts, tmp_path, name, top):
    route_netlist(abstracts, tmp_path, CASES / name, top, utilisation="0.7")

    components = (tmp_path / "6_final.def").read_text()
    assert len(re.findall(r" bu_dec2to4i?_1 \+ PLACED", components)) == len(re.findall(r"bu_dec2to4", (CASES / name).read_text()))


# 40 sites by 4 rows has five places for the six decoders. The next plan at 0.7 has a decoder in each of seven rows
def test_failed_placement_routes_on_the_next_plan(abstracts, tmp_path, capsys):
    netlist = CASES / "block_six_decoders.v"
    block.check_netlist(block.read_netlist(netlist, "six_decoders", tmp_path), netlist)
    settings = {"TECH_LEF": str(kit_lef()), "CELL_LEFS": " ".join(map(str, lef_files(abstracts))), "TAP_PITCH": "29.90",
                "BLOCK_SEED": "1"}
    plans = block.floorplans([(18, 1)] * 6, 0.7, DISTANCE, TAP)

    assert plans[0] == block.Floorplan(23, 7)
    assert block.route(tmp_path, "six_decoders", [block.Floorplan(40, 4)] + plans, settings, SCRIPT) == plans[0]
    assert "DPL-0036" in capsys.readouterr().out


# the fixed target of 0.6 placed this netlist at 0.83 and failed at 0.84
def test_dense_netlist_routes_where_the_fixed_target_placed_it(abstracts, tmp_path):
    found = route_netlist(abstracts, tmp_path, CASES / "block_dense.v", "dense_chain", utilisation="0.83")

    assert found


# a user's block
def block_commands(*variables):
    result = subprocess.run(["make", "-n", "-o", ".venv/bin/python", "block", *variables], cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.replace("\\\n", " ").splitlines()
    return [line for line in lines if "bulvgen block-" in line or "merge.py" in line]


def test_library_block_is_built_in_build_block():
    commands = block_commands()

    assert "--folder build/block " in commands[0] and "--every-cell" in commands[0]
    assert "def_file=build/block/6_final.def" in commands[-1]


def test_user_block_is_built_in_a_folder_of_its_own():
    commands = block_commands(f"BLOCK_NETLIST={CASES / 'block_six_decoders.v'}", "BLOCK_TOP=six_decoders", "BLOCK_UTILISATION=0.7")

    assert "--folder build/block/six_decoders " in commands[0] and "--every-cell" not in commands[0]
    assert '--utilisation "0.7"' in commands[1]
    assert "def_file=build/block/six_decoders/6_final.def" in commands[-1]


def test_library_netlist_under_another_top_is_a_user_block():
    commands = block_commands("BLOCK_TOP=other")

    assert "--folder build/block/other " in commands[0]


# a 62-site cell needs an odd inner row of at least 66 sites, and within the aspect limit 7 rows: 462 site rows, which
# is within four times 62 / 0.4 and past four times 62 / 0.999
def test_area_limit():
    plans = block.floorplans([(62, 1)], 0.4, DISTANCE, TAP)
    assert plans[0].area <= 4 * 62 / 0.4 and plans[0].rows >= 7

    with pytest.raises(InputError, match="no core of up to 4 times"):
        block.floorplans([(62, 1)], 0.999, DISTANCE, TAP)
