import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from bulvgen import cells, characterise, conditions, spice
from bulvgen.errors import InputError

# largest share by which a power tool's figure from the Liberty may differ from the simulation of the extracted cells
LIMIT = 0.05

# report_power prints six digits, so its sums agree to this share
ROUNDING = 1e-5

# a load step must grow a supply's charge by a whole number of outputs, to within this share of one output
WHOLE = 0.2

COLUMNS = ("internal", "switching", "leakage", "total")


class PowerError(InputError):
    """A power report or simulation that is missing, garbled or incomplete, or a figure outside its limit."""


def require(tool):
    if shutil.which(tool) is None:
        raise PowerError(f"{tool} is not on the PATH")


# netlist

@dataclass(frozen=True)
class Instance:
    name: str
    master: str
    pins: dict


@dataclass(frozen=True)
class Design:
    top: str
    inputs: tuple
    outputs: tuple
    instances: tuple

    def names(self):
        return [instance.name for instance in self.instances]

    def nets(self):
        return sorted({net for instance in self.instances for net in instance.pins.values()})


def verilog(design):
    """The design as one structural Verilog module with named connections."""
    ports = design.inputs + design.outputs
    lines = [f"module {design.top} ({', '.join(ports)});", f"  input {', '.join(design.inputs)};",
             f"  output {', '.join(design.outputs)};"]
    internal = [net for net in design.nets() if net not in ports]
    if internal:
        lines.append(f"  wire {', '.join(internal)};")
    for instance in design.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.master} {instance.name} ({pins});")
    return "\n".join(lines + ["endmodule"]) + "\n"


@dataclass(frozen=True)
class Stimulus:
    """Inputs held at a level and one input that rises and falls once in each period, at one corner, in SI units."""
    corner: conditions.Corner
    period: float
    slew: float
    load: float
    held: dict
    toggled: str

    @property
    def vdd(self):
        return self.corner.vdd

    def ramp(self):
        table = self.corner.conditions
        return self.slew / (table.slew_high - table.slew_low)

    def window(self):
        """Start and end of the period that is measured."""
        start = self.period / 16
        return start, start + self.period

    def edges(self):
        """Start of the toggled input's rise and of its fall, half a period apart."""
        start, _ = self.window()
        return start + self.period / 8, start + self.period / 8 + self.period / 2


# OpenSTA

def sta_script(libraries, netlist, design, stimulus):
    lines = [f"read_liberty {Path(path).resolve()}" for path in libraries]
    lines += [
        f"read_verilog {Path(netlist).resolve()}",
        f"link_design {design.top}",
        "",
        "# -activity counts transitions in the period of the fastest clock, so a virtual clock of one period sets it",
        f"create_clock -name activity -period {stimulus.period * 1e9:g}",
        f"set_input_transition {stimulus.slew * 1e9:g} [get_ports {{{' '.join(design.inputs)}}}]",
        f"set_load {stimulus.load * 1e12:g} [get_ports {{{' '.join(design.outputs)}}}]",
    ]
    for port, level in stimulus.held.items():
        lines.append(f"set_power_activity -input_ports {port} -activity 0 -duty {level}")
    lines += [
        f"set_power_activity -input_ports {stimulus.toggled} -activity 2 -duty 0.5",
        "",
        "report_power -digits 6",
        "report_power -instances [get_cells *] -digits 6",
        'foreach port [get_ports *] { puts "activity [get_full_name $port] [get_property $port activity]" }',
        'foreach pin [get_pins *] { puts "activity [get_full_name $pin] [get_property $pin activity]" }',
    ]
    return "\n".join(lines) + "\n"


def run_sta(script, folder, name="power"):
    """Run one OpenSTA script on one thread in its own folder, and return what it printed."""
    require("sta")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.tcl"
    path.write_text(script)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", path.name], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise PowerError(f"{path}: sta exited with status {result.returncode}; see {name}.log")
    for line in output.splitlines():
        if re.match(r"\s*(Error|Warning)\b", line):
            raise PowerError(f"{path}: {line.strip()}")
    return output


@dataclass(frozen=True)
class Power:
    internal: float
    switching: float
    leakage: float
    total: float


def power_row(words, what, source):
    if len(words) != len(COLUMNS):
        raise PowerError(f"{source}: the row of {what} has {len(words)} figures, not {len(COLUMNS)}")
    power = Power(*(spice.number(word, f"{what} {column}", source) for word, column in zip(words, COLUMNS)))
    parts = power.internal + power.switching + power.leakage
    if abs(parts - power.total) > ROUNDING * max(abs(power.total), abs(parts), 1e-30):
        raise PowerError(f"{source}: the parts of {what} add up to {parts:.6g} W, and its total is {power.total:.6g} W")
    return power


def read_report(text, instances, source="OpenSTA report"):
    """The design total and the row of each named instance of report_power, in W."""
    totals = [line.split() for line in text.splitlines() if line.split()[:1] == ["Total"]]
    if len(totals) != 1:
        raise PowerError(f"{source}: {len(totals)} design Total rows, expected one")
    whole = power_row(totals[0][1:len(COLUMNS) + 1], "the design", source)
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[-1] not in instances:
            continue
        power = power_row(words[:-1], f"instance {words[-1]}", source)
        if rows.setdefault(words[-1], power) != power:
            raise PowerError(f"{source}: instance {words[-1]} has two different rows")
    missing = [name for name in instances if name not in rows]
    if missing:
        raise PowerError(f"{source}: no row for instance {', '.join(missing)}")
    return whole, rows


def read_activity(text, pins, source="OpenSTA report"):
    """Transition density in 1/s and duty of each named pin or port, from the script's activity lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["activity"] or len(words) < 2 or words[1] not in pins:
            continue
        if len(words) != 5:
            raise PowerError(f"{source}: cannot read the activity line {line.strip()!r}")
        found[words[1]] = (spice.number(words[2], f"density of {words[1]}", source),
                           spice.number(words[3], f"duty of {words[1]}", source))
    missing = [pin for pin in pins if pin not in found]
    if missing:
        raise PowerError(f"{source}: no activity for {', '.join(missing)}")
    return found


# ngspice

def supply_sources(design, corner):
    """The supply sources of each instance, by instance, as (source, port, voltage)."""
    found = {}
    for instance in design.instances:
        if instance.master not in cells.CELLS:
            raise PowerError(f"instance {instance.name}: {instance.master} is not a library cell")
        found[instance.name] = [(f"v{supply.name.lower()}_{instance.name}", supply.name, corner.level(supply.level))
                                for supply in cells.supplies(cells.CELLS[instance.master])]
    return found


def circuit(design, netlists, stimulus):
    """Each instance on supply sources of its own, the held inputs, the toggled input's ramps and the loads."""
    sources = supply_sources(design, stimulus.corner)
    masters = sorted({instance.master for instance in design.instances})
    lines = [f".include {Path(netlists[master]).resolve()}" for master in masters]
    lines.append(".param load=1f first=0 second=1")
    for instance in design.instances:
        supplies = {port: f"{port.lower()}_{instance.name}" for _, port, _ in sources[instance.name]}
        order = characterise.ports(netlists[instance.master], instance.master)
        open_ports = [port for port in order if port not in instance.pins and port not in supplies]
        if open_ports:
            raise PowerError(f"instance {instance.name}: port {open_ports[0]} of {instance.master} is not connected")
        stray = sorted(set(instance.pins) - set(order))
        if stray:
            raise PowerError(f"instance {instance.name}: {instance.master} has no port {stray[0]}")
        nets = [instance.pins.get(port) or supplies[port] for port in order]
        lines.append(f"x{instance.name} {' '.join(nets)} {instance.master}")
        lines += [f"{source} {supplies[port]} 0 {voltage:g}" for source, port, voltage in sources[instance.name]]
    vdd = stimulus.vdd
    lines += [f"vin_{port} {port} 0 {level * vdd:g}" for port, level in stimulus.held.items()]
    rise, fall = stimulus.edges()
    ramp = stimulus.ramp()
    first, second = f"{{first*{vdd:g}}}", f"{{second*{vdd:g}}}"
    lines.append(f"vin_{stimulus.toggled} {stimulus.toggled} 0 pwl(0 {first} {rise:.6g} {first} {rise + ramp:.6g} "
                 f"{second} {fall:.6g} {second} {fall + ramp:.6g} {first})")
    lines += [f"cload_{port} {port} 0 {{load}}" for port in design.outputs]
    return lines


def deck(design, netlists, stimulus, header, loads):
    """A deck that prints the supplies' currents with the toggled input at rest low and then high, and for each load
    the charge of every supply source over one period and each net's level at both ends of that period."""
    sources = [source for entries in supply_sources(design, stimulus.corner).values() for source, _, _ in entries]
    start, stop = stimulus.window()
    step = stimulus.ramp() / characterise.STEPS_PER_RAMP
    control = [".control"]
    for level in (0, 1):
        control += [f'echo "state {level}"', f"alterparam first={level}", "reset", "op"]
        control += [f"let current_{source} = i({source})" for source in sources]
        control.append("print " + " ".join(f"current_{source}" for source in sources))
    for index, load in enumerate(loads):
        control += [f'echo "point {index}"', f"alterparam load={load:.6g}", "alterparam first=0",
                    "alterparam second=1", "reset"]

        # the run goes one step past the end, because a measure at its very last time point can fail
        control.append(f"tran {step:.6g} {stop + step:.6g} 0 {step:.6g}")
        control += [f"meas tran charge_{source} integ i({source}) from={start:.6g} to={stop:.6g}" for source in sources]
        for net in design.nets():
            control += [f"meas tran start_{net} find v({net}) at={start:.6g}",
                        f"meas tran end_{net} find v({net}) at={stop:.6g}"]
    control += ["quit", ".endc", ".end"]
    lines = [f"power of {design.top}", header, f".option {characterise.ACCURACY}"]
    return "\n".join(lines + circuit(design, netlists, stimulus) + control) + "\n"


def simulate(deck, folder, name="power"):
    require("ngspice")
    return spice.run(deck, folder, name, scan=False)


@dataclass
class Run:
    """One simulated period at one load: the charge that each supply source delivers, in C, and each net's level
    at both ends, in V."""
    load: float
    delivered: dict = field(default_factory=dict)
    start: dict = field(default_factory=dict)
    end: dict = field(default_factory=dict)


@dataclass
class Simulation:
    sources: dict
    leakage: dict
    runs: list

    def energy(self, run, instance):
        """Energy from an instance's supplies over one period, in J."""
        return sum(voltage * run.delivered[source] for source, _, voltage in self.sources[instance])

    def charge(self, run, instance):
        """Charge over one period from those of an instance's supplies that are above ground, in C."""
        return sum(run.delivered[source] for source, _, voltage in self.sources[instance] if voltage)

    def leakage_energy(self, instance, period):
        """Leakage of an instance's supplies over one period, in J.  The toggled input rests for half of the
        period at each level."""
        low, high = self.leakage[instance]
        return (low + high) / 2 * period


def read_simulation(text, design, stimulus, loads, source="ngspice output"):
    """Leakage power of each instance's supplies with the toggled input at rest low and high, in W, and one Run for
    each load."""
    sources = supply_sources(design, stimulus.corner)
    names = [name for entries in sources.values() for name, _, _ in entries]
    states = characterise.read_blocks(text, source, "state", lambda index: [f"current_{name}" for name in names], 2)
    leakage = {instance: [-sum(voltage * state[f"current_{name}"] for name, _, voltage in entries)
                          for state in states]
               for instance, entries in sources.items()}
    nets = design.nets()
    figures = [f"charge_{name}" for name in names] + [f"{end}_{net}" for net in nets for end in ("start", "end")]
    raw = characterise.read_blocks(text, source, "point", lambda index: figures, len(loads))
    runs = [Run(load, {name: -entry[f"charge_{name}"] for name in names},
                {net: entry[f"start_{net}"] for net in nets}, {net: entry[f"end_{net}"] for net in nets})
            for load, entry in zip(loads, raw)]
    return Simulation(sources, leakage, runs)


def unsettled(run, corner):
    """Nets that are off a rail at either end of the period, or that end it at another level than they began it."""
    margin = corner.conditions.settled * corner.vdd
    late = []
    for net, level in run.start.items():
        ends = (level, run.end[net])
        off = any(min(abs(value), abs(value - corner.vdd)) > margin for value in ends)
        if off or abs(ends[1] - ends[0]) > margin:
            late.append(net)
    return late


def charged(light, heavy, span, vdd):
    """How many outputs a set of supplies charges in a period, from their charge in C at two loads a span apart in F.

    The charge grows by VDDL times the span for every output that the supplies charge, and not for an output that
    an input charges through a pass device."""
    if span <= 0:
        raise PowerError("the second load must be the heavier")
    outputs = (heavy - light) / (span * vdd)
    count = round(outputs)
    if abs(outputs - count) > WHOLE or count < 0:
        raise PowerError(f"the charge grows by {outputs:.3g} outputs' worth between the loads, not a whole number")
    return count


def internal_energy(supplied, leakage, outputs, load, vdd):
    """Energy from the supplies less their leakage and less C V2 for each output that they charge, in J."""
    return supplied - leakage - outputs * load * vdd ** 2


def ratio(value, reference, what, limit=LIMIT):
    """value over reference, which must be within limit of one."""
    for name, figure in (("value", value), ("reference", reference)):
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
            raise PowerError(f"{what}: the {name} {figure!r} is not a number")
    if reference <= 0 or value <= 0:
        raise PowerError(f"{what}: {value:.4g} against {reference:.4g}, and both must be positive")
    share = value / reference
    if abs(share - 1) > limit:
        raise PowerError(f"{what}: {value:.4g} against {reference:.4g}, a ratio of {share:.4f}, outside {limit:.0%}")
    return share


# the decoder bench

CORNER = "tt"
CELLS = ("bu_inv_1", "bu_dec2to4_1")
INSTANCES = ["a_driver", "b_driver", "decoder"]

# a library cell drives each input of the decoder
DESIGN = Design("power_decoder", ("in_a", "in_b"), ("d0", "d1", "d2", "d3"), (
    Instance("a_driver", "bu_inv_1", {"A": "in_a", "Y": "a"}),
    Instance("b_driver", "bu_inv_1", {"A": "in_b", "Y": "b"}),
    Instance("decoder", "bu_dec2to4_1", {"A": "a", "B": "b", "D0": "d0", "D1": "d1", "D2": "d2", "D3": "d3"}),
))
OUTPUTS = ["decoder/D0", "decoder/D1", "decoder/D2", "decoder/D3"]

# in_b rises and falls once a period, with A held low by in_a
PERIOD = 8e-6
SLEW = 60e-9

# the second load only shows which supply charges each output
LOADS = (4e-15, 10e-15)


def bench_stimulus():
    return Stimulus(conditions.corners()[CORNER], PERIOD, SLEW, LOADS[0], {"in_a": 1}, "in_b")


def libraries_of(lib_folder):
    """The bench's Liberty files at its corner, each of which must exist."""
    found = []
    for name in CELLS:
        library = Path(lib_folder) / CORNER / f"{name}.lib"
        if not library.is_file():
            raise PowerError(f"{library}: no Liberty for {name}; run make first")
        found.append(library)
    return found


def netlists_of(extracted):
    """The bench's extracted netlists, each of which must exist."""
    found = {}
    for name in CELLS:
        netlist = Path(extracted) / f"{name}.spice"
        if not netlist.is_file():
            raise PowerError(f"{netlist}: no extracted netlist for {name}; run make first")
        found[name] = netlist
    return found


@dataclass
class Bench:
    report: str
    simulation: Simulation


def run_bench(folder, lib="build/lib", extracted="build/extracted"):
    """OpenSTA's report on the Liberty and ngspice's simulation of the extracted cells, each in a folder of its own
    under folder."""
    libraries = libraries_of(lib)
    netlists = netlists_of(extracted)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{DESIGN.top}.v"
    netlist.write_text(verilog(DESIGN))
    report = run_sta(sta_script(libraries, netlist, DESIGN, bench_stimulus()), folder / "sta")
    floor = conditions.floor(conditions.options())
    text = deck(DESIGN, netlists, bench_stimulus(), spice.header(CORNER, gmin=floor), LOADS)
    output = simulate(text, folder / "spice")
    return Bench(report, read_simulation(output, DESIGN, bench_stimulus(), LOADS, str(folder / "spice")))


def check_settled(bench):
    """Every net of every run is on a rail at both ends of the period and ends it where it began."""
    for run in bench.simulation.runs:
        late = unsettled(run, bench_stimulus().corner)
        if late:
            raise PowerError(f"at {run.load * 1e15:g} fF, {', '.join(late)} did not settle in the period")


def outputs_charged(simulation, instance):
    light, heavy = simulation.runs
    return charged(simulation.charge(light, instance), simulation.charge(heavy, instance), heavy.load - light.load,
                   bench_stimulus().vdd)


def decoder_internal(simulation):
    """The decoder's supplies over the period, less its leakage and less C V2 for each output that they charge, in J.
    """
    run = simulation.runs[0]
    return internal_energy(simulation.energy(run, "decoder"), simulation.leakage_energy("decoder", PERIOD),
                           outputs_charged(simulation, "decoder"), run.load, bench_stimulus().vdd)


@dataclass(frozen=True)
class Figure:
    """One energy per period from OpenSTA and from ngspice, in J; what names it in a message, label in a table."""
    what: str
    label: str
    opensta: float
    ngspice: float

    def share(self):
        """OpenSTA over ngspice, with no limit."""
        return ratio(self.opensta, self.ngspice, self.what, limit=math.inf)


def decoder_internal_figure(bench):
    # the simulated figure leaves out the decoder's leakage and C V2 of D0, which its own supplies charge, as OpenSTA
    # counts those as leakage and switching power, and D1 takes its charge from B's driver, not from the decoder
    _, rows = read_report(bench.report, INSTANCES)
    return Figure("decoder internal energy", "decoder internal", rows["decoder"].internal * PERIOD,
                  decoder_internal(bench.simulation))


def design_figure(bench):
    # neither side counts the ideal sources of in_a and in_b, since OpenSTA has no instance to charge their nets to
    # and the simulation adds the cells' supplies alone.  The Liberty's leakage of a cell includes what flows into
    # its inputs, which the simulation finds in B's driver for the decoder and leaves with in_a's source for the
    # first driver, where it is below a thousandth of a pW.
    whole, _ = read_report(bench.report, INSTANCES)
    run = bench.simulation.runs[0]
    return Figure("design energy", "whole design", whole.total * PERIOD,
                  sum(bench.simulation.energy(run, name) for name in INSTANCES))


def decoder_figure(bench):
    # OpenSTA charges the switching power of D1 to the decoder, while B's driver pays for it through the
    # transmission gate
    _, rows = read_report(bench.report, INSTANCES)
    run = bench.simulation.runs[0]
    return Figure("decoder energy", "decoder own total", rows["decoder"].total * PERIOD,
                  bench.simulation.energy(run, "decoder"))


def figures(bench):
    return [decoder_internal_figure(bench), design_figure(bench), decoder_figure(bench)]


def table(chosen):
    """The figures as a table in fJ, with OpenSTA over ngspice to four decimals."""
    rows = [("figure", "OpenSTA (fJ)", "ngspice (fJ)", "ratio")]
    rows += [(figure.label, f"{figure.opensta * 1e15:.4g}", f"{figure.ngspice * 1e15:.4g}", f"{figure.share():.4f}")
             for figure in chosen]
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join([row[0].ljust(widths[0])] + [cell.rjust(width) for cell, width in zip(row[1:], widths[1:])])
             for row in rows]
    return "\n".join(lines) + "\n"
