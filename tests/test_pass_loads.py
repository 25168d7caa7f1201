import json
import re
import subprocess
from pathlib import Path

import pytest

from bulvgen import conditions, lef, paths
from bulvgen.paths import PathError

CASES = Path(__file__).parent / "cases"
COMMAND = Path("sta/pass_loads.tcl").resolve()
LIBRARY = ("bu_inv_1", "bu_dec2to4_1", "bu_dec2to4i_1")
CORNERS = list(conditions.corners())

# a share of the limit that puts a load clearly on one side of it
STEP = 0.05e-15

OVER = re.compile(r"^bulvgen_pass_loads: net (\S+) real load ([0-9.]+) fF over the limit of ([0-9.]+) fF$", re.M)


def run(tmp_path, corner, netlist, top, lines, cells=LIBRARY, source=True):
    """OpenSTA on one netlist with the committed Liberty of a corner, as (exit status, what it printed)."""
    script = [f"read_liberty {Path('lib', corner, cell + '.lib').resolve()}" for cell in cells]
    script += [f"read_verilog {(CASES / netlist).resolve()}", f"link_design {top}"]
    script += ["proc total {name} {",
               "  set net [get_nets $name]",
               "  set scene [sta::cmd_scene]",
               '  puts "total $name [expr {[$net pin_capacitance $scene max] + [$net wire_capacitance $scene max]}]"',
               "}"]
    if source:
        script.append(f"source {COMMAND}")
    (tmp_path / "run.tcl").write_text("\n".join(script + lines) + "\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", "run.tcl"], cwd=tmp_path,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return result.returncode, result.stdout + result.stderr


def near(value, rel=1e-6, abs=0):
    """A figure in F within single precision of another, with no absolute tolerance below it."""
    return pytest.approx(value, rel=rel, abs=abs)


def reported(text):
    """Each net over the limit, with its real load and the limit in F."""
    return [(name, float(load) * 1e-15, float(bound) * 1e-15) for name, load, bound in OVER.findall(text)]


def one_over(text, net, real, corner):
    (name, load, bound), = reported(text)
    assert name == net

    # three decimals of fF, from loads held in single precision
    assert load == near(real, abs=0.0011e-15)
    assert bound == near(limit(corner), abs=0.0006e-15)


def totals(text):
    found = {}
    for name, value in re.findall(r"^total (\S+) (\S+)$", text, re.M):
        found.setdefault(name, []).append(float(value))
    return found


def receiver(corner):
    """The input capacitance of bu_inv_1 that OpenSTA takes for the latest timing, the greater of its two edges."""
    pin = paths.read_cell(Path("lib", corner, "bu_inv_1.lib"), "bu_inv_1")[0].find("pin", "A")[0]
    return max(float(pin.attributes[f"{edge}_capacitance"]) for edge in ("rise", "fall")) * 1e-12


def limit(corner, cell="bu_dec2to4_1", pin="D1"):
    return paths.read_max_capacitance(Path("lib", corner, f"{cell}.lib"), cell, pin)


def timing(lines):
    """Lines that time the path from b through D1 to y, each report after a marker."""
    return ["create_clock -name path -period 1e9", "set_input_delay 0 -clock path [get_ports {a b}]",
            "set_input_transition 60 [get_ports {a b}]", "set_case_analysis 0 [get_ports a]"] + lines


def arrivals(text):
    found = []
    for part in text.split("report\n")[1:]:
        body = part[:part.rindex("}") + 1]
        steps = json.loads(body)["checks"][0]["source_path"]
        found.append(float(steps[-1]["arrival"]))
    return found


REPORT = ['puts "report"', "report_checks -unconstrained -rise_from [get_ports b] -through [get_pins dec/D1] "
                           "-to [get_ports y] -format json"]


# the limit

@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", [-1, 1])
def test_load_just_past_the_limit(tmp_path, corner, side):
    wire = limit(corner) - 2 * receiver(corner) + side * STEP
    status, text = run(tmp_path, corner, "pass_loads_flat.v", "pass_flat",
                       [f"set_load {wire * 1e12:.9f} [get_nets d1]", "bulvgen_pass_loads", "total d1"])
    assert status == 0, text
    real = 2 * receiver(corner) + wire
    assert totals(text)["d1"] == near([2 * real])
    if side < 0:
        assert reported(text) == []
        assert "1 pass output nets set to twice their real load, 0 over the limit" in text
    else:
        one_over(text, "d1", real, corner)


# what counts as the real load

@pytest.mark.parametrize("corner", CORNERS)
def test_parasitics_read_before_the_command_count(tmp_path, corner):
    spef = (CASES / "pass_loads_flat.spef").resolve()
    plain = timing([f"read_spef {spef}", "total d1"] + REPORT)
    status, text = run(tmp_path, corner, "pass_loads_flat.v", "pass_flat", plain + ["bulvgen_pass_loads", "total d1"]
                       + REPORT)
    assert status == 0, text
    real = 2 * receiver(corner) + 6.5e-15
    before, after = totals(text)["d1"]
    assert before == near(real)
    assert after == near(2 * real)
    one_over(text, "d1", real, corner)
    without, under = arrivals(text)
    assert under > without * 1.1


@pytest.mark.parametrize("corner", CORNERS)
def test_port_loads_count(tmp_path, corner):
    status, text = run(tmp_path, corner, "pass_loads_flat.v", "pass_flat",
                       ["set_load 0.003 [get_ports d1]", "set_load -wire_load 0.001 [get_ports d1]",
                        "bulvgen_pass_loads", "total d1"])
    assert status == 0, text
    assert totals(text)["d1"] == near([2 * (2 * receiver(corner) + 4e-15)])


@pytest.mark.parametrize("corner", CORNERS)
def test_second_run_changes_no_load(tmp_path, corner):
    status, text = run(tmp_path, corner, "pass_loads_flat.v", "pass_flat",
                       timing(["set_load 0.002 [get_nets d1]", "bulvgen_pass_loads", "total d1"] + REPORT
                              + ["bulvgen_pass_loads", "total d1"] + REPORT))
    assert status == 0, text
    first, second = totals(text)["d1"]
    assert first == near(2 * (2 * receiver(corner) + 2e-15))
    assert second == near(first)
    once, twice = arrivals(text)
    assert once == twice


@pytest.mark.parametrize("corner", CORNERS)
def test_load_set_again_is_measured_again(tmp_path, corner):
    status, text = run(tmp_path, corner, "pass_loads_flat.v", "pass_flat",
                       ["set_load 0.002 [get_nets d1]", "bulvgen_pass_loads", "set_load 0.001 [get_nets d1]",
                        "bulvgen_pass_loads", "total d1"])
    assert status == 0, text
    assert totals(text)["d1"] == near([2 * (2 * receiver(corner) + 1e-15)])


@pytest.mark.parametrize("corner", CORNERS)
def test_pass_output_inside_a_hierarchy(tmp_path, corner):
    status, text = run(tmp_path, corner, "pass_loads_hierarchy.v", "pass_outer",
                       ["set_load 0.001 [get_nets q]", "total q", "bulvgen_pass_loads", "total q", "total block/q"])
    assert status == 0, text
    real = 3 * receiver(corner) + 1e-15
    assert totals(text) == {"q": [near(real), near(2 * real)],
                            "block/q": [near(2 * real)]}
    assert "1 pass output nets set to twice their real load, 0 over the limit" in text


@pytest.mark.parametrize("corner", CORNERS)
def test_every_pass_output_of_the_registry_and_no_other(tmp_path, corner):
    nets = ["d0", "d1", "d2", "d3", "i0", "i1", "i2", "i3"]
    status, text = run(tmp_path, corner, "pass_loads_every_output.v", "pass_every",
                       ["bulvgen_pass_loads"] + [f"total {net}" for net in nets])
    assert status == 0, text
    doubled = {net for net in nets if totals(text)[net] == [near(2 * receiver(corner))]}
    single = {net for net in nets if totals(text)[net] == [near(receiver(corner))]}
    assert doubled == {arc.output.lower() for arc in paths.pass_arcs()}
    assert single == set(nets) - doubled
    assert "6 pass output nets set to twice their real load, 0 over the limit" in text


# designs the command cannot serve

def test_design_without_a_pass_output(tmp_path):
    status, text = run(tmp_path, "tt", "pass_loads_none.v", "pass_none", ['puts "found <[bulvgen_pass_loads]>"'])
    assert status == 0, text
    assert "the design has no connected pass output of bu_dec2to4_1 or bu_dec2to4i_1" in text
    assert "found <>" in text


def test_design_without_the_library_liberty_fails(tmp_path):
    status, text = run(tmp_path, "tt", "pass_loads_flat.v", "pass_flat", ["bulvgen_pass_loads"], cells=("bu_inv_1",))
    assert status != 0
    assert "instance dec of bu_dec2to4_1 has no Liberty" in text


def test_unlinked_design_fails(tmp_path):
    (tmp_path / "run.tcl").write_text(f"source {COMMAND}\nbulvgen_pass_loads\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "run.tcl"], cwd=tmp_path, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    assert result.returncode != 0
    assert "link the design first" in result.stdout + result.stderr


# the table of pass outputs

def test_committed_table_is_the_one_built():
    assert Path("sta", paths.OUTPUTS_TABLE).read_text() == paths.outputs_table("lib")


def test_table_names_every_pass_output_with_its_limit():
    text = paths.outputs_table("lib")
    for arc in paths.pass_arcs():
        line = next(line for line in text.splitlines() if line.strip().startswith(arc.cell + " "))
        assert f"{arc.output} {conditions.PASS_LIMIT * 1e-12:.6g}" in line


def test_limits_that_differ_between_corners_fail(tmp_path):
    for corner in CORNERS:
        for cell in ("bu_dec2to4_1", "bu_dec2to4i_1"):
            text = Path("lib", corner, f"{cell}.lib").read_text()
            if corner == "ss" and cell == "bu_dec2to4i_1":
                text = text.replace(f"max_capacitance : {conditions.PASS_LIMIT}", "max_capacitance : 0.0079")
            lef.write_text(tmp_path / corner / f"{cell}.lib", text)
    with pytest.raises(PathError, match="bu_dec2to4i_1 I0: max_capacitance differs between corners"):
        paths.outputs_table(tmp_path)


def test_table_without_a_liberty_fails(tmp_path):
    with pytest.raises(PathError, match="no Liberty for bu_dec2to4_1"):
        paths.outputs_table(tmp_path)
