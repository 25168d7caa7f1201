import os
import subprocess
from pathlib import Path

import pytest

from bulvgen import block
from bulvgen.__main__ import main
from bulvgen.errors import InputError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
CONFIG = ROOT / "signoff" / "bulvgen.toml"
NETLIST = ROOT / "block" / "bu_block.v"
SCRIPT = ROOT / "block" / "block.tcl"


def test_block_uses_every_library_cell():
    assert block.unused_cells(CONFIG, NETLIST, SCRIPT) == []


def test_script_inserts_taps_and_fills():
    assert block.inserted_cells(SCRIPT) == {"bu_tap", "bu_fill_1", "bu_fill_2"}


def test_netlist_holds_the_logic_cells():
    assert block.netlist_cells(NETLIST) == {"bu_inv_1", "bu_dec2to4_1", "bu_dec2to4i_1"}


def test_cell_added_to_library_and_missing_from_block_fails(tmp_path):
    config = tmp_path / "bulvgen.toml"
    config.write_text(CONFIG.read_text().replace('cells = ["bu_inv_1",', 'cells = ["bu_nor2_1", "bu_inv_1",', 1))

    assert block.unused_cells(config, NETLIST, SCRIPT) == ["bu_nor2_1"]
    assert main(["block-cells", "--config", str(config)]) == 2


def test_master_outside_library_fails(tmp_path):
    netlist = tmp_path / "block.v"
    netlist.write_text(NETLIST.read_text().replace("bu_inv_1 a_first", "bu_inv_9 a_first"))

    with pytest.raises(InputError, match="bu_inv_9"):
        block.unused_cells(CONFIG, netlist, SCRIPT)


@pytest.mark.parametrize("name", ["block_no_endmodule.v", "block_broken_instance.v"])
def test_garbled_netlist_fails(name):
    with pytest.raises(InputError):
        block.netlist_cells(CASES / name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(InputError, match="not found"):
        block.netlist_cells(tmp_path / "absent.v")


def test_script_without_inserted_cells_fails():
    with pytest.raises(InputError, match="inserts no tap"):
        block.inserted_cells(CASES / "block_no_taps.tcl")


def test_configuration_without_cells_fails(tmp_path):
    config = tmp_path / "bulvgen.toml"
    config.write_text("[library]\nlayout = 'x'\n")
    with pytest.raises(InputError, match="cells"):
        block.library_cells(config)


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
