import os
import re
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from bulvgen import cells, conditions, lef, liberty, logic, spice
from bulvgen.errors import InputError
from bulvgen.spice import SimulationError

# settle time beyond the load, and the retries of a point that has not settled
OWN_LOAD_FF = 2
SETTLE_ROUNDS = 3
SETTLE_GROWTH = 4

# time steps over the whole run and over the input ramp
STEPS_PER_RUN = 1000
STEPS_PER_RAMP = 20

ACCURACY = "method=gear reltol=1e-4"


def ports(netlist, cell):
    """Port order of the cell's subcircuit in a netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise InputError(f"{path}: no extracted netlist; run signoff extract first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise InputError(f"{path}: no subcircuit {cell}")


def area(lef, cell):
    """Cell area in um2 from the SIZE of its LEF macro."""
    path = Path(lef)
    if not path.is_file():
        raise InputError(f"{path}: no LEF abstract")
    match = re.search(rf"MACRO\s+{re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", path.read_text(), re.S)
    if not match:
        raise InputError(f"{path}: no SIZE for {cell}")
    return round(float(match.group(1)) * float(match.group(2)), 6)


@dataclass(frozen=True)
class Event:
    """One input edge with the other inputs held, and the output edges that follow from the function."""
    pin: str
    edge: str
    side: tuple
    outputs: tuple

    def levels(self, final):
        values = dict(self.side)
        values[self.pin] = int((self.edge == "rise") == final)
        return values

    @property
    def label(self):
        side = " ".join(f"{name}={value}" for name, value in self.side)
        return f"{self.pin} {self.edge}" + (f" with {side}" if side else "")


def events(inputs, functions):
    """Every input edge, in every state of the other inputs, that changes at least one output."""
    trees = {output: logic.parse(text) for output, text in functions.items()}
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for side in logic.states(others):
            for edge in ("rise", "fall"):
                before = {**side, pin: int(edge == "fall")}
                after = {**side, pin: int(edge == "rise")}
                changes = tuple((output, "rise" if logic.evaluate(tree, after) else "fall")
                                for output, tree in trees.items()
                                if logic.evaluate(tree, before) != logic.evaluate(tree, after))
                if changes:
                    found.append(Event(pin, edge, tuple(side.items()), changes))
    return found


@dataclass(frozen=True)
class Point:
    event: Event
    slew: float
    load: float
    settle: float

    def times(self, table):
        ramp = self.slew * 1e-9 / (table.slew_high - table.slew_low)
        start = ramp / 10
        stop = start + ramp + self.settle
        return start, ramp, stop

    @property
    def label(self):
        return f"{self.event.label}, slew {self.slew:g} ns, load {self.load * 1e3:g} fF"


def settle_time(corner, load):
    return corner.conditions.settle_ns_per_ff * 1e-9 * (load * 1e3 + OWN_LOAD_FF)


@dataclass
class Job:
    cell: str
    corner: conditions.Corner
    functions: dict
    netlist: Path
    lef: Path
    folder: Path
    options: str
    lib: Path = Path("build/lib")
    entries: list = None
    rails: dict = None
    limits: dict = field(default_factory=dict)

    def __post_init__(self):
        self.ports = ports(self.netlist, self.cell)

        # a cell outside the registry takes the library's entries of the supplies that it names
        if self.entries is None:
            self.entries = [supply for supply in cells.SUPPLIES if supply.name in self.ports]
        self.supplies = [supply.name for supply in self.entries]
        kinds = {supply.pg_type for supply in self.entries}
        missing = [kind for kind in ("primary_power", "primary_ground") if kind not in kinds]
        missing += [name for name in self.supplies if name not in self.ports]
        outputs = list(self.functions)
        used = set().union(*(logic.pins(logic.parse(text)) for text in self.functions.values()))
        self.inputs = [name for name in self.ports if name in used]
        unknown = sorted(used - set(self.ports)) + [name for name in outputs if name not in self.ports]
        if missing or unknown:
            raise InputError(f"{self.netlist}: {self.cell} has no port {', '.join(missing + unknown)}")
        others = [name for name in self.ports if name not in self.supplies + self.inputs + outputs]
        if others:
            raise InputError(f"{self.netlist}: port {others[0]} of {self.cell} is neither a supply, an input nor an output")
        self.outputs = outputs
        if self.rails is None:
            self.rails = {name: cells.Rails() for name in self.inputs + outputs}
        self.table = self.corner.conditions
        self.slews = self.table.slews
        self.loads = self.table.loads
        self.levels = {supply.name: self.corner.level(supply.level) for supply in self.entries}

    def level(self, supply):
        return self.levels[supply]

    def header(self):
        # the model header sets gmin, so only the other options get a line of their own
        gmin = conditions.floor(self.options)
        others = conditions.GMIN.sub("", self.options).split()
        lines = [f"characterisation of {self.cell} at {self.corner.name}",
                 spice.header(self.corner.name, gmin, self.corner.temp)]
        if others:
            lines.append(f".option {' '.join(others)}")
        lines += [f".option {ACCURACY}", f".include {Path(self.netlist).resolve()}"]
        return "\n".join(lines)

    def circuit(self):
        vdd = self.corner.vdd
        parameters = ["load=1f", "start=1n", "ramp=1n"] + [f"{pin.lower()}_from=0 {pin.lower()}_to=0" for pin in self.inputs]
        lines = [".param " + " ".join(parameters)]
        lines.append(f"xcell {' '.join(name.lower() for name in self.ports)} {self.cell}")
        for supply in self.supplies:
            lines.append(f"v{supply.lower()} {supply.lower()} 0 {self.level(supply):g}")
        for pin in self.inputs:
            name = pin.lower()
            lines.append(f"vin_{name} {name} 0 pwl(0 {{{name}_from*{vdd:g}}} {{start}} {{{name}_from*{vdd:g}}} "
                         f"{{start+ramp}} {{{name}_to*{vdd:g}}})")
        for output in self.outputs:
            lines.append(f"cload_{output.lower()} {output.lower()} 0 {{load}}")
        return "\n".join(lines)

    def sources(self):
        return [f"v{supply.lower()}" for supply in self.supplies] + [f"vin_{pin.lower()}" for pin in self.inputs]

    def state_block(self, index, values):
        lines = [f'echo "state {index}"']
        lines += [f"alterparam {pin.lower()}_from={values[pin]}" for pin in self.inputs]
        lines += [f"alterparam {pin.lower()}_to={values[pin]}" for pin in self.inputs]
        lines += ["reset", "op"]
        lines += [f"let current_{source} = i({source})" for source in self.sources()]
        lines.append("print " + " ".join(f"current_{source}" for source in self.sources()))
        lines += [f"let level_{output.lower()} = v({output.lower()})" for output in self.outputs]
        if self.outputs:
            lines.append("print " + " ".join(f"level_{output.lower()}" for output in self.outputs))
        return lines

    def point_block(self, index, point):
        vdd = self.corner.vdd
        table = self.table
        start, ramp, stop = point.times(table)
        event = point.event
        lines = [f'echo "point {index}"', f"alterparam load={point.load * 1e-12:.6g}",
                 f"alterparam start={start:.6g}", f"alterparam ramp={ramp:.6g}"]
        before, after = event.levels(False), event.levels(True)
        lines += [f"alterparam {pin.lower()}_from={before[pin]}" for pin in self.inputs]
        lines += [f"alterparam {pin.lower()}_to={after[pin]}" for pin in self.inputs]
        step = min(stop / STEPS_PER_RUN, ramp / STEPS_PER_RAMP)
        # the run goes one step past the end, because a measure at its very last time point can fail
        lines += ["reset", f"tran {step:.6g} {stop + step:.6g} 0 {step:.6g}"]
        pin = event.pin.lower()
        lines.append(f"meas tran input when v({pin})={table.delay_threshold * vdd:g} {event.edge}=1")
        for output, edge in event.outputs:
            name = output.lower()
            lines.append(f"meas tran {name}_middle when v({name})={table.delay_threshold * vdd:g} {edge}=1")
            lines.append(f"meas tran {name}_low when v({name})={table.slew_low * vdd:g} {edge}=1")
            lines.append(f"meas tran {name}_high when v({name})={table.slew_high * vdd:g} {edge}=1")
        for output in self.outputs:
            lines.append(f"meas tran {output.lower()}_end find v({output.lower()}) at={stop:.6g}")
        for source in self.sources():
            lines.append(f"meas tran charge_{source} integ i({source}) from={start:.6g} to={stop:.6g}")
        return lines

    def deck(self, states, points):
        control = [".control"]
        for index, values in enumerate(states):
            control += self.state_block(index, values)
        for index, point in enumerate(points):
            control += self.point_block(index, point)
        control += ["quit", ".endc", ".end"]
        return "\n".join([self.header(), self.circuit()] + control) + "\n"

    def point_names(self, point):
        names = ["input"]
        for output, _ in point.event.outputs:
            names += [f"{output.lower()}_{kind}" for kind in ("middle", "low", "high")]
        names += [f"{output.lower()}_end" for output in self.outputs]
        names += [f"charge_{source}" for source in self.sources()]
        return names

    def state_names(self):
        return [f"current_{source}" for source in self.sources()] + [f"level_{output.lower()}" for output in self.outputs]


def blocks(text, source):
    """What ngspice printed, split at each 'state N' and 'point N' line; an error anywhere names its block."""
    found = {}
    current = None
    for line in text.splitlines():
        marker = re.match(r"^(state|point) (\d+)$", line.strip())
        if marker:
            current = (marker.group(1), int(marker.group(2)))
            found[current] = []
            continue
        failed = re.match(r"\s*(Error|ERROR)\b", line) or "could not find a valid modelname" in line or \
            re.search(r"\bmeas\b.*\bfailed", line)
        if failed:
            where = f"{current[0]} {current[1]}" if current else "before the first state"
            raise SimulationError(f"{source}: {where}: {line.strip()}")
        if current:
            found[current].append(line)
    return found


def read_blocks(text, source, kind, names_of, count):
    """Figures of each block of a kind, in order; a block that is missing or lacks a figure is an error."""
    found = blocks(text, source)
    figures = []
    for index in range(count):
        if (kind, index) not in found:
            raise SimulationError(f"{source}: no output for {kind} {index}")
        figures.append(spice.figures("\n".join(found[(kind, index)]), names_of(index), f"{source}: {kind} {index}"))
    return figures


@dataclass
class Measured:
    delay: dict = field(default_factory=dict)
    slew: dict = field(default_factory=dict)
    ends: dict = field(default_factory=dict)
    delivered: dict = field(default_factory=dict)


def measure(job, point, raw):
    """Delays, slews, final levels and the charge delivered by each source, in SI units, of one point."""
    result = Measured()
    for output, _ in point.event.outputs:
        name = output.lower()
        result.delay[output] = raw[f"{name}_middle"] - raw["input"]
        result.slew[output] = abs(raw[f"{name}_high"] - raw[f"{name}_low"])
        if result.slew[output] <= 0:
            raise SimulationError(f"{job.cell} at {job.corner.name}, {point.label}: {output} has no slew")
    result.ends = {output: raw[f"{output.lower()}_end"] for output in job.outputs}
    result.delivered = {source: -raw[f"charge_{source}"] for source in job.sources()}
    return result


def unsettled(job, point, measured):
    """Outputs that are not within the settled share of the rail that the function gives at the end of the run."""
    final = point.event.levels(True)
    late = []
    for output, text in job.functions.items():
        target = job.corner.vdd if logic.evaluate(logic.parse(text), final) else 0.0
        if abs(measured.ends[output] - target) > job.table.settled * job.corner.vdd:
            late.append(output)
    return late


def pin_capacitance(charges, vdd):
    """Capacitance of an input over both edges and over each, from the charge of every edge by its direction."""
    missing = [edge for edge in ("rise", "fall") if not charges.get(edge)]
    if missing:
        raise InputError(f"no {missing[0]} edge to take the pin capacitance from")
    per_edge = {edge: sum(values) / len(values) / vdd for edge, values in charges.items()}
    every = charges["rise"] + charges["fall"]
    return {"both": sum(every) / len(every) / vdd, **per_edge}


def state_power(job, values, raw):
    supplies = sum(-job.level(supply) * raw[f"current_v{supply.lower()}"] for supply in job.supplies)
    inputs = sum(-values[pin] * job.corner.vdd * raw[f"current_vin_{pin.lower()}"] for pin in job.inputs)
    return supplies, supplies + inputs


def check_levels(job, values, raw, source):
    for output, text in job.functions.items():
        target = job.corner.vdd if logic.evaluate(logic.parse(text), values) else 0.0
        level = raw[f"level_{output.lower()}"]
        if abs(level - target) > job.table.settled * job.corner.vdd:
            raise SimulationError(f"{source}: in state {logic.condition(values)} {output} rests at {level:.4g} V, "
                                  f"and the function gives {target:g} V")


def slowest(candidates):
    """The key of the largest delay among candidates[key] = delay; the first listed wins a tie."""
    if not candidates:
        raise InputError("no side state to choose from")
    best = None
    for key, delay in candidates.items():
        if best is None or delay > candidates[best]:
            best = key
    return best


def supplied(job, row, rising):
    """How many of an event's rising outputs the supplies charge, from the event at one slew over every load.

    Every output carries the same load, so the supplies' delivered charge grows by VDDL for each output that they
    charge, and not for one that an input charges through a pass device.  An input's own gate charge does not grow
    with the load."""
    (first_load, first), (last_load, last) = row[0], row[-1]
    span = (last_load - first_load) * 1e-12
    if span <= 0:
        raise InputError("a row needs two loads to find what charges the outputs")
    sources = [f"v{supply.lower()}" for supply in job.supplies if job.level(supply)]
    slope = sum(last.delivered[source] - first.delivered[source] for source in sources) / span
    return min(rising, max(0, round(slope / job.corner.vdd)))


def energy(job, point, measured, leak):
    """Energy from the supplies over the run, less leakage over its length, in J."""
    start, _, stop = point.times(job.table)
    drawn = sum(job.level(supply) * measured.delivered[f"v{supply.lower()}"] for supply in job.supplies)
    return drawn - leak * (stop - start)


@dataclass
class Arc:
    pin: str
    output: str
    sense: str
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    chosen: dict = field(default_factory=dict)


@dataclass
class Result:
    cell: str
    corner: conditions.Corner
    area: float
    inputs: list
    functions: dict
    slews: tuple
    loads: tuple
    capacitance: dict
    arcs: list
    leakage: dict
    supplies: list
    rails: dict
    seconds: float = 0.0
    runs: int = 0
    limits: dict = field(default_factory=dict)


def simulate(job, states, points, name):
    text = spice.run(job.deck(states, points), job.folder, name, scan=False)
    source = str(job.folder / f"{name}.log")
    state_raw = read_blocks(text, source, "state", lambda index: job.state_names(), len(states))
    point_raw = read_blocks(text, source, "point", lambda index: job.point_names(points[index]), len(points))
    return state_raw, point_raw


def tables(job, points, measured, supply_leak):
    """Delay, slew and energy tables of every arc, each entry from the slowest side state at its point."""
    arcs = []
    for output, text in job.functions.items():
        tree = logic.parse(text)
        for pin in job.inputs:
            if not logic.sensitising(tree, pin, job.inputs):
                continue
            arc = Arc(pin, output, logic.sense(tree, pin, job.inputs))
            for edge in ("rise", "fall"):
                for name in ("delay", "transition", "energy", "chosen"):
                    getattr(arc, name)[edge] = [[] for _ in job.slews]
                for row, slew in enumerate(job.slews):
                    for load in job.loads:
                        candidates = {index: measured[index].delay[output] for index, point in enumerate(points)
                                      if point.event.pin == pin and point.slew == slew and point.load == load
                                      and (output, edge) in point.event.outputs}
                        index = slowest(candidates)
                        point = points[index]
                        before = tuple(point.event.levels(False)[name] for name in job.inputs)
                        after = tuple(point.event.levels(True)[name] for name in job.inputs)
                        leak = (supply_leak[before] + supply_leak[after]) / 2

                        # the load energy of each output that the supplies charge is left to the net's switching power
                        same_event = [(other.load, measured[k]) for k, other in enumerate(points)
                                      if other.event == point.event and other.slew == slew]
                        rising = sum(1 for _, other_edge in point.event.outputs if other_edge == "rise")
                        charged = supplied(job, same_event, rising)
                        internal = energy(job, point, measured[index], leak) - charged * load * 1e-12 * job.corner.vdd ** 2

                        # a power tool adds the group of every output that the edge switches, so each holds its share
                        value = internal / len(point.event.outputs)

                        arc.delay[edge][row].append(measured[index].delay[output])
                        arc.transition[edge][row].append(measured[index].slew[output])
                        arc.energy[edge][row].append(value)
                        arc.chosen[edge][row].append(logic.condition(dict(point.event.side)))
            arcs.append(arc)
    return arcs


def run(job):
    """Characterise one cell at one corner and return its Result."""
    began = time.monotonic()
    cell_events = events(job.inputs, job.functions)
    states = logic.states(job.inputs)
    points = [Point(event, slew, load, settle_time(job.corner, load))
              for event in cell_events for slew in job.slews for load in job.loads]

    # one ngspice run for states and points
    state_raw, point_raw = simulate(job, states, points, "characterise")
    measured = {}
    pending = list(range(len(points)))
    rounds = 0
    while True:
        rounds += 1
        late = []
        for position, index in enumerate(pending):
            result = measure(job, points[index], point_raw[position])
            if unsettled(job, points[index], result):
                late.append(index)
            else:
                measured[index] = result
        if not late:
            break
        if rounds == SETTLE_ROUNDS:
            point = points[late[0]]
            outputs = ", ".join(unsettled(job, point, measure(job, point, point_raw[pending.index(late[0])])))
            raise SimulationError(f"{job.cell} at {job.corner.name}, {point.label}: {outputs} not within "
                                  f"{job.table.settled:.0%} of the rail after {rounds} windows")
        for index in late:
            points[index] = Point(points[index].event, points[index].slew, points[index].load,
                                  points[index].settle * SETTLE_GROWTH)
        pending = late

        # late points run again with a longer window
        _, point_raw = simulate(job, [], [points[index] for index in pending], f"settle{rounds}")

    # leakage of each static state
    source = str(job.folder / "characterise.log")
    supply_leak, total_leak = {}, {}
    for values, raw in zip(states, state_raw):
        check_levels(job, values, raw, source)
        key = tuple(values[pin] for pin in job.inputs)
        supply_leak[key], total_leak[key] = state_power(job, values, raw)

    # pin capacitance is taken at the lightest load, as sign-off takes it, because an open transmission gate adds the load
    capacitance = {}
    for pin in job.inputs:
        charges = {edge: [abs(measured[index].delivered[f"vin_{pin.lower()}"])
                          for index, point in enumerate(points)
                          if point.event.pin == pin and point.event.edge == edge and point.slew == job.slews[0]
                          and point.load == job.loads[0]] for edge in ("rise", "fall")}
        capacitance[pin] = pin_capacitance(charges, job.corner.vdd)

    arcs = tables(job, points, measured, supply_leak)

    leakage_by_state = {logic.condition(dict(zip(job.inputs, key))): power for key, power in total_leak.items()}
    return Result(job.cell, job.corner, area(job.lef, job.cell), job.inputs, dict(job.functions), job.slews,
                  job.loads, capacitance, arcs, leakage_by_state, job.entries, job.rails, time.monotonic() - began,
                  rounds, dict(job.limits))


def job_folder(build, cell, corner):
    return Path(build) / "characterise" / f"{cell}_{corner}"


def work(job):
    """One (cell, corner) job in a worker: characterise, then write its Liberty."""
    result = run(job)
    path = lef.write_text(Path(job.lib) / job.corner.name / f"{job.cell}.lib", liberty.library(result))
    return job.cell, job.corner.name, result.seconds, len(result.arcs), path


def characterise_all(names, entries, build="build", corner_names=None, workers=None, limits=conditions.LIMITS,
                     config=conditions.CONFIG):
    """Characterise every named cell at every locked corner, one job per cell and corner in a pool of workers."""
    known = conditions.corners(limits)
    chosen = corner_names or list(known)
    unknown = [name for name in chosen if name not in known]
    if unknown:
        raise InputError(f"unknown corner {unknown[0]}; the specification has {', '.join(known)}")
    shared = conditions.options(config)
    jobs = []
    for name in names:
        entry = entries[name]
        for corner in chosen:
            job = Job(name, known[corner], entry.functions, Path(build) / "extracted" / f"{name}.spice",
                      Path(build) / "lef" / f"{name}.lef", job_folder(build, name, corner), shared,
                      Path(build) / "lib", cells.supplies(entry), cells.rails(entry),
                      {output: conditions.PASS_LIMIT for output in entry.passes})
            jobs.append(job)

    # the slowest jobs first, so that the pool ends together
    jobs.sort(key=lambda job: -len(job.inputs))
    began = time.monotonic()
    written = []
    with ProcessPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        futures = [pool.submit(work, job) for job in jobs]
        for future in as_completed(futures):
            cell, corner, seconds, arcs, path = future.result()
            print(f"{cell} at {corner}: {arcs} arcs in {seconds:.1f} s, {path}", flush=True)
            written.append(path)
    print(f"characterised {len(jobs)} jobs in {time.monotonic() - began:.1f} s with {workers or os.cpu_count()} workers",
          flush=True)
    return written
