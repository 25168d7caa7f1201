import json
import os
import re
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from bulvgen import cells, characterise, conditions, liberty, logic, power, spice
from bulvgen.errors import InputError
from bulvgen.spice import SimulationError

DRIVERS = ("bu_inv_1",)
RECEIVER = "bu_inv_1"

# every output that leaves the path carries this load, in F
OFF_PATH_LOAD = 4e-15

# loads on the pass output beyond one receiver input, as totals in F; the output's max_capacitance ends the list
LOADS = (4e-15, 8e-15, 14e-15)

# heavier loads than the limit, in F, where the reference gives the error of timing them anyway
HEAVIER = (14e-15, 25e-15)

# the window after the input ramp, in settle times of the pass output's load
WINDOW = 3

STAGES = ("driver", "pass", "receiver")

# each stage is judged on its arrival from the path's input and on its own delay, which for the driver are one figure
FIGURES = (("driver", "arrival"), ("pass", "arrival"), ("receiver", "arrival"),
           ("pass", "delay"), ("receiver", "delay"))

COMMAND = Path(__file__).resolve().parent.parent / "sta" / "pass_loads.tcl"
OUTPUTS_TABLE = "pass_outputs.tcl"

# STA may be this much earlier than the simulation at any stage, and this much later
OPTIMISM = 0.05
PESSIMISM = 0.30


class PathError(InputError):
    """A path that cannot be timed, or a report or simulation of one that is missing or garbled."""


@dataclass(frozen=True)
class PassArc:
    cell: str
    pin: str
    output: str
    kind: str
    edges: tuple
    side: tuple
    inverting: bool = False

    @property
    def label(self):
        return f"{self.cell} {self.pin} to {self.output}"


def pass_arcs(registry=None):
    """Every arc of the library whose input reaches its output through a pass device, with the side state that
    sensitises it."""
    registry = cells.CELLS if registry is None else registry
    found = []
    for name, entry in registry.items():
        for output, device in entry.passes.items():
            if output not in entry.functions:
                raise PathError(f"{name}: pass output {output} has no function")
            tree = logic.parse(entry.functions[output])
            others = sorted(logic.pins(tree) - {device.pin})
            sides = [side for side in logic.states(others)
                     if logic.evaluate(tree, {**side, device.pin: 0}) != logic.evaluate(tree, {**side, device.pin: 1})]
            if len(sides) != 1:
                raise PathError(f"{name}: {device.pin} to {output} has {len(sides)} sensitising side states, not one")
            if logic.sense(tree, device.pin, [device.pin] + others) != "positive_unate":
                raise PathError(f"{name}: {device.pin} to {output} is not positive unate")
            found.append(PassArc(name, device.pin, output, device.kind, tuple(device.edges), tuple(sorted(sides[0].items()))))
    return found


def beside_arcs(registry=None):
    """Every other arc from the input of a pass device, in the side state that opens the device, so that its driver
    also charges the pass output."""
    registry = cells.CELLS if registry is None else registry
    found = []
    for device in pass_arcs(registry):
        entry = registry[device.cell]
        side = dict(device.side)
        for output, function in entry.functions.items():
            tree = logic.parse(function)
            if output == device.output or device.pin not in logic.pins(tree):
                continue
            low = logic.evaluate(tree, {**side, device.pin: 0})
            high = logic.evaluate(tree, {**side, device.pin: 1})
            if low == high:
                continue
            found.append(PassArc(device.cell, device.pin, output, f"beside the {device.kind} of {device.output}", (),
                                 device.side, inverting=bool(low)))
    return found


@dataclass(frozen=True)
class Point:
    """One path at one input slew in ns, one total load on the pass output in F and one edge of the path's input."""
    slew: float
    load: float
    edge: str
    extra: float

    @property
    def label(self):
        return f"slew {self.slew:g} ns, load {self.load * 1e15:.3g} fF, input {self.edge}"


def other(edge):
    return "fall" if edge == "rise" else "rise"


def stage_edges(arc, edge):
    """The edge at the driver's output, the cell's output and the receiver's output for an edge of the path's
    input."""
    output = edge if arc.inverting else other(edge)
    return {"driver": other(edge), "pass": output, "receiver": other(output)}


@dataclass(frozen=True)
class PassPath:
    arc: PassArc
    driver: str
    corner: conditions.Corner

    @property
    def name(self):
        return f"{self.arc.cell}_{self.arc.output}_{self.driver}_{self.corner.name}"

    @property
    def label(self):
        return f"{self.arc.label} driven by {self.driver} at {self.corner.name}"

    def design(self):
        arc = self.arc
        outputs = [output for output in cells.CELLS[arc.cell].functions if output != arc.output]
        pins = {arc.pin: "pass_in", arc.output: "pass_out"}
        pins.update({pin: f"side_{pin.lower()}" for pin, _ in arc.side})
        pins.update({output: f"off_{output.lower()}" for output in outputs})
        inputs = ("path_in",) + tuple(f"side_{pin.lower()}" for pin, _ in arc.side)
        return power.Design("pass_path", inputs, ("path_out",) + tuple(f"off_{output.lower()}" for output in outputs), (
            power.Instance("driver", self.driver, {"A": "path_in", "Y": "pass_in"}),
            power.Instance("cell", arc.cell, pins),
            power.Instance("receiver", RECEIVER, {"A": "pass_out", "Y": "path_out"}),
        ))

    def stage_pins(self):
        return {"driver": "driver/Y", "pass": f"cell/{self.arc.output}", "receiver": "receiver/Y"}


def read_cell(path, cell):
    if not Path(path).is_file():
        raise PathError(f"{path}: no Liberty for {cell}")
    return liberty.parse(Path(path).read_text(), str(path)).find("cell", cell)


def read_pin_capacitance(path, cell, pin):
    groups = read_cell(path, cell)
    if len(groups) != 1:
        raise PathError(f"{path}: no cell {cell}")
    pins = groups[0].find("pin", pin)
    if len(pins) != 1 or "capacitance" not in pins[0].attributes:
        raise PathError(f"{path}: pin {pin} of {cell} has no capacitance")
    return float(pins[0].attributes["capacitance"]) * 1e-12


def read_max_capacitance(path, cell, pin):
    groups = read_cell(path, cell)
    pins = groups[0].find("pin", pin) if len(groups) == 1 else []
    if len(pins) != 1 or "max_capacitance" not in pins[0].attributes:
        raise PathError(f"{path}: pin {pin} of {cell} has no max_capacitance")
    return float(pins[0].attributes["max_capacitance"]) * 1e-12


def outputs_table(lib_folder, corner_names=None):
    """The pass outputs of every cell with their max_capacitance in F, which must agree at every corner, as the
    Tcl file that the library's command reads."""
    found = {}
    for corner in corner_names or list(conditions.corners()):
        for arc in pass_arcs():
            limit = read_max_capacitance(Path(lib_folder) / corner / f"{arc.cell}.lib", arc.cell, arc.output)
            known = found.setdefault(arc.cell, {}).setdefault(arc.output, limit)
            if abs(known - limit) > 1e-6 * known:
                raise PathError(f"{arc.cell} {arc.output}: max_capacitance differs between corners, {known:.6g} F "
                                f"and {limit:.6g} F at {corner}")
    lines = ["# Generated by python -m bulvgen sta from the pass devices of bulvgen/cells.py and the max_capacitance "
             "of every corner's Liberty; edit the generator, not this file", "namespace eval bulvgen {",
             "  variable pass_outputs {"]
    for cell, outputs in found.items():
        lines.append(f"    {cell} {{{' '.join(f'{output} {limit:.6g}' for output, limit in outputs.items())}}}")
    return "\n".join(lines + ["  }", "}"]) + "\n"


def points(path, libraries, heavier=False, slews=()):
    """Every table slew at the path's input, or the given ones, every load from one receiver input to the output's
    max_capacitance, or the heavier loads beyond it, and both edges."""
    receiver = read_pin_capacitance(libraries[RECEIVER], RECEIVER, "A")
    limit = read_max_capacitance(libraries[path.arc.cell], path.arc.cell, path.arc.output)
    totals = [receiver] + [load for load in LOADS if receiver < load < limit] + [limit]
    if heavier:
        totals = [load for load in HEAVIER if load > limit]
    return [Point(slew, load, edge, load - receiver)
            for slew in slews or path.corner.conditions.slews for load in totals for edge in ("rise", "fall")]


# ngspice

def supply_net(supply):
    return "vddl" if supply.level == "vdd" else "vss" if supply.level == "0" else supply.level


def circuit(path, netlists):
    design = path.design()
    vdd = path.corner.vdd
    masters = sorted({instance.master for instance in design.instances})
    lines = [f".include {Path(netlists[master]).resolve()}" for master in masters]
    lines += [".param extra=0 start=1n ramp=1n first=0 second=1", f"vvddl vddl 0 {vdd:g}", "vvss vss 0 0"]
    for instance in design.instances:
        supplies = {supply.name: supply_net(supply) for supply in cells.supplies(cells.CELLS[instance.master])}
        order = characterise.ports(netlists[instance.master], instance.master)
        nets = []
        for port in order:
            if port in instance.pins:
                nets.append(instance.pins[port])
            elif port in supplies:
                nets.append(supplies[port])
            else:
                raise PathError(f"{path.label}: port {port} of {instance.master} is not connected")
        lines.append(f"x{instance.name} {' '.join(nets)} {instance.master}")
    lines.append(f"vin path_in 0 pwl(0 {{first*{vdd:g}}} {{start}} {{first*{vdd:g}}} {{start+ramp}} {{second*{vdd:g}}})")
    lines += [f"vside_{pin.lower()} side_{pin.lower()} 0 {level * vdd:g}" for pin, level in path.arc.side]
    lines.append("cextra pass_out 0 {extra}")
    lines += [f"cout_{port} {port} 0 {OFF_PATH_LOAD:g}" for port in design.outputs]
    return lines


def times(path, point):
    table = path.corner.conditions
    ramp = point.slew * 1e-9 / (table.slew_high - table.slew_low)
    start = ramp / 10
    stop = start + ramp + WINDOW * characterise.settle_time(path.corner, point.load * 1e12)
    return start, ramp, stop


NETS = {"input": "path_in", "driver": "pass_in", "pass": "pass_out", "receiver": "path_out"}


def point_block(path, index, point):
    vdd = path.corner.vdd
    table = path.corner.conditions
    start, ramp, stop = times(path, point)
    first = int(point.edge == "fall")
    lines = [f'echo "point {index}"', f"alterparam extra={point.extra:.6g}", f"alterparam start={start:.6g}",
             f"alterparam ramp={ramp:.6g}", f"alterparam first={first}", f"alterparam second={1 - first}", "reset"]
    step = min(stop / characterise.STEPS_PER_RUN, ramp / characterise.STEPS_PER_RAMP)

    # the run goes one step past the end, because a measure at its very last time point can fail
    lines.append(f"tran {step:.6g} {stop + step:.6g} 0 {step:.6g}")
    edges = {"input": point.edge, **stage_edges(path.arc, point.edge)}
    for stage, net in NETS.items():
        lines.append(f"meas tran {stage}_middle when v({net})={table.delay_threshold * vdd:g} {edges[stage]}=1")
    for stage in ("pass", "receiver"):
        for name, share in (("low", table.slew_low), ("high", table.slew_high)):
            lines.append(f"meas tran {stage}_{name} when v({NETS[stage]})={share * vdd:g} {edges[stage]}=1")
    for net in sorted(set(NETS.values()) | set(path.design().outputs)):
        lines.append(f"meas tran end_{net} find v({net}) at={stop:.6g}")
    return lines


def deck(path, netlists, header, chosen):
    control = [".control"]
    for index, point in enumerate(chosen):
        control += point_block(path, index, point)
    control += ["quit", ".endc", ".end"]
    lines = [f"whole path of {path.label}", header, f".option {characterise.ACCURACY}"]
    return "\n".join(lines + circuit(path, netlists) + control) + "\n"


def spice_names(path):
    names = [f"{stage}_middle" for stage in NETS]
    names += [f"{stage}_{name}" for stage in ("pass", "receiver") for name in ("low", "high")]
    names += [f"end_{net}" for net in sorted(set(NETS.values()) | set(path.design().outputs))]
    return names


@dataclass
class Timing:
    """Arrival at each stage from the 50% crossing of the path's input, and the slews of the pass output and the
    receiver's output, in s."""
    arrival: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)


def final_levels(path, point):
    """Level of each net of the path once the input's edge has passed, as 0 or 1."""
    arc = path.arc
    after = int(point.edge == "rise")
    values = {**dict(arc.side), arc.pin: 1 - after}
    functions = cells.CELLS[arc.cell].functions
    output = int(logic.evaluate(logic.parse(functions[arc.output]), values))
    levels = {"path_in": after, "pass_in": 1 - after, "pass_out": output, "path_out": 1 - output}
    for name in functions:
        if name != arc.output:
            levels[f"off_{name.lower()}"] = int(logic.evaluate(logic.parse(functions[name]), values))
    return levels


def spice_timing(path, point, raw, source):
    vdd = path.corner.vdd
    margin = path.corner.conditions.settled * vdd
    for net, level in final_levels(path, point).items():
        value = raw[f"end_{net}"]
        if abs(value - level * vdd) > margin:
            raise SimulationError(f"{source}: {point.label}: {net} ends at {value:.4g} V, not within "
                                  f"{path.corner.conditions.settled:.0%} of {level * vdd:g} V")
    timing = Timing()
    for stage in STAGES:
        timing.arrival[stage] = raw[f"{stage}_middle"] - raw["input_middle"]
    for stage in ("pass", "receiver"):
        timing.slew[stage] = abs(raw[f"{stage}_high"] - raw[f"{stage}_low"])
    for stage, value in list(timing.arrival.items()) + list(timing.slew.items()):
        if value <= 0:
            raise SimulationError(f"{source}: {point.label}: {stage} has no positive delay or slew")
    return timing


def read_spice(path, text, chosen, source):
    raw = characterise.read_blocks(text, source, "point", lambda index: spice_names(path), len(chosen))
    return [spice_timing(path, point, figures, f"{source}: point {index}")
            for index, (point, figures) in enumerate(zip(chosen, raw))]


# OpenSTA

def sta_script(path, libraries, netlist, chosen, method):
    arc = path.arc
    design = path.design()
    lines = [f"read_liberty {Path(library).resolve()}" for library in sorted(set(libraries.values()))]
    lines += [f"read_verilog {Path(netlist).resolve()}", f"link_design {design.top}", f"source {COMMAND}",
              "create_clock -name path -period 1e9", "set_input_delay 0 -clock path [get_ports path_in]"]
    lines += [f"set_case_analysis {level} [get_ports side_{pin.lower()}]" for pin, level in arc.side]
    lines.append(f"set_load {OFF_PATH_LOAD * 1e12:g} [get_ports {{{' '.join(design.outputs)}}}]")
    pins = path.stage_pins()
    for index, point in enumerate(chosen):
        lines += [f'puts "point {index}"', f"set_input_transition {point.slew:g} [get_ports path_in]",
                  f"set_load {point.extra * 1e12:.6g} [get_nets pass_out]"]
        lines += method(path, point, libraries)
        lines += [f"report_checks -unconstrained -{point.edge}_from [get_ports path_in] -through [get_pins {pins['pass']}] "
                  f"-to [get_ports path_out] -format json"]
    return "\n".join(lines) + "\n"


def sta_timing(path, text, source):
    """The arrivals and slews of one path report, after any lines that the library's command printed."""
    text = "\n".join(line for line in text.splitlines() if not line.startswith(f"{PASS_COMMAND}:"))
    try:
        found = json.loads(text)
        steps = found["checks"][0]["source_path"]
        by_pin = {step["pin"]: step for step in steps}
    except (ValueError, KeyError, IndexError, TypeError) as error:
        raise PathError(f"{source}: cannot read the path report ({error})") from None
    timing = Timing()
    start = by_pin.get("path_in", {}).get("arrival")
    for stage, pin in path.stage_pins().items():
        if pin not in by_pin or "arrival" not in by_pin[pin] or "slew" not in by_pin[pin] or start is None:
            raise PathError(f"{source}: the path report has no arrival and slew at {pin}")
        timing.arrival[stage] = float(by_pin[pin]["arrival"]) - float(start)
        if stage in ("pass", "receiver"):
            timing.slew[stage] = float(by_pin[pin]["slew"])
    return timing


def read_sta(path, text, count, source):
    parts = re.split(r"^point (\d+)$", text, flags=re.M)
    found = {}
    for number, body in zip(parts[1::2], parts[2::2]):
        found[int(number)] = body
    timings = []
    for index in range(count):
        if index not in found:
            raise PathError(f"{source}: no report for point {index}")
        timings.append(sta_timing(path, found[index], f"{source}: point {index}"))
    return timings


def plain(path, point, libraries):
    """Static timing as a user runs it, with nothing added."""
    return []


PASS_COMMAND = "bulvgen_pass_loads"


def behind_twice(path, point, libraries):
    """The library's method, as its command applies it: the load behind each pass device counted twice on the pass
    output's net."""
    return [PASS_COMMAND]


def behind_on_input(path, point, libraries):
    """A user's first remedy, measured for the reference: the load behind the device added to the input's net."""
    return [f"set_load {point.load * 1e12:.6g} [get_nets pass_in]"]


METHODS = {"plain": plain, "behind_twice": behind_twice, "behind_on_input": behind_on_input}
METHOD = "behind_twice"


# comparison

def own_delay(timing, stage):
    """A stage's delay from the crossing of the stage before it."""
    index = STAGES.index(stage)
    return timing.arrival[stage] - (timing.arrival[STAGES[index - 1]] if index else 0.0)


@dataclass(frozen=True)
class Compared:
    path: PassPath
    point: Point
    sta: Timing
    spice: Timing

    def ratio(self, stage, measure="arrival"):
        if measure == "arrival":
            return self.sta.arrival[stage] / self.spice.arrival[stage]
        if measure == "delay":
            return own_delay(self.sta, stage) / own_delay(self.spice, stage)
        raise PathError(f"unknown measure {measure!r}")

    def slew_ratio(self):
        return self.sta.slew["receiver"] / self.spice.slew["receiver"]

    @property
    def label(self):
        return f"{self.path.label}, {self.point.label}"


def pick(compared, better, figures=FIGURES):
    if not compared:
        raise PathError("no timed point to judge")
    best = None
    for item in compared:
        for stage, measure in figures:
            ratio = item.ratio(stage, measure)
            if best is None or better(ratio, best[0]):
                best = (ratio, item, stage, measure)
    return best


def least(compared, figures=FIGURES):
    """The figure whose STA value is earliest against the simulation, over every point and every stage and measure
    given, as (ratio, point, stage, measure)."""
    return pick(compared, lambda ratio, best: ratio < best, figures)


def greatest(compared, figures=FIGURES):
    """The figure whose STA value is latest against the simulation, over every point and every stage and measure
    given, as (ratio, point, stage, measure)."""
    return pick(compared, lambda ratio, best: ratio > best, figures)


def of_measure(measure):
    """Every stage with one measure, where the driver's own delay is its arrival."""
    return tuple((stage, measure) for stage in STAGES)


def beyond(ratio, optimism=OPTIMISM, pessimism=PESSIMISM):
    return ratio < 1 - optimism or ratio > 1 + pessimism


def outside(compared, optimism=OPTIMISM, pessimism=PESSIMISM, measures=("arrival", "delay")):
    """Every (point, stage, measure, ratio) where STA is more optimistic or more pessimistic than the bounds allow."""
    found = []
    for item in compared:
        for stage, measure in FIGURES:
            if measure not in measures:
                continue
            ratio = item.ratio(stage, measure)
            if beyond(ratio, optimism, pessimism):
                found.append((item, stage, measure, ratio))
    return found


# runs

def libraries_of(path, lib_folder):
    found = {}
    for name in sorted({path.driver, path.arc.cell, RECEIVER}):
        library = Path(lib_folder) / path.corner.name / f"{name}.lib"
        if not library.is_file():
            raise PathError(f"{library}: no Liberty for {name}; run make before timing paths")
        found[name] = library
    return found


def netlists_of(path, extracted):
    found = {}
    for name in sorted({path.driver, path.arc.cell, RECEIVER}):
        netlist = Path(extracted) / f"{name}.spice"
        if not netlist.is_file():
            raise PathError(f"{netlist}: no extracted netlist for {name}; run make before timing paths")
        found[name] = netlist
    return found


@dataclass(frozen=True)
class Job:
    path: PassPath
    methods: tuple
    folder: Path
    lib: Path
    extracted: Path
    options: str
    heavier: bool = False
    slews: tuple = ()


def simulate(job):
    """The simulation of every point of one path; it does not depend on the method."""
    path = job.path
    libraries = libraries_of(path, job.lib)
    chosen = points(path, libraries, job.heavier, job.slews)
    gmin = conditions.floor(job.options)
    header = spice.header(path.corner.name, gmin, path.corner.temp)
    text = spice.run(deck(path, netlists_of(path, job.extracted), header, chosen), job.folder / "spice", "path",
                     scan=False)
    return chosen, read_spice(path, text, chosen, str(job.folder / "spice" / "path.log"))


def time_statically(job, chosen, method):
    path = job.path
    libraries = libraries_of(path, job.lib)
    folder = job.folder / method
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "path.v"
    netlist.write_text(power.verilog(path.design()))
    text = power.run_sta(sta_script(path, libraries, netlist, chosen, METHODS[method]), folder, "path")
    return read_sta(path, text, len(chosen), str(folder / "path.log"))


def work(job):
    """One path simulated once and timed by each method, as {method: [Compared]}."""
    chosen, simulated = simulate(job)
    found = {}
    for method in job.methods:
        timed = time_statically(job, chosen, method)
        found[method] = [Compared(job.path, point, sta, simulation)
                         for point, sta, simulation in zip(chosen, timed, simulated)]
    return found


def middle_slew(corner):
    slews = corner.conditions.slews
    return (slews[len(slews) // 2],)


def matrix(methods=("plain",), folder="build/paths", lib="build/lib", extracted="build/extracted", corner_names=None,
           workers=None, heavier=False, arcs=None, middle=False):
    """Every pass arc driven by every driver at every locked corner, simulated by ngspice and timed by OpenSTA with
    each method, as {method: [Compared]}."""
    unknown = [method for method in methods if method not in METHODS]
    if unknown:
        raise PathError(f"unknown method {unknown[0]!r}; the project has {', '.join(METHODS)}")
    known = conditions.corners()
    chosen = corner_names or list(known)
    options = conditions.options()
    jobs = [Job(PassPath(arc, driver, known[corner]), tuple(methods),
                Path(folder) / f"{arc.cell}_{arc.pin}_{arc.output}_{driver}_{corner}", Path(lib), Path(extracted), options,
                heavier, middle_slew(known[corner]) if middle else ())
            for arc in (pass_arcs() if arcs is None else arcs) for driver in DRIVERS for corner in chosen]
    results = {method: [] for method in methods}
    with ProcessPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        for found in pool.map(work, jobs):
            for method, compared in found.items():
                results[method] += compared
    return results


# report

def where(found):
    ratio, item, stage, measure = found
    return f"{ratio:.3f} at the {stage} stage {'arrival' if measure == 'arrival' else 'delay'}, {item.point.label}"


def by_cell(compared):
    """Worst optimism and pessimism of each cell at each corner for each measure, as
    {(cell, corner, measure): (least, greatest)}."""
    groups = {}
    for item in compared:
        groups.setdefault((item.path.arc.cell, item.path.corner.name), []).append(item)
    return {(cell, corner, measure): (least(items, of_measure(measure)), greatest(items, of_measure(measure)))
            for (cell, corner), items in groups.items() for measure in ("arrival", "delay")}


def by_edge(compared):
    """Range of STA over SPICE of each judged figure for each kind of pass output and edge of that output, as
    {(kind, edge, pass edge or not, stage, measure): (least, greatest)}."""
    ranges = {}
    for item in compared:
        edge = stage_edges(item.path.arc, item.point.edge)["pass"]
        passed = edge in item.path.arc.edges
        for stage, measure in FIGURES:
            key = (item.path.arc.kind, edge, passed, stage, measure)
            ratio = item.ratio(stage, measure)
            low, high = ranges.get(key, (ratio, ratio))
            ranges[key] = (min(low, ratio), max(high, ratio))
    return ranges


def stage_delays(compared, corner_loads):
    """Driver and pass stage delays in the simulation and in STA at the middle slew of each corner, for the loads
    given per corner, as rows of (arc label, corner, load, pass output edge, spice driver, spice pass, sta driver,
    sta pass) in s."""
    rows = []
    for item in compared:
        slews = item.path.corner.conditions.slews
        if item.point.slew != slews[len(slews) // 2]:
            continue
        if not any(abs(item.point.load - load) < 1e-18 for load in corner_loads.get(item.path.corner.name, ())):
            continue
        edge = stage_edges(item.path.arc, item.point.edge)["pass"]
        rows.append((item.path.arc.label, item.path.corner.name, item.point.load, edge, own_delay(item.spice, "driver"),
                     own_delay(item.spice, "pass"), own_delay(item.sta, "driver"), own_delay(item.sta, "pass")))
    return sorted(rows)


def report(results, title="whole-path matrix"):
    lines = [f"{title}: STA over ngspice of each stage's arrival and of its own delay, bounds {1 - OPTIMISM:.2f} to "
             f"{1 + PESSIMISM:.2f}"]
    for method, compared in results.items():
        arrivals = len(outside(compared, measures=("arrival",)))
        lines += ["", f"method {method}: {len(compared)} points, {len(outside(compared))} of "
                      f"{len(compared) * len(FIGURES)} figures outside, {arrivals} of them arrivals"]
        for (cell, corner, measure), (low, high) in sorted(by_cell(compared).items()):
            lines.append(f"  {cell} {corner} {measure}: least {where(low)}; greatest {where(high)}")
        for (kind, edge, passed, stage, measure), (low, high) in sorted(by_edge(compared).items()):
            role = " (pass edge)" if passed else " (other edge)" if kind in (cells.TRANSMISSION_GATE, cells.DVL) else ""
            lines.append(f"  {kind} output {edge}{role}, {stage} stage {measure}: {low:.3f} to {high:.3f}")
        corners = {}
        for item in compared:
            corners.setdefault(item.path.corner.name, set()).add(item.point.load)
        chosen = {name: (min(loads), min((load for load in loads if load >= 4e-15), default=max(loads)))
                  for name, loads in corners.items()}
        for label, corner, load, edge, driver, passed, sta_driver, sta_passed in stage_delays(compared, chosen):
            lines.append(f"  delays at the middle slew: {label} {corner}, {load * 1e15:.3g} fF, output {edge}: driver "
                         f"{driver * 1e9:.4g} ns, pass {passed * 1e9:.4g} ns in ngspice; {sta_driver * 1e9:.4g} ns and "
                         f"{sta_passed * 1e9:.4g} ns in STA")
        for item, stage, measure, ratio in outside(compared):
            lines.append(f"  outside: {item.label}, {stage} stage {measure}, {ratio:.3f}")
    return "\n".join(lines) + "\n"
