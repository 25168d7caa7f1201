from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import pytest

from bulvgen import cells, characterise, conditions, liberty, logic, paths, power, spice
from bulvgen.paths import PassPath, PathError
from bulvgen.spice import SimulationError

CORNERS = conditions.corners()
BUILD_LIB = Path("build/lib")
EXTRACTED = Path("build/extracted")
CELL = "bu_dec2to4_1"
PIN = "A"
WORKERS = 3

# STA's driver delay may differ from the simulation by this share at either edge, which lies between the built
# library's 0.5% and the 4% by which a swap of A's rise and fall capacitance moves each edge
TOLERANCE = 0.02


def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make before the tests")
    return path


def driver_path(corner):
    arc = next(item for item in paths.pass_arcs() if (item.cell, item.pin, item.output) == (CELL, PIN, "D2"))
    return PassPath(arc, "bu_inv_1", corner)


def lightest(path, libraries):
    """Both edges of the path's input at the corner's middle slew, with one receiver input on the pass output."""
    chosen = paths.points(path, libraries, slews=paths.middle_slew(path.corner))
    load = min(point.load for point in chosen)
    return [point for point in chosen if point.load == load]


def driver_edge(path, point):
    return paths.stage_edges(path.arc, point.edge)["driver"]


# OpenSTA

def sta_delays(path, libraries, folder):
    """The driver's delay in OpenSTA at each edge of its output, in s."""
    chosen = lightest(path, libraries)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "path.v"
    netlist.write_text(power.verilog(path.design()))
    text = power.run_sta(paths.sta_script(path, libraries, netlist, chosen, paths.plain), folder, "path")
    timings = paths.read_sta(path, text, len(chosen), str(folder / "path.log"))
    return {driver_edge(path, point): timing.arrival["driver"] for point, timing in zip(chosen, timings)}


# ngspice

def instance(name, master, pins, netlist):
    supplies = {supply.name: paths.supply_net(supply) for supply in cells.supplies(cells.CELLS[master])}
    nets = []
    for port in characterise.ports(netlist, master):
        if port not in pins and port not in supplies:
            raise PathError(f"port {port} of {master} is not connected")
        nets.append(pins.get(port, supplies.get(port)))
    return f"x{name} {' '.join(nets)} {master}"


def opening(corner, title, netlist):
    gmin = conditions.floor(conditions.options())
    return [title, spice.header(corner.name, gmin, corner.temp), f".option {characterise.ACCURACY}",
            f".include {Path(netlist).resolve()}", f"vvddl vddl 0 {corner.vdd:g}", "vvss vss 0 0"]


def ramp(name, net, vdd):
    return f"v{name} {net} 0 pwl(0 {{first*{vdd:g}}} {{start}} {{first*{vdd:g}}} {{start+ramp}} {{second*{vdd:g}}})"


def transient(path, index, point, first, parameters=()):
    """One point's ramp from level first, 0 or 1, and its transient run, with the window of the path's own point."""
    start, span, stop = paths.times(path, point)
    step = min(stop / characterise.STEPS_PER_RUN, span / characterise.STEPS_PER_RAMP)
    return [f'echo "point {index}"', f"alterparam start={start:.6g}", f"alterparam ramp={span:.6g}",
            f"alterparam first={first}", f"alterparam second={1 - first}", *parameters, "reset",
            f"tran {step:.6g} {stop + step:.6g} 0 {step:.6g}"]


# A's charge is averaged over both states of B, with every output at the table's lightest load, because the Liberty
# gives one figure per edge for both states and in the path's own state alone the pass device to D2 adds up to 3 fF
# at A, three times what the swap moves
def charge_cases(path, chosen):
    """Each edge of the driver's output in each state of the cell's other inputs, as (point, state)."""
    entry = cells.CELLS[path.arc.cell]
    used = set().union(*(logic.pins(logic.parse(text)) for text in entry.functions.values()))
    others = sorted(used - {path.arc.pin})
    return [(point, state) for point in chosen for state in logic.states(others)]


def charge_deck(path, netlist, cases):
    """The cell alone, its pin driven by the path input's ramp and every output at the table's lightest load, with
    the charge that the ramp delivers from its start to the end of the window."""
    arc = path.arc
    vdd = path.corner.vdd
    entry = cells.CELLS[arc.cell]
    pins = {pin: f"in_{pin.lower()}" for pin in [arc.pin, *cases[0][1]]}
    pins.update({output: f"out_{output.lower()}" for output in entry.functions})
    lines = opening(path.corner, f"charge of {arc.pin} of {arc.cell} at {path.corner.name}", netlist)
    lines += [".param start=1n ramp=1n first=0 second=1 " + " ".join(f"{pin.lower()}_level=0" for pin in cases[0][1]),
              instance("cell", arc.cell, pins, netlist), ramp(f"in_{arc.pin.lower()}", pins[arc.pin], vdd)]
    lines += [f"vin_{pin.lower()} {pins[pin]} 0 {{{pin.lower()}_level*{vdd:g}}}" for pin in cases[0][1]]
    lines += [f"cload_{output.lower()} {pins[output]} 0 {conditions.LOADS[0] * 1e-12:g}" for output in entry.functions]
    lines.append(".control")
    for index, (point, state) in enumerate(cases):
        start, _, stop = paths.times(path, point)
        levels = [f"alterparam {pin.lower()}_level={level}" for pin, level in state.items()]
        lines += transient(path, index, point, int(driver_edge(path, point) == "fall"), levels)
        lines.append(f"meas tran charge integ i(vin_{arc.pin.lower()}) from={start:.6g} to={stop:.6g}")
        lines += [f"meas tran end_{net} find v({net}) at={stop:.6g}" for net in charge_nets(path)]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def charge_nets(path):
    return [f"in_{path.arc.pin.lower()}"] + [f"out_{output.lower()}" for output in cells.CELLS[path.arc.cell].functions]


def charge_levels(path, point, state):
    """Level of the driven pin and of every output once the edge has passed, as 0 or 1."""
    after = int(driver_edge(path, point) == "rise")
    values = {**state, path.arc.pin: after}
    levels = {f"in_{path.arc.pin.lower()}": after}
    for output, text in cells.CELLS[path.arc.cell].functions.items():
        levels[f"out_{output.lower()}"] = int(logic.evaluate(logic.parse(text), values))
    return levels


def settled(path, levels, raw, source):
    vdd = path.corner.vdd
    share = path.corner.conditions.settled
    for net, level in levels.items():
        value = raw[f"end_{net}"]
        if abs(value - level * vdd) > share * vdd:
            raise SimulationError(f"{source}: {net} ends at {value:.4g} V, not within {share:.0%} of {level * vdd:g} V")


def read_charges(path, text, cases, source):
    """The capacitance of the pin at each edge of the driver's output, as the charge over the edge's swing averaged
    over the states of the other inputs, in F."""
    names = ["charge"] + [f"end_{net}" for net in charge_nets(path)]
    raw = characterise.read_blocks(text, source, "point", lambda index: names, len(cases))
    found = {}
    for index, ((point, state), figures) in enumerate(zip(cases, raw)):
        where = f"{source}: point {index}"
        settled(path, charge_levels(path, point, state), figures, where)
        edge = driver_edge(path, point)
        swing = path.corner.vdd if edge == "rise" else -path.corner.vdd

        # ngspice gives a source's current into its positive node, so the charge that it delivers is the negative
        capacitance = -figures["charge"] / swing
        if capacitance <= 0:
            raise SimulationError(f"{where}: {figures['charge']:.4g} C is no charge into a {edge} edge of "
                                  f"{path.arc.pin}")
        found.setdefault(edge, []).append(capacitance)
    return {edge: sum(values) / len(values) for edge, values in found.items()}


def driver_deck(path, netlist, chosen, loads):
    """The driver alone from the path input's ramp, with a plain capacitor of each edge's size on its output."""
    vdd = path.corner.vdd
    table = path.corner.conditions
    driver = next(item for item in path.design().instances if item.name == "driver")
    lines = opening(path.corner, f"{path.driver} into a capacitor at {path.corner.name}", netlist)
    lines += [".param start=1n ramp=1n first=0 second=1 load=1f", instance("driver", path.driver, driver.pins, netlist),
              ramp("in", "path_in", vdd), "cload pass_in 0 {load}", ".control"]
    for index, point in enumerate(chosen):
        edge = driver_edge(path, point)
        _, _, stop = paths.times(path, point)
        lines += transient(path, index, point, int(point.edge == "fall"), [f"alterparam load={loads[edge]:.6g}"])
        lines += [f"meas tran input_middle when v(path_in)={table.delay_threshold * vdd:g} {point.edge}=1",
                  f"meas tran driver_middle when v(pass_in)={table.delay_threshold * vdd:g} {edge}=1",
                  f"meas tran end_pass_in find v(pass_in) at={stop:.6g}"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


def read_driver(path, text, chosen, source):
    """The driver's delay into the capacitor at each edge of its output, in s."""
    names = ["input_middle", "driver_middle", "end_pass_in"]
    raw = characterise.read_blocks(text, source, "point", lambda index: names, len(chosen))
    found = {}
    for index, (point, figures) in enumerate(zip(chosen, raw)):
        where = f"{source}: point {index}"
        settled(path, {"pass_in": paths.final_levels(path, point)["pass_in"]}, figures, where)
        delay = figures["driver_middle"] - figures["input_middle"]
        if delay <= 0:
            raise SimulationError(f"{where}: the driver has no positive delay")
        found[driver_edge(path, point)] = delay
    return found


def simulated(path, libraries, folder):
    """The pin's capacitance at each edge from the extracted cell, and the extracted driver's delay into a capacitor of
    that size, in F and s."""
    chosen = lightest(path, libraries)
    cases = charge_cases(path, chosen)
    folder = Path(folder)
    cell = built(EXTRACTED / f"{path.arc.cell}.spice")
    text = spice.run(charge_deck(path, cell, cases), folder, "charge", scan=False)
    loads = read_charges(path, text, cases, str(folder / "charge.log"))
    driver = built(EXTRACTED / f"{path.driver}.spice")
    text = spice.run(driver_deck(path, driver, chosen, loads), folder, "driver", scan=False)
    return loads, read_driver(path, text, chosen, str(folder / "driver.log"))


# comparison

def outside(sta, simulation, tolerance=TOLERANCE):
    """Every edge, with STA over the simulation, where the two differ by more than the tolerance."""
    unmatched = sorted(set(sta) ^ set(simulation))
    if unmatched or not sta:
        raise PathError(f"the {unmatched[0] if unmatched else 'rise and fall'} edge has no figure from both tools")
    found = []
    for edge in sorted(sta):
        ratio = sta[edge] / simulation[edge]
        if abs(ratio - 1) > tolerance:
            found.append((edge, ratio))
    return found


def pin_group(text, cell, pin):
    groups = liberty.parse(text).find("cell", cell)
    pins = groups[0].find("pin", pin) if len(groups) == 1 else []
    if len(pins) != 1:
        raise PathError(f"the Liberty has no pin {pin} of {cell}")
    return pins[0]


def swapped(text, cell, pin):
    """The Liberty with the rise and fall capacitance of one pin exchanged."""
    attributes = pin_group(text, cell, pin).attributes
    missing = [name for name in ("rise_capacitance", "fall_capacitance") if name not in attributes]
    if missing:
        raise PathError(f"pin {pin} of {cell} has no {missing[0]}")
    rise, fall = attributes["rise_capacitance"], attributes["fall_capacitance"]
    start = text.index(f"pin ({pin})", text.index(f"cell ({cell})"))
    end = text.index("}", start)
    body = text[start:end]
    for old, new in ((f"rise_capacitance : {rise};", "@rise@"), (f"fall_capacitance : {fall};", "@fall@")):
        if body.count(old) != 1:
            raise PathError(f"pin {pin} of {cell} has no single line {old!r}")
        body = body.replace(old, new)
    body = body.replace("@rise@", f"rise_capacitance : {fall};").replace("@fall@", f"fall_capacitance : {rise};")
    return text[:start] + body + text[end:]


# runs

def libraries_of(corner):
    return {name: built(BUILD_LIB / corner / f"{name}.lib") for name in ("bu_inv_1", CELL)}


def corner_work(arguments):
    name, folder = arguments
    path = driver_path(CORNERS[name])
    libraries = libraries_of(name)
    loads, delays = simulated(path, libraries, Path(folder) / "spice")
    return name, loads, delays, sta_delays(path, libraries, Path(folder) / "sta")


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    """{corner: (the pin's capacitance, the simulated delay, STA's delay)}, each by edge of the driver's output."""
    folder = tmp_path_factory.mktemp("driver_stage")
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(corner_work, [(name, folder / name) for name in CORNERS]))
    return {name: (loads, delays, sta) for name, loads, delays, sta in found}


def described(loads, sta, delays):
    return "; ".join(f"{edge}: {loads[edge] * 1e15:.3f} fF, STA {sta[edge] * 1e9:.5g} ns, ngspice "
                     f"{delays[edge] * 1e9:.5g} ns, ratio {sta[edge] / delays[edge]:.4f}" for edge in sorted(sta))


# the driver stage at both edges

@pytest.mark.parametrize("corner", list(CORNERS))
def test_driver_stage_of_a_against_the_driver_into_its_measured_capacitance(figures, corner):
    loads, delays, sta = figures[corner]
    assert sorted(sta) == ["fall", "rise"]
    assert outside(sta, delays) == [], described(loads, sta, delays)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_swapped_capacitances_of_a_put_an_edge_outside(figures, corner, tmp_path):
    loads, delays, _ = figures[corner]
    libraries = libraries_of(corner)
    text = libraries[CELL].read_text()
    changed = tmp_path / f"{CELL}.lib"
    changed.write_text(swapped(text, CELL, PIN))
    before, after = pin_group(text, CELL, PIN).attributes, pin_group(changed.read_text(), CELL, PIN).attributes
    assert (after["rise_capacitance"], after["fall_capacitance"]) == \
        (before["fall_capacitance"], before["rise_capacitance"])
    sta = sta_delays(driver_path(CORNERS[corner]), {**libraries, CELL: changed}, tmp_path / "sta")
    assert outside(sta, delays) != [], described(loads, sta, delays)


# the comparison

def test_just_inside_the_tolerance_passes_at_either_side():
    simulation = {"rise": 1e-7, "fall": 1e-7}
    assert outside({"rise": 1e-7 * (1 - TOLERANCE + 1e-4), "fall": 1e-7 * (1 + TOLERANCE - 1e-4)}, simulation) == []


def test_just_past_the_tolerance_fails_at_either_side():
    simulation = {"rise": 1e-7, "fall": 1e-7}
    for early, late in (("rise", "fall"), ("fall", "rise")):
        sta = {early: 1e-7 * (1 - TOLERANCE - 1e-4), late: 1e-7 * (1 + TOLERANCE + 1e-4)}
        found = [(edge, round(ratio, 4)) for edge, ratio in outside(sta, simulation)]
        expected = [(early, round(1 - TOLERANCE - 1e-4, 4)), (late, round(1 + TOLERANCE + 1e-4, 4))]
        assert sorted(found) == sorted(expected)


def test_an_edge_from_one_tool_only_fails():
    with pytest.raises(PathError, match="the fall edge has no figure"):
        outside({"rise": 1e-7, "fall": 1e-7}, {"rise": 1e-7})
    with pytest.raises(PathError, match="the fall edge has no figure"):
        outside({"rise": 1e-7}, {"rise": 1e-7, "fall": 1e-7})
    with pytest.raises(PathError, match="no figure from both tools"):
        outside({}, {})


def test_swap_exchanges_only_the_one_pin():
    text = libraries_of("tt")[CELL].read_text()
    changed = swapped(text, CELL, PIN)
    before, after = pin_group(text, CELL, PIN).attributes, pin_group(changed, CELL, PIN).attributes
    assert (after["rise_capacitance"], after["fall_capacitance"]) == \
        (before["fall_capacitance"], before["rise_capacitance"])
    assert before["rise_capacitance"] != before["fall_capacitance"]
    moved = [(old, new) for old, new in zip(text.splitlines(), changed.splitlines()) if old != new]
    assert len(moved) == 2 and len(changed.splitlines()) == len(text.splitlines())
    assert swapped(changed, CELL, PIN) == text


def test_swap_of_a_pin_without_edge_capacitance_fails():
    text = libraries_of("tt")[CELL].read_text()
    start = text.index(f"pin ({PIN})")
    end = text.index("}", start)
    garbled = text[:start] + text[start:end].replace("fall_capacitance", "fall_capacity") + text[end:]
    with pytest.raises(PathError, match="pin A of bu_dec2to4_1 has no fall_capacitance"):
        swapped(garbled, CELL, PIN)
    with pytest.raises(PathError, match="no pin C of bu_dec2to4_1"):
        swapped(text, CELL, "C")


# reading ngspice

PATH = driver_path(CORNERS["tt"])
CHOSEN = [paths.Point(60, 2.1e-15, "fall", 0), paths.Point(60, 2.1e-15, "rise", 0)]


def charge_output(capacitances, changes=None, drop=()):
    """What ngspice prints for the charge deck, with the capacitance of each case in F."""
    vdd = PATH.corner.vdd
    lines = []
    for index, ((point, state), capacitance) in enumerate(zip(charge_cases(PATH, CHOSEN), capacitances)):
        swing = vdd if driver_edge(PATH, point) == "rise" else -vdd
        figures = {"charge": f"{-capacitance * swing:.6g}"}
        figures.update({f"end_{net}": f"{level * vdd:g}" for net, level in charge_levels(PATH, point, state).items()})
        figures.update((changes or {}).get(index, {}))
        lines.append(f"point {index}")
        lines += [f"{name} = {value}" for name, value in figures.items() if (index, name) not in drop]
    return "\n".join(lines) + "\n"


def test_charge_deck_runs_each_edge_in_both_states_of_b():
    cases = charge_cases(PATH, CHOSEN)
    assert [(driver_edge(PATH, point), state) for point, state in cases] == [
        ("rise", {"B": 0}), ("rise", {"B": 1}), ("fall", {"B": 0}), ("fall", {"B": 1})]
    deck = charge_deck(PATH, built(EXTRACTED / f"{CELL}.spice"), cases)
    assert [line for line in deck.splitlines() if "b_level=" in line and "alterparam" in line] == [
        "alterparam b_level=0", "alterparam b_level=1", "alterparam b_level=0", "alterparam b_level=1"]
    assert deck.count("meas tran charge integ i(vin_a)") == 4


def test_reads_the_mean_capacitance_of_each_edge():
    for capacitances in ((9e-15, 6e-15, 7e-15, 6.5e-15), (6e-15, 9e-15, 6.5e-15, 7e-15)):
        found = read_charges(PATH, charge_output(capacitances), charge_cases(PATH, CHOSEN), "test")
        assert found == pytest.approx({"rise": 7.5e-15, "fall": 6.75e-15}, rel=1e-6, abs=0)


@pytest.mark.parametrize("value, message", [("nan", "not finite"), ("1.2e-15.3", "not a number")])
def test_garbled_charge_fails(value, message):
    text = charge_output((7e-15,) * 4, {2: {"charge": value}})
    with pytest.raises(SimulationError, match=f"charge = {value} is {message}"):
        read_charges(PATH, text, charge_cases(PATH, CHOSEN), "test")


def test_missing_charge_fails():
    with pytest.raises(SimulationError, match="point 3: no value for charge"):
        read_charges(PATH, charge_output((7e-15,) * 4, drop={(3, "charge")}), charge_cases(PATH, CHOSEN), "test")


def test_missing_charge_point_fails():
    text = charge_output((7e-15,) * 4).split("point 3")[0]
    with pytest.raises(SimulationError, match="no output for point 3"):
        read_charges(PATH, text, charge_cases(PATH, CHOSEN), "test")


def test_failed_charge_measure_fails():
    text = charge_output((7e-15,) * 4).replace("point 1\n", "point 1\nmeas tran charge failed!\n")
    with pytest.raises(SimulationError, match="point 1: meas tran charge failed"):
        read_charges(PATH, text, charge_cases(PATH, CHOSEN), "test")


def test_charge_against_the_edge_fails():
    with pytest.raises(SimulationError, match="no charge into a fall edge"):
        read_charges(PATH, charge_output((7e-15, 7e-15, -1e-16, 7e-15)), charge_cases(PATH, CHOSEN), "test")


def test_unsettled_output_of_the_charge_deck_fails():
    text = charge_output((7e-15,) * 4, {1: {"end_out_d3": "0.2"}})
    with pytest.raises(SimulationError, match="point 1: out_d3 ends at 0.2 V"):
        read_charges(PATH, text, charge_cases(PATH, CHOSEN), "test")


def driver_output(changes=None, drop=()):
    """What ngspice prints for the driver deck, with a 60 ns delay at the first point and 100 ns at the second."""
    lines = []
    for index, point in enumerate(CHOSEN):
        level = paths.final_levels(PATH, point)["pass_in"] * PATH.corner.vdd
        figures = {"input_middle": "5e-08", "driver_middle": f"{5e-8 + 6e-8 + 4e-8 * index:.6g}",
                   "end_pass_in": f"{level:g}", **(changes or {}).get(index, {})}
        lines.append(f"point {index}")
        lines += [f"{name} = {value}" for name, value in figures.items() if (index, name) not in drop]
    return "\n".join(lines) + "\n"


def test_reads_the_driver_delay_of_each_edge():
    found = read_driver(PATH, driver_output(), CHOSEN, "test")
    assert found == pytest.approx({"rise": 6e-8, "fall": 1e-7}, rel=1e-6, abs=0)


def test_garbled_driver_figure_fails():
    with pytest.raises(SimulationError, match="driver_middle = inf is not finite"):
        read_driver(PATH, driver_output({1: {"driver_middle": "inf"}}), CHOSEN, "test")


def test_missing_driver_figure_fails():
    with pytest.raises(SimulationError, match="point 0: no value for driver_middle"):
        read_driver(PATH, driver_output(drop={(0, "driver_middle")}), CHOSEN, "test")


def test_driver_before_its_input_fails():
    with pytest.raises(SimulationError, match="point 1: the driver has no positive delay"):
        read_driver(PATH, driver_output({1: {"driver_middle": "4e-08"}}), CHOSEN, "test")


def test_unsettled_driver_fails():
    with pytest.raises(SimulationError, match="point 0: pass_in ends at 0.3 V"):
        read_driver(PATH, driver_output({0: {"end_pass_in": "0.3"}}), CHOSEN, "test")
