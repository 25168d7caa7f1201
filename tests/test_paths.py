import json
import os
from pathlib import Path

import pytest

import misses
from bulvgen import conditions, liberty, paths
from bulvgen.cells import DVL, TRANSMISSION_GATE, Cell, Pass
from bulvgen.paths import Compared, PassArc, PassPath, PathError, Point, Timing
from bulvgen.spice import SimulationError

CORNERS = conditions.corners()
TT = CORNERS["tt"]
BUILD_LIB = Path("build/lib")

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

def close(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def compared(arrivals, label="D1", spice=(1.0, 2.0, 3.0), slew=60, load=2e-15, edge="rise", unit=1.0):
    """A point whose simulated stages each take one unit, timed by STA at the arrivals given in units."""
    return Compared(PassPath(arc(label), "bu_inv_1", TT), Point(slew, load, edge, 0),
                    Timing({stage: value * unit for stage, value in zip(paths.STAGES, arrivals)}),
                    Timing({stage: value * unit for stage, value in zip(paths.STAGES, spice)}))


def test_stage_delay_is_counted_from_the_stage_before():
    item = compared((1.2, 2.0, 3.9))
    assert [item.ratio(stage, "delay") for stage in paths.STAGES] == close([1.2, 0.8, 1.9])
    assert [item.ratio(stage) for stage in paths.STAGES] == close([1.2, 1.0, 1.3])


def test_least_picks_the_earliest_in_both_orders():
    early, late = compared((1.0, 1.7, 2.7), "D1"), compared((1.0, 2.0, 2.9), "D3")
    for items in ([early, late], [late, early]):
        ratio, item, stage, measure = paths.least(items)
        assert (ratio, item, stage, measure) == (close(0.7), early, "pass", "delay")
        ratio, item, stage, measure = paths.least(items, paths.of_measure("arrival"))
        assert (ratio, item, stage, measure) == (close(0.85), early, "pass", "arrival")


def test_greatest_picks_the_latest_in_both_orders():
    early, late = compared((1.1, 2.1, 3.1), "D1"), compared((1.0, 2.0, 3.25), "D3")
    for items in ([early, late], [late, early]):
        ratio, item, stage, measure = paths.greatest(items)
        assert (ratio, item, stage, measure) == (close(1.25), late, "receiver", "delay")
        ratio, item, stage, measure = paths.greatest(items, paths.of_measure("arrival"))
        assert (ratio, item, stage, measure) == (close(1.1), early, "driver", "arrival")


def test_pickers_need_a_point():
    for picker in (paths.least, paths.greatest):
        with pytest.raises(PathError, match="no timed point"):
            picker([])


def test_unknown_measure_fails():
    with pytest.raises(PathError, match="unknown measure"):
        compared((1.0, 2.0, 3.0)).ratio("pass", "slew")


@pytest.mark.parametrize("arrivals", [(0.9501, 1.9501, 2.9501), (1.0, 1.9501, 2.9501), (1.0, 2.0, 3.2999),
                                      (1.2999, 2.2999, 3.2999)])
def test_bounds_just_inside_pass(arrivals):
    assert paths.outside([compared(arrivals)]) == []


def test_just_past_either_bound_is_outside():
    low, high = compared((0.9499, 1.9499, 2.9499)), compared((1.0, 2.0, 3.3001))
    found = [(stage, measure, round(ratio, 4)) for _, stage, measure, ratio in paths.outside([low, high])]
    assert found == [("driver", "arrival", 0.9499), ("receiver", "delay", 1.3001)]
    assert [stage for _, stage, _, _ in paths.outside([low, high], measures=("arrival",))] == ["driver"]


def test_pass_delay_outside_while_its_arrival_is_within():
    item = compared((1.0, 1.9, 2.9))
    assert [(stage, measure) for _, stage, measure, _ in paths.outside([item])] == [("pass", "delay")]


# summaries of the matrix

def test_by_edge_takes_the_range_in_both_orders():
    low, high = compared((1.0, 1.9, 2.9), "D1"), compared((1.0, 2.2, 3.2), "D1")
    for items in ([low, high], [high, low]):
        ranges = paths.by_edge(items)
        key = (paths.cells.TRANSMISSION_GATE, "fall", True, "pass", "delay")
        assert ranges[key] == (close(0.9), close(1.2))
        assert ranges[key[:3] + ("receiver", "arrival")] == (close(2.9 / 3), close(3.2 / 3))
        assert len(ranges) == len(paths.FIGURES)


def test_by_cell_keeps_each_measure_apart():
    item = compared((1.0, 1.9, 3.3))
    found = paths.by_cell([item])
    (arrival_low, arrival_high) = found[("bu_dec2to4_1", "tt", "arrival")]
    (delay_low, delay_high) = found[("bu_dec2to4_1", "tt", "delay")]
    assert (arrival_low[0], arrival_low[2], arrival_high[0], arrival_high[2]) == \
        (close(0.95), "pass", close(1.1), "receiver")
    assert (delay_low[0], delay_low[2], delay_high[0], delay_high[2]) == \
        (close(0.9), "pass", close(1.4), "receiver")


def test_stage_delays_in_both_orders():
    middle = TT.conditions.slews[len(TT.conditions.slews) // 2]
    light = compared((1.0, 2.5, 3.5), "D1", slew=middle, load=2e-15, edge="rise")
    heavy = compared((1.5, 3.5, 4.5), "D1", slew=middle, load=4e-15, edge="fall")
    elsewhere = compared((1.0, 2.0, 3.0), "D1", slew=TT.conditions.slews[0], load=2e-15)
    other_load = compared((1.0, 2.0, 3.0), "D1", slew=middle, load=8e-15)
    expected = [("bu_dec2to4_1 B to D1", "tt", 2e-15, "fall", 1.0, 1.0, 1.0, 1.5),
                ("bu_dec2to4_1 B to D1", "tt", 4e-15, "rise", 1.0, 1.0, 1.5, 2.0)]
    for items in ([light, heavy, elsewhere, other_load], [other_load, elsewhere, heavy, light]):
        assert paths.stage_delays(items, {"tt": (2e-15, 4e-15)}) == expected


def test_report_of_a_small_matrix():
    middle = TT.conditions.slews[len(TT.conditions.slews) // 2]
    results = {"plain": [compared((1.0, 1.9, 2.9), "D1", slew=middle, load=2e-15, unit=1e-7),
                         compared((1.0, 2.0, 3.5), "D3", slew=middle, load=4e-15, edge="fall", unit=1e-7)],
               "behind_twice": [compared((1.0, 2.0, 3.0), "D1", slew=middle, load=2e-15, unit=1e-7)]}
    lines = paths.report(results, "small matrix").splitlines()
    assert lines[0] == ("small matrix: STA over ngspice of each stage's arrival and of its own delay, bounds 0.95 "
                        "to 1.30")
    for line in [
        "method plain: 2 points, 2 of 10 figures outside, 0 of them arrivals",
        "  bu_dec2to4_1 tt delay: least 0.900 at the pass stage delay, slew 60 ns, load 2 fF, input rise; greatest "
        "1.500 at the receiver stage delay, slew 60 ns, load 4 fF, input fall",
        "  transmission gate output fall (pass edge), pass stage delay: 0.900 to 0.900",
        "  delays at the middle slew: bu_dec2to4_1 B to D1 tt, 2 fF, output fall: driver 100 ns, pass 100 ns in "
        "ngspice; 100 ns and 90 ns in STA",
        "  outside: bu_dec2to4_1 B to D1 driven by bu_inv_1 at tt, slew 60 ns, load 2 fF, input rise, pass stage "
        "delay, 0.900",
        "  outside: bu_dec2to4_1 B to D3 driven by bu_inv_1 at tt, slew 60 ns, load 4 fF, input fall, receiver "
        "stage delay, 1.500",
        "method behind_twice: 1 points, 0 of 5 figures outside, 0 of them arrivals",
    ]:
        assert line in lines
    assert sum(line.startswith("  outside:") for line in lines) == 2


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
    ratio, _, _, _ = paths.least(results["plain"])
    assert ratio < 1 - paths.OPTIMISM


def found(chosen):
    """The count of figures outside the bounds, and the least and greatest figure with where it was taken."""
    low, high = paths.least(chosen), paths.greatest(chosen)
    return (len(paths.outside(chosen)), (low[0], f"{low[2]} stage {low[3]}"), (high[0], f"{high[2]} stage {high[3]}"))


def listed(table, key):
    marks = [pytest.mark.xfail(strict=True, reason=table[key].reason())] if key in table else []
    return pytest.param(key, marks=marks, id="-".join(key))


def matrix_cases():
    for item in paths.pass_arcs():
        for corner in CORNERS:
            yield listed(misses.MATRIX, (item.cell, item.output, corner))


def of_path(results, key):
    chosen = [item for item in results[paths.METHOD]
              if (item.path.arc.cell, item.path.arc.output, item.path.corner.name) == key]
    assert chosen
    return chosen


@pytest.mark.parametrize("key", matrix_cases())
def test_method_keeps_every_stage_within_bounds(results, key):
    assert [f"{item.label}, {stage} stage {measure}, {ratio:.3f}"
            for item, stage, measure, ratio in paths.outside(of_path(results, key))] == []


@pytest.mark.parametrize("key", list(misses.MATRIX))
def test_listed_path_miss_keeps_its_figures(results, key):
    assert misses.pinned(misses.MATRIX[key], *found(of_path(results, key))) == []


# arcs beside a pass device

@pytest.fixture(scope="module")
def beside(tmp_path_factory):
    return paths.matrix(("plain",), tmp_path_factory.mktemp("beside"), arcs=paths.beside_arcs(), middle=True,
                        workers=os.cpu_count())["plain"]


def beside_cases():
    for item in paths.beside_arcs():
        for corner in CORNERS:
            yield listed(misses.BESIDE, (item.cell, item.pin, item.output, corner))


def of_arc(compared, key):
    """The points of one arc at one corner, by (cell, input, output, corner)."""
    chosen = [item for item in compared
              if (item.path.arc.cell, item.path.arc.pin, item.path.arc.output, item.path.corner.name) == key]
    assert chosen
    return chosen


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
    assert [f"{item.label}, {stage} stage {measure}, {ratio:.3f}"
            for item, stage, measure, ratio in paths.outside(of_arc(beside, key))] == []


@pytest.mark.parametrize("key", list(misses.BESIDE))
def test_listed_miss_beside_a_pass_device_keeps_its_figures(beside, key):
    assert misses.pinned(misses.BESIDE[key], *found(of_arc(beside, key))) == []


def rising_slew_of_i3(beside, corner):
    """I3 rises after A falls, while I1 returns its charge through A into A's driver."""
    item = next(item for item in beside
                if (item.path.arc.pin, item.path.arc.output, item.path.corner.name) == ("A", "I3", corner)
                and item.point.load == pytest.approx(4e-15, abs=1e-18) and item.point.edge == "rise")
    ratio = item.sta.slew["pass"] / item.spice.slew["pass"]
    return int(paths.beyond(ratio)), (ratio, "pass stage slew"), (ratio, "pass stage slew")


@pytest.mark.parametrize("corner", [listed(misses.SLEW, (corner,)) for corner in CORNERS])
def test_rising_slew_of_i3_beside_the_dvl_of_i1(beside, corner):
    count, _, _ = rising_slew_of_i3(beside, corner[0])
    assert count == 0


@pytest.mark.parametrize("key", list(misses.SLEW))
def test_listed_slew_miss_keeps_its_figure(beside, key):
    assert misses.pinned(misses.SLEW[key], *rising_slew_of_i3(beside, key[0])) == []


# arcs whose input feeds no pass device, at the middle slew, for comparison
REFERENCE = (
    PassArc("bu_inv_1", "A", "Y", "no pass device", (), (), True),
    PassArc("bu_dec2to4_1", "A", "D3", "no pass device", (), (("B", 1),)),
    PassArc("bu_dec2to4i_1", "A", "I0", "no pass device", (), (("B", 0),)),
)


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    return paths.matrix(("plain",), tmp_path_factory.mktemp("reference"), arcs=list(REFERENCE), middle=True,
                        workers=os.cpu_count())["plain"]


def reference_cases():
    for arc in REFERENCE:
        for corner in CORNERS:
            yield listed(misses.REFERENCE, (arc.cell, arc.pin, arc.output, corner))


@pytest.mark.parametrize("key", reference_cases())
def test_arc_without_a_pass_device_keeps_every_stage_within_bounds(reference, key):
    assert [f"{item.label}, {stage} stage {measure}, {ratio:.3f}"
            for item, stage, measure, ratio in paths.outside(of_arc(reference, key))] == []


@pytest.mark.parametrize("key", list(misses.REFERENCE))
def test_listed_miss_without_a_pass_device_keeps_its_figures(reference, key):
    assert misses.pinned(misses.REFERENCE[key], *found(of_arc(reference, key))) == []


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
