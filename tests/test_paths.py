import json
import os
from pathlib import Path

import pytest

from bulvgen import conditions, liberty, paths
from bulvgen.cells import DVL, TRANSMISSION_GATE, Cell, Pass
from bulvgen.paths import Compared, PassArc, PassPath, PathError, Point, Timing
from bulvgen.spice import SimulationError

CORNERS = conditions.corners()
TT = CORNERS["tt"]
BUILD_LIB = Path("build/lib")

# (cell, output, corner) where the library's method leaves a stage outside the bounds, with the worst figure
MISSES = {
    ("bu_dec2to4_1", "D1", "ss"): "9 of 90 stage arrivals outside; greatest 1.483 at the pass stage (slew 500 ns, load 8 fF, "
                                  "input rise)",
    ("bu_dec2to4_1", "D1", "tt"): "9 of 90 stage arrivals outside; least 0.948 at the driver stage (slew 600 ns, load 8 fF, "
                                  "input fall); greatest 1.486 at the pass stage (slew 5 ns, load 8 fF, input rise)",
    ("bu_dec2to4_1", "D2", "ss"): "20 of 90 stage arrivals outside; least 0.906 at the receiver stage (slew 500 ns, load "
                                  "1.94 fF, input fall); greatest 1.457 at the receiver stage (slew 500 ns, load 8 fF, "
                                  "input rise)",
    ("bu_dec2to4_1", "D2", "tt"): "15 of 90 stage arrivals outside; least 0.940 at the receiver stage (slew 5 ns, load 2.1 fF, "
                                  "input fall); greatest 1.372 at the receiver stage (slew 5 ns, load 8 fF, input rise)",
    ("bu_dec2to4_1", "D3", "tt"): "1 of 90 stage arrivals outside; least 0.949 at the driver stage (slew 600 ns, load 8 fF, "
                                  "input fall)",
    ("bu_dec2to4i_1", "I0", "tt"): "1 of 90 stage arrivals outside; least 0.947 at the driver stage (slew 600 ns, load 8 fF, "
                                   "input fall)",
    ("bu_dec2to4i_1", "I1", "ss"): "23 of 90 stage arrivals outside; least 0.883 at the receiver stage (slew 500 ns, load "
                                   "1.94 fF, input rise); greatest 1.328 at the driver stage (slew 500 ns, load 8 fF, "
                                   "input rise)",
    ("bu_dec2to4i_1", "I1", "tt"): "12 of 90 stage arrivals outside; least 0.902 at the driver stage (slew 600 ns, load 8 fF, "
                                   "input fall); greatest 1.350 at the driver stage (slew 5 ns, load 8 fF, input rise)",
    ("bu_dec2to4i_1", "I2", "ss"): "1 of 90 stage arrivals outside; least 0.949 at the receiver stage (slew 500 ns, load "
                                   "4 fF, input rise)",
    ("bu_dec2to4i_1", "I2", "tt"): "1 of 90 stage arrivals outside; least 0.950 at the driver stage (slew 600 ns, load 8 fF, "
                                   "input fall)",
}


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make before the tests")
    return path


def arc(output="D1"):
    return next(item for item in paths.pass_arcs() if item.output == output)


# the pass arcs of the registry

def test_six_pass_arcs_with_their_devices():
    found = [(item.cell, item.pin, item.output, item.kind, item.edges) for item in paths.pass_arcs()]
    assert found == [
        ("bu_dec2to4_1", "B", "D1", TRANSMISSION_GATE, ("rise", "fall")),
        ("bu_dec2to4_1", "B", "D3", TRANSMISSION_GATE, ("rise", "fall")),
        ("bu_dec2to4_1", "A", "D2", DVL, ("rise",)),
        ("bu_dec2to4i_1", "B", "I0", TRANSMISSION_GATE, ("rise", "fall")),
        ("bu_dec2to4i_1", "B", "I2", TRANSMISSION_GATE, ("rise", "fall")),
        ("bu_dec2to4i_1", "A", "I1", DVL, ("fall",)),
    ]


def test_side_state_opens_the_device():
    sides = {item.output: item.side for item in paths.pass_arcs()}
    assert sides == {"D1": (("A", 0),), "D3": (("A", 1),), "D2": (("B", 0),), "I0": (("A", 0),),
                     "I2": (("A", 1),), "I1": (("B", 1),)}


def test_arcs_beside_each_pass_device():
    found = [(item.cell, item.pin, item.output, item.side, item.inverting) for item in paths.beside_arcs()]
    assert found == [
        ("bu_dec2to4_1", "B", "D0", (("A", 0),), True),
        ("bu_dec2to4_1", "B", "D2", (("A", 1),), True),
        ("bu_dec2to4_1", "A", "D0", (("B", 0),), True),
        ("bu_dec2to4i_1", "B", "I1", (("A", 0),), True),
        ("bu_dec2to4i_1", "B", "I3", (("A", 1),), True),
        ("bu_dec2to4i_1", "A", "I3", (("B", 1),), True),
    ]


def made_up(function, pin="B"):
    return {"bu_made_up": Cell(None, (), functions={"Y": function}, passes={"Y": Pass(pin, TRANSMISSION_GATE)})}


def test_arc_with_two_side_states_fails():
    with pytest.raises(PathError, match="2 sensitising side states"):
        paths.pass_arcs(made_up("A&B|!A&C"))


def test_negative_arc_fails():
    with pytest.raises(PathError, match="not positive unate"):
        paths.pass_arcs(made_up("!B"))


def test_pass_output_without_function_fails():
    registry = {"bu_made_up": Cell(None, (), functions={"Y": "B"}, passes={"Z": Pass("B", DVL, ("rise",))})}
    with pytest.raises(PathError, match="pass output Z has no function"):
        paths.pass_arcs(registry)


# points of one path

def libraries(corner="tt"):
    return {name: built(BUILD_LIB / corner / f"{name}.lib") for name in ("bu_inv_1", "bu_dec2to4_1")}


def test_points_run_from_one_receiver_input_to_the_limit():
    path = PassPath(arc(), "bu_inv_1", TT)
    chosen = paths.points(path, libraries())
    receiver = paths.read_pin_capacitance(libraries()["bu_inv_1"], "bu_inv_1", "A")
    loads = sorted({point.load for point in chosen})
    assert loads == pytest.approx([receiver, 4e-15, conditions.PASS_LIMIT * 1e-12])
    assert sorted({point.slew for point in chosen}) == list(TT.conditions.slews)
    assert len(chosen) == len(TT.conditions.slews) * 3 * 2
    assert all(point.extra == pytest.approx(point.load - receiver) for point in chosen)


def test_pass_outputs_carry_the_limit():
    for item in paths.pass_arcs():
        for corner in CORNERS:
            path = Path("lib") / corner / f"{item.cell}.lib"
            assert paths.read_max_capacitance(path, item.cell, item.output) == pytest.approx(conditions.PASS_LIMIT * 1e-12)
    other = paths.read_max_capacitance(Path("lib/tt/bu_dec2to4_1.lib"), "bu_dec2to4_1", "D0")
    assert other == pytest.approx(conditions.LOADS[-1] * 1e-12)


def test_output_without_limit_fails(tmp_path):
    text = libraries()["bu_dec2to4_1"].read_text().replace("max_capacitance", "max_fanout")
    (tmp_path / "bu_dec2to4_1.lib").write_text(text)
    with pytest.raises(PathError, match="no max_capacitance"):
        paths.read_max_capacitance(tmp_path / "bu_dec2to4_1.lib", "bu_dec2to4_1", "D1")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(PathError, match="no Liberty for bu_dec2to4_1"):
        paths.libraries_of(PassPath(arc(), "bu_inv_1", TT), tmp_path)


# pickers and bounds

def compared(driver, passed, received, label="D1"):
    spice = Timing({"driver": 1.0, "pass": 1.0, "receiver": 1.0})
    sta = Timing({"driver": driver, "pass": passed, "receiver": received})
    return Compared(PassPath(arc(label), "bu_inv_1", TT), Point(60, 2e-15, "rise", 0), sta, spice)


def test_least_picks_the_earliest_in_both_orders():
    early, late = compared(1.0, 0.7, 1.0, "D1"), compared(1.0, 1.0, 0.9, "D3")
    for items in ([early, late], [late, early]):
        ratio, item, stage = paths.least(items)
        assert (ratio, item, stage) == (pytest.approx(0.7), early, "pass")


def test_greatest_picks_the_latest_in_both_orders():
    early, late = compared(1.1, 1.0, 1.0, "D1"), compared(1.0, 1.0, 1.25, "D3")
    for items in ([early, late], [late, early]):
        ratio, item, stage = paths.greatest(items)
        assert (ratio, item, stage) == (pytest.approx(1.25), late, "receiver")


def test_pickers_need_a_point():
    for picker in (paths.least, paths.greatest):
        with pytest.raises(PathError, match="no timed point"):
            picker([])


def test_bounds_just_inside_pass():
    assert paths.outside([compared(1 - paths.OPTIMISM, 1.0, 1 + paths.PESSIMISM)]) == []


def test_just_past_either_bound_is_outside():
    low, high = compared(0.9499, 1.0, 1.0), compared(1.0, 1.0, 1.3001)
    assert [(stage, round(ratio, 4)) for _, stage, ratio in paths.outside([low, high])] == \
        [("driver", 0.9499), ("receiver", 1.3001)]


# reading OpenSTA

def report(pins):
    steps = [{"pin": pin, "arrival": arrival, "slew": slew} for pin, arrival, slew in pins]
    return json.dumps({"checks": [{"source_path": steps}]})


PINS = [("path_in", 0.0, 6e-8), ("driver/Y", 7.1e-8, 4e-8), ("cell/D1", 1.5e-7, 1.2e-7), ("receiver/Y", 2.6e-7, 5.7e-8)]


def test_reads_arrival_and_slew_of_each_stage():
    path = PassPath(arc(), "bu_inv_1", TT)
    timings = paths.read_sta(path, f"point 0\n{report(PINS)}\n", 1, "test")
    assert timings[0].arrival == pytest.approx({"driver": 7.1e-8, "pass": 1.5e-7, "receiver": 2.6e-7})
    assert timings[0].slew == pytest.approx({"pass": 1.2e-7, "receiver": 5.7e-8})


def test_path_report_without_a_stage_fails():
    path = PassPath(arc(), "bu_inv_1", TT)
    with pytest.raises(PathError, match="no arrival and slew at receiver/Y"):
        paths.read_sta(path, f"point 0\n{report(PINS[:3])}\n", 1, "test")


def test_no_path_found_fails():
    path = PassPath(arc(), "bu_inv_1", TT)
    with pytest.raises(PathError, match="cannot read the path report"):
        paths.read_sta(path, "point 0\nNo paths found.\n", 1, "test")


def test_missing_point_report_fails():
    path = PassPath(arc(), "bu_inv_1", TT)
    with pytest.raises(PathError, match="no report for point 1"):
        paths.read_sta(path, f"point 0\n{report(PINS)}\n", 2, "test")


# reading ngspice

def raw(path, point, **changes):
    vdd = TT.vdd
    figures = {"input_middle": 1e-8, "driver_middle": 5e-8, "pass_middle": 1e-7, "receiver_middle": 2e-7,
               "pass_low": 8e-8, "pass_high": 1.2e-7, "receiver_low": 1.9e-7, "receiver_high": 2.1e-7}
    for net, level in paths.final_levels(path, point).items():
        figures[f"end_{net}"] = level * vdd
    figures.update(changes)
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures.items())


def test_reads_a_settled_point():
    path = PassPath(arc(), "bu_inv_1", TT)
    point = Point(60, 4e-15, "rise", 2e-15)
    timing = paths.read_spice(path, f"point 0\n{raw(path, point)}\n", [point], "test")[0]
    assert timing.arrival == pytest.approx({"driver": 4e-8, "pass": 9e-8, "receiver": 1.9e-7})
    assert timing.slew == pytest.approx({"pass": 4e-8, "receiver": 2e-8})


def test_unsettled_net_fails():
    path = PassPath(arc(), "bu_inv_1", TT)
    point = Point(60, 4e-15, "rise", 2e-15)
    with pytest.raises(SimulationError, match="pass_out ends at"):
        paths.read_spice(path, f"point 0\n{raw(path, point, end_pass_out=0.1)}\n", [point], "test")


def test_failed_measure_fails():
    path = PassPath(arc(), "bu_inv_1", TT)
    point = Point(60, 4e-15, "rise", 2e-15)
    text = f"point 0\nmeas tran pass_middle failed!\n{raw(path, point)}\n"
    with pytest.raises(SimulationError, match="failed"):
        paths.read_spice(path, text, [point], "test")


def test_missing_figure_fails():
    path = PassPath(arc(), "bu_inv_1", TT)
    point = Point(60, 4e-15, "rise", 2e-15)
    text = "\n".join(line for line in raw(path, point).splitlines() if not line.startswith("receiver_high"))
    with pytest.raises(SimulationError, match="no value for receiver_high"):
        paths.read_spice(path, f"point 0\n{text}\n", [point], "test")


def test_arrival_before_the_input_fails():
    path = PassPath(arc(), "bu_inv_1", TT)
    point = Point(60, 4e-15, "rise", 2e-15)
    with pytest.raises(SimulationError, match="driver has no positive delay"):
        paths.read_spice(path, f"point 0\n{raw(path, point, driver_middle=5e-9)}\n", [point], "test")


def test_final_levels_follow_the_functions():
    path = PassPath(arc("D2"), "bu_inv_1", TT)
    assert paths.final_levels(path, Point(60, 4e-15, "fall", 0)) == {
        "path_in": 0, "pass_in": 1, "pass_out": 1, "path_out": 0, "off_d0": 0, "off_d1": 0, "off_d3": 0}


# the matrix

@pytest.fixture(scope="module")
def results(tmp_path_factory):
    for name in ("bu_inv_1", "bu_dec2to4_1", "bu_dec2to4i_1"):
        for corner in CORNERS:
            built(BUILD_LIB / corner / f"{name}.lib")
        built(Path("build/extracted") / f"{name}.spice")
    return paths.matrix(tuple(paths.METHODS), tmp_path_factory.mktemp("paths"), workers=os.cpu_count())


def test_matrix_covers_every_arc_slew_load_edge_and_corner(results):
    for compared_points in results.values():
        keys = {(item.path.arc.output, item.path.corner.name, item.point.slew, item.point.load, item.point.edge)
                for item in compared_points}
        assert len(keys) == len(compared_points) == 6 * len(CORNERS) * 5 * 3 * 2


def test_plain_timing_is_optimistic_through_pass_devices(results):
    ratio, _, _ = paths.least(results["plain"])
    assert ratio < 1 - paths.OPTIMISM


def cases():
    for item in paths.pass_arcs():
        for corner in CORNERS:
            key = (item.cell, item.output, corner)
            marks = [pytest.mark.xfail(strict=True, reason=MISSES[key])] if key in MISSES else []
            yield pytest.param(key, marks=marks, id="-".join(key))


@pytest.mark.parametrize("key", cases())
def test_method_keeps_every_stage_within_bounds(results, key):
    cell, output, corner = key
    chosen = [item for item in results[paths.METHOD]
              if (item.path.arc.cell, item.path.arc.output, item.path.corner.name) == key]
    assert chosen
    assert [f"{item.label}, {stage} stage, {ratio:.3f}" for item, stage, ratio in paths.outside(chosen)] == []


# arcs beside a pass device

# (cell, input, output, corner) of every arc beside a pass device, with its worst stage without any method
BESIDE = {
    ("bu_dec2to4_1", "B", "D0", "tt"): "least 0.824 at the receiver stage (8 fF, input fall)",
    ("bu_dec2to4_1", "B", "D0", "ss"): "least 0.792 at the receiver stage (8 fF, input fall)",
    ("bu_dec2to4_1", "B", "D2", "tt"): "least 0.857 at the pass stage (8 fF, input fall)",
    ("bu_dec2to4_1", "B", "D2", "ss"): "least 0.838 at the pass stage (8 fF, input fall)",
    ("bu_dec2to4_1", "A", "D0", "tt"): "least 0.786 at the receiver stage (8 fF, input fall)",
    ("bu_dec2to4_1", "A", "D0", "ss"): "least 0.737 at the receiver stage (8 fF, input fall)",
    ("bu_dec2to4i_1", "B", "I1", "tt"): "least 0.827 at the receiver stage (8 fF, input fall)",
    ("bu_dec2to4i_1", "B", "I1", "ss"): "least 0.793 at the receiver stage (8 fF, input fall)",
    ("bu_dec2to4i_1", "B", "I3", "tt"): "least 0.881 at the receiver stage (4 fF, input rise)",
    ("bu_dec2to4i_1", "B", "I3", "ss"): "least 0.862 at the receiver stage (4 fF, input rise)",
    ("bu_dec2to4i_1", "A", "I3", "tt"): "least 0.876 at the receiver stage (8 fF, input rise)",
    ("bu_dec2to4i_1", "A", "I3", "ss"): "least 0.854 at the receiver stage (4 fF, input rise)",
}


@pytest.fixture(scope="module")
def beside(tmp_path_factory):
    return paths.matrix(("plain",), tmp_path_factory.mktemp("beside"), arcs=paths.beside_arcs(), middle=True,
                        workers=os.cpu_count())["plain"]


def beside_cases():
    for item in paths.beside_arcs():
        for corner in CORNERS:
            key = (item.cell, item.pin, item.output, corner)
            yield pytest.param(key, marks=[pytest.mark.xfail(strict=True, reason=BESIDE[key])], id="-".join(key))


def test_arcs_beside_run_every_load_and_edge_at_the_middle_slew(beside):
    for arc in paths.beside_arcs():
        for name, corner in CORNERS.items():
            path = PassPath(arc, "bu_inv_1", corner)
            chosen = [(item.point.slew, item.point.load, item.point.edge) for item in beside
                      if item.path.arc == arc and item.path.corner.name == name]
            libraries = paths.libraries_of(path, BUILD_LIB)
            expected = paths.points(path, libraries, slews=paths.middle_slew(corner))
            assert sorted(chosen) == sorted((point.slew, point.load, point.edge) for point in expected)
            assert len(chosen) >= 6


@pytest.mark.parametrize("key", beside_cases())
def test_arc_beside_a_pass_device_keeps_every_stage_within_bounds(beside, key):
    chosen = [item for item in beside
              if (item.path.arc.cell, item.path.arc.pin, item.path.arc.output, item.path.corner.name) == key]
    assert chosen
    assert [f"{item.label}, {stage} stage, {ratio:.3f}" for item, stage, ratio in paths.outside(chosen)] == []


@pytest.mark.parametrize("corner", [pytest.param("tt", marks=pytest.mark.xfail(strict=True, reason="0.805")),
                                    pytest.param("ss", marks=pytest.mark.xfail(strict=True, reason="0.792"))])
def test_rising_slew_of_i3_beside_the_dvl_of_i1(beside, corner):
    """I3 rises after A falls, while I1 returns its charge through A into A's driver."""
    item = next(item for item in beside
                if (item.path.arc.pin, item.path.arc.output, item.path.corner.name) == ("A", "I3", corner)
                and item.point.load == pytest.approx(4e-15) and item.point.edge == "rise")
    assert item.sta.slew["pass"] / item.spice.slew["pass"] >= 1 - paths.OPTIMISM


# arcs whose input feeds no pass device, at the middle slew, for comparison
REFERENCE = {
    PassArc("bu_inv_1", "A", "Y", "no pass device", (), (), True): {
        "tt": "least 0.941 at the receiver stage with 25 fF", "ss": "least 0.920 at the receiver stage with 25 fF"},
    PassArc("bu_dec2to4_1", "A", "D3", "no pass device", (), (("B", 1),)): {},
    PassArc("bu_dec2to4i_1", "A", "I0", "no pass device", (), (("B", 0),)): {
        "ss": "least 0.948 at the receiver stage with 8 fF"},
}


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    return paths.matrix(("plain",), tmp_path_factory.mktemp("reference"), arcs=list(REFERENCE), middle=True,
                        workers=os.cpu_count())["plain"]


def reference_cases():
    for arc, misses in REFERENCE.items():
        for corner in CORNERS:
            marks = [pytest.mark.xfail(strict=True, reason=misses[corner])] if corner in misses else []
            yield pytest.param((arc, corner), marks=marks, id=f"{arc.cell}-{arc.pin}-{arc.output}-{corner}")


@pytest.mark.parametrize("case", reference_cases())
def test_arc_without_a_pass_device_keeps_every_stage_within_bounds(reference, case):
    arc, corner = case
    chosen = [item for item in reference if item.path.arc == arc and item.path.corner.name == corner]
    assert chosen
    assert [f"{item.label}, {stage} stage, {ratio:.3f}" for item, stage, ratio in paths.outside(chosen)] == []


# one figure against a second simulation

def interpolated(library, cell, pin, output, edge, slew, load):
    """The delay table at a slew and load in ns and pF, bilinear between index points."""
    group = liberty.parse(library.read_text(), str(library))
    timing = next(timing for timing in group.find("cell", cell)[0].find("pin", output)[0].find("timing")
                  if timing.attributes["related_pin"] == pin)
    rows = liberty.values(timing.find(f"cell_{edge}")[0])
    slews, loads = conditions.TABLE["tt"].slews, conditions.TABLE["tt"].loads

    def between(index, value):
        for k in range(len(index) - 1):
            if index[k] <= value <= index[k + 1]:
                return k, (value - index[k]) / (index[k + 1] - index[k])
        raise AssertionError(f"{value} lies outside {index}")

    row, across = between(slews, slew)
    column, down = between(loads, load)
    low = rows[row][column] + (rows[row][column + 1] - rows[row][column]) * down
    high = rows[row + 1][column] + (rows[row + 1][column + 1] - rows[row + 1][column]) * down
    return (low + (high - low) * across) * 1e-9


def test_driver_stage_against_its_liberty(results):
    """The driver's arrival with its output falling, where the open gate couples least of the load behind it, in
    OpenSTA and in the simulation against bu_inv_1's table at the decoder's B fall capacitance."""
    item = next(item for item in results["plain"]
                if item.path.arc.output == "D1" and item.path.corner.name == "tt" and item.point.slew == 60
                and item.point.edge == "rise" and item.point.extra == 0)
    decoder = liberty.parse(libraries()["bu_dec2to4_1"].read_text()).find("cell", "bu_dec2to4_1")[0]
    load = float(decoder.find("pin", "B")[0].attributes["fall_capacitance"])
    expected = interpolated(libraries()["bu_inv_1"], "bu_inv_1", "A", "Y", "fall", 60, load)
    assert item.sta.arrival["driver"] == pytest.approx(expected, rel=0.005)
    assert item.spice.arrival["driver"] == pytest.approx(expected, rel=0.10)


# receiver capacitance, weighed as a method

RECEIVER_TEMPLATE = """    lu_table_template (receiver_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("5, 20, 60, 200, 600");
        index_2 ("0.0005, 0.0015, 0.004, 0.01, 0.025");
    }
"""


def with_receiver_capacitance(text):
    """The decoder's Liberty with 30 fF receiver capacitance groups in the timing group of B to D1."""
    values = ", ".join(['"' + ", ".join(["0.03"] * 5) + '"'] * 5)
    groups = "".join(f"                receiver_capacitance{order}_{edge} (receiver_template) {{\n"
                     f"                    values ({values});\n                }}\n"
                     for order in (1, 2) for edge in ("rise", "fall"))
    text = text.replace("    power_lut_template (energy_template) {",
                        RECEIVER_TEMPLATE + "    power_lut_template (energy_template) {", 1)
    start = text.index('related_pin : "B";', text.index("pin (D1)"))
    end = text.index("\n", text.index("timing_type", start)) + 1
    return text[:end] + groups + text[end:]


@pytest.mark.parametrize("calculator", ["dmp_ceff_elmore", "dmp_ceff_two_pole", "ccs_ceff", "prima", "arnoldi"])
def test_no_delay_calculator_loads_the_driver_with_receiver_capacitance(tmp_path, calculator):
    path = PassPath(arc(), "bu_inv_1", TT)
    plain = libraries()
    changed = tmp_path / "bu_dec2to4_1.lib"
    changed.write_text(with_receiver_capacitance(plain["bu_dec2to4_1"].read_text()))
    assert "receiver_capacitance1_rise" in changed.read_text()
    point = Point(60, 25e-15, "fall", 25e-15 - 2.1e-15)

    def calculated(path, point, libraries):
        return [f"set_delay_calculator {calculator}"]

    arrivals = []
    for folder, chosen in (("plain", plain), ("receiver", {**plain, "bu_dec2to4_1": changed})):
        netlist = tmp_path / f"{folder}.v"
        netlist.write_text(paths.power.verilog(path.design()))
        script = paths.sta_script(path, chosen, netlist, [point], calculated)
        text = paths.power.run_sta(script, tmp_path / folder, "path")
        arrivals.append(paths.read_sta(path, text, 1, folder)[0].arrival["driver"])
    assert arrivals[1] == arrivals[0]


def test_load_on_the_net_adds_to_extracted_parasitics(tmp_path):
    """The method's set_load still counts once a block's parasitics are read."""
    path = PassPath(arc(), "bu_inv_1", TT)
    netlist = tmp_path / "path.v"
    netlist.write_text(paths.power.verilog(path.design()))
    point = Point(60, 4e-15, "fall", 2e-15)
    spef = (Path(__file__).parent / "cases" / "pass_path.spef").resolve()

    def parasitics(path, point, libraries):
        return [f"read_spef {spef}"]

    def parasitics_and_method(path, point, libraries):
        return parasitics(path, point, libraries) + paths.behind_twice(path, point, libraries)

    arrivals = []
    for name, method in (("plain", parasitics), ("method", parasitics_and_method)):
        script = paths.sta_script(path, libraries(), netlist, [point], method)
        text = paths.power.run_sta(script, tmp_path / name, "path")
        arrivals.append(paths.read_sta(path, text, 1, name)[0].arrival["pass"])
    assert arrivals[1] > arrivals[0] * 1.1
