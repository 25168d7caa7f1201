import bisect
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from bulvgen.errors import InputError

THRESHOLD = 0.5
RAIL_SHARE = 0.1

# a level is read this many delays of the reference decoder after the last input has switched
SETTLE_DELAYS = 10

# stimulus crossings closer than this share of the run belong to one change
MERGE = 1e-3

CODES = (0, 1, 2, 3)
OUTPUTS = ("y0", "y1", "y2", "y3")


class BenchError(InputError):
    """Bench output that is missing, garbled or incomplete; the message names it."""


def code_name(code):
    return f"{code >> 1}{code & 1}"


def decoder(code):
    return tuple(int(index == code) for index in CODES)


def inverting_decoder(code):
    return tuple(int(index != code) for index in CODES)


# waveforms written by wrdata with wr_singlescale and wr_vecnames

@dataclass
class Waves:
    source: str
    time: list
    columns: dict

    def column(self, name):
        if name not in self.columns:
            raise BenchError(f"{self.source}: no column {name}")
        return self.columns[name]


def read_waves(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no waveforms were written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path}: empty")
    names = lines[0].split()
    if names[0] != "time":
        raise BenchError(f"{path}: the first line does not name the time column")
    if len(set(names)) != len(names):
        raise BenchError(f"{path}: a column is named twice")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise BenchError(f"{path}, line {number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}, line {number}: not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}, line {number}: a value is not finite")
        if rows and values[0] <= rows[-1][0]:
            raise BenchError(f"{path}, line {number}: time does not increase")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two time points")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    return Waves(str(path), columns.pop("time"), columns)


# sampling, crossings and integrals

def sample(time, values, at):
    index = bisect.bisect_left(time, at)
    if index <= 0:
        return values[0]
    if index >= len(time):
        return values[-1]
    before, after = time[index - 1], time[index]
    share = (at - before) / (after - before)
    return values[index - 1] + share * (values[index] - values[index - 1])


def crossings(time, values, level, start=None, stop=None):
    """Times at which values cross level, each with +1 for a rise and -1 for a fall."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) == (after < 0):
            continue
        at = time[index - 1] + (time[index] - time[index - 1]) * before / (before - after)
        if (start is None or at >= start) and (stop is None or at < stop):
            found.append((at, 1 if after >= 0 else -1))
    return found


def integral(time, values, start, stop):
    inside = [index for index in range(bisect.bisect_right(time, start), bisect.bisect_left(time, stop))]
    points = [(start, sample(time, values, start))] + [(time[index], values[index]) for index in inside] + \
        [(stop, sample(time, values, stop))]
    return sum((right[0] - left[0]) * (left[1] + right[1]) / 2 for left, right in zip(points, points[1:]))


# the changes of the stimulus

@dataclass(frozen=True)
class Change:
    before: int
    after: int
    start: float
    stop: float

    @property
    def label(self):
        return f"{code_name(self.before)} to {code_name(self.after)}"

    @property
    def duration(self):
        return self.stop - self.start


def code_at(waves, pins, at, vdd):
    code = 0
    for name in pins:
        level = sample(waves.time, waves.column(name), at)
        if abs(level) <= RAIL_SHARE * vdd:
            bit = 0
        elif abs(level - vdd) <= RAIL_SHARE * vdd:
            bit = 1
        else:
            raise BenchError(f"{waves.source}: {name} is at {level:.4g} V at {at:.4g} s, on neither rail")
        code = 2 * code + bit
    return code


def changes(waves, pins, vdd):
    """The changes of the stimulus pins (A, then B), each in a window from its start to the next one's."""
    edges = sorted(at for name in pins for at, _ in crossings(waves.time, waves.column(name), THRESHOLD * vdd))
    span = waves.time[-1] - waves.time[0]
    starts = []
    for at in edges:
        if not starts or at - starts[-1] > MERGE * span:
            starts.append(at)
    bounds = [waves.time[0]] + starts + [waves.time[-1]]
    codes = [code_at(waves, pins, (left + right) / 2, vdd) for left, right in zip(bounds, bounds[1:])]
    found = [Change(codes[index], codes[index + 1], bounds[index + 1], bounds[index + 2]) for index in range(len(starts))]
    pairs = [(change.before, change.after) for change in found]
    wanted = [(before, after) for before in CODES for after in CODES if before != after]
    missing = [f"{code_name(before)} to {code_name(after)}" for before, after in wanted if (before, after) not in pairs]
    extra = [change.label for change in found if pairs.count((change.before, change.after)) != 1]
    if missing or extra or len(found) != len(wanted):
        problems = ([f"missing {', '.join(missing)}"] if missing else []) + \
            ([f"not once each: {', '.join(sorted(set(extra)))}"] if extra else [])
        raise BenchError(f"{waves.source}: the stimulus does not make the twelve changes between distinct codes once "
                         f"each ({'; '.join(problems) or f'{len(found)} changes'})")
    return found


# one decoder with its input pins, supply and outputs

@dataclass(frozen=True)
class Side:
    name: str
    about: str
    function: object
    own: bool = True

    def voltage(self, part):
        return f"v({self.name}_{part})"

    def current(self, part):
        return f"i(v{self.name}_{part})"


@dataclass
class Figures:
    side: Side
    delay: float = None
    energy: float = None
    supply_energy: float = None
    pin_energy: float = None
    leakage: float = None
    failure: str = ""


# operating points that the deck prints after each 'settled AB GROUP' line

MARKER = re.compile(r"^\s*settled ([01])([01]) ([a-z]+)\s*$")
VALUE = re.compile(r"^\s*([iv]\([a-z0-9_]+\))\s*=\s*(\S+)\s*$")

# After gmin and source stepping fail, ngspice falls back to a short transient and reports success with nodes that
# have not settled, so that fallback counts as a failure.
FAILED = ("Transient op started", "simulation(s) aborted")


@dataclass
class Settled:
    values: dict
    unsolved: set


def read_settled(path, names):
    """Values of each code and group; a group whose operating point fell back to a transient is unsolved there."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no bench output")
    values = {}
    unsolved = set()
    block = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        marker = MARKER.match(line)
        if marker:
            block = (2 * int(marker.group(1)) + int(marker.group(2)), marker.group(3))
            if block in values:
                raise BenchError(f"{path}, line {number}: the code {code_name(block[0])} of {block[1]} is printed twice")
            values[block] = {}
            continue
        if block is None:
            continue
        if any(text in line for text in FAILED) or line.lstrip().lower().startswith("error"):
            unsolved.add(block)
        match = VALUE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path}, line {number}: {match.group(2)} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{path}, line {number}: {match.group(2)} is not finite")
        values[block][match.group(1)] = value
    found = {}
    missing = []
    for (code, group), printed in values.items():
        for name in printed:
            if name in found.setdefault(code, {}):
                raise BenchError(f"{path}: {name} is printed twice in the code {code_name(code)}")
        found[code].update(printed)
    for code in CODES:
        missing += [f"{name} in {code_name(code)}" for name in names if name not in found.get(code, {})]
    if missing:
        raise BenchError(f"{path}: no settled value for {', '.join(missing[:4])}"
                         f"{f' and {len(missing) - 4} more' if len(missing) > 4 else ''}")
    unsolved_values = {(code, name) for (code, group), printed in values.items() if (code, group) in unsolved
                       for name in printed}
    return Settled(found, unsolved_values)


def pins_high(code):
    return [pin for bit, pin in ((1, "a"), (0, "b")) if (code >> bit) & 1]


def counted_power(waves, side, code, vdd):
    """Power drawn from the decoder's supply, and the supply times the current into the pins that are high in code."""
    supply = [-vdd * current for current in waves.column(side.current("vdd"))]
    pins = [0.0] * len(waves.time)
    for pin in pins_high(code):
        pins = [total + vdd * current for total, current in zip(pins, waves.column(side.current(pin)))]
    return supply, pins


def static_power(settled, side, code, vdd):
    """The same two parts from the operating point of one code; one that did not solve is an error."""
    names = [side.current("vdd")] + [side.current(pin) for pin in pins_high(code)]
    if any((code, name) in settled.unsolved for name in names):
        raise BenchError(f"{side.name}: ngspice found no operating point in the code {code_name(code)}")
    found = settled.values[code]
    return -vdd * found[side.current("vdd")], vdd * sum(found[side.current(pin)] for pin in pins_high(code))


def change_energy(waves, side, change, static, vdd):
    """Both parts of the energy of one change, less the settled power of its final code over the whole window."""
    return tuple(integral(waves.time, power, change.start, change.stop) - level * change.duration
                 for power, level in zip(counted_power(waves, side, change.after, vdd), static))


def input_time(waves, side, change, vdd):
    """When the last input pin that changes crosses half the supply."""
    times = []
    for bit, pin in ((1, "a"), (0, "b")):
        if ((change.before ^ change.after) >> bit) & 1:
            found = crossings(waves.time, waves.column(side.voltage(pin)), THRESHOLD * vdd, change.start, change.stop)
            if not found:
                raise BenchError(f"{side.name}: pin {pin.upper()} does not switch on the change {change.label}")
            times.append(found[-1][0])
    return max(times)


def output_delays(waves, side, change, vdd):
    """Delay of each output that changes, from the last input; None where it never crosses half the supply."""
    start = input_time(waves, side, change, vdd)
    delays = {}
    before, after = side.function(change.before), side.function(change.after)
    for index, output in enumerate(OUTPUTS):
        if before[index] == after[index]:
            continue
        edge = 1 if after[index] else -1
        found = [at for at, sense in crossings(waves.time, waves.column(side.voltage(output)), THRESHOLD * vdd,
                                               change.start, change.stop) if sense == edge]
        delays[output] = found[-1] - start if found else None
    if not delays:
        raise BenchError(f"{side.name}: no output changes on the change {change.label}")
    return delays


def end_failure(waves, side, change, vdd):
    wanted = side.function(change.after)
    for index, output in enumerate(OUTPUTS):
        end = sample(waves.time, waves.column(side.voltage(output)), change.stop)
        if not passes(end, wanted[index], vdd):
            return (f"{side.name}: {output} ends the change {change.label} at {end:.4g} V, "
                    f"not within {RAIL_SHARE:.0%} of {wanted[index] * vdd:g} V")
    return ""


def worst_delay(waves, side, found, vdd):
    """Slowest output over all changes; raises where an output does not switch or does not reach its rail."""
    slowest = 0.0
    for change in found:
        failure = end_failure(waves, side, change, vdd)
        if failure:
            raise BenchError(failure)
        for output, delay in output_delays(waves, side, change, vdd).items():
            if delay is None:
                raise BenchError(f"{side.name}: {output} does not switch on the change {change.label}")
            slowest = max(slowest, delay)
    return slowest


def measure_side(waves, settled, side, found, vdd):
    figures = Figures(side)
    try:
        figures.delay = worst_delay(waves, side, found, vdd)
        statics = {code: static_power(settled, side, code, vdd) for code in CODES}
    except BenchError as error:
        figures.failure = str(error)
        return figures
    energies = [change_energy(waves, side, change, statics[change.after], vdd) for change in found]
    figures.supply_energy = sum(supply for supply, _ in energies) / len(found)
    figures.pin_energy = sum(pins for _, pins in energies) / len(found)
    figures.energy = figures.supply_energy + figures.pin_energy
    figures.leakage = sum(sum(parts) for parts in statics.values()) / len(CODES)
    return figures


# compare_cmos

STIMULUS = ("v(stim_a)", "v(stim_b)")
COMPARE_SIDES = (
    Side("dec2to4", "bu_dec2to4_1", decoder),
    Side("kitnor", "the decoder of inv_1 and nor2_1 of the kit", decoder, own=False),
    Side("dec2to4i", "bu_dec2to4i_1", inverting_decoder),
    Side("kitnand", "the decoder of inv_1 and nand2_1 of the kit", inverting_decoder, own=False),
)
COMPARE_PAIRS = (("", "dec2to4", "kitnor"), ("inverting_", "dec2to4i", "kitnand"))


def side_currents(sides):
    return [side.current(part) for side in sides for part in ("vdd", "a", "b")]


def compare(waves, settled, vdd, sides=COMPARE_SIDES, pairs=COMPARE_PAIRS):
    """Printed lines of the comparison; a decoder of the library that fails is an error."""
    found = changes(waves, STIMULUS, vdd)
    results = {side.name: measure_side(waves, settled, side, found, vdd) for side in sides}
    lines = []
    for name, figures in results.items():
        if figures.failure:
            if figures.side.own:
                raise BenchError(figures.failure)
            lines.append(f"# {figures.side.about} does not work at this corner: {figures.failure}")
            continue
        lines += [f"{name}_delay_ns = {figures.delay * 1e9:.5g}",
                  f"{name}_energy_fj = {figures.energy * 1e15:.5g}",
                  f"{name}_supply_energy_fj = {figures.supply_energy * 1e15:.5g}",
                  f"{name}_pin_energy_fj = {figures.pin_energy * 1e15:.5g}",
                  f"{name}_leakage_pw = {figures.leakage * 1e12:.5g}"]
    for prefix, own, kit in pairs:
        ours, theirs = results[own], results[kit]
        if theirs.failure:
            lines.append(f"# no ratios of {own} to {kit}, because {theirs.side.about} does not work at this corner")
            continue
        for figure in ("delay", "energy", "leakage"):
            if getattr(theirs, figure) <= 0:
                raise BenchError(f"{kit}: the {figure} is {getattr(theirs, figure):.4g}, so no ratio can be taken")
            lines.append(f"{prefix}{figure}_ratio_kit = {getattr(ours, figure) / getattr(theirs, figure):.5g}")
    return lines


# dec_levels and lp12

def window_levels(waves, side, found, delay, vdd):
    """Level of each output in each code, read a settling window after the last input switched, worst of the
    changes that end in that code."""
    levels = {}
    for change in found:
        at = input_time(waves, side, change, vdd) + SETTLE_DELAYS * delay
        if at > change.stop:
            raise BenchError(f"{side.name}: the change {change.label} ends before {SETTLE_DELAYS} delays of "
                             f"{delay:.4g} s have passed")
        wanted = side.function(change.after)
        for index, output in enumerate(OUTPUTS):
            value = sample(waves.time, waves.column(side.voltage(output)), at)
            key = (change.after, output)
            if key not in levels or abs(value - wanted[index] * vdd) > abs(levels[key] - wanted[index] * vdd):
                levels[key] = value
    return levels


def settle_times(waves, side, found, vdd):
    """Time from the last input until every output stays within its rail's band, worst of the changes that end in
    each code; None for a code where a change ends with an output outside the band."""
    times = {}
    for change in found:
        start = input_time(waves, side, change, vdd)
        wanted = side.function(change.after)
        last = start
        for index, output in enumerate(OUTPUTS):
            values = waves.column(side.voltage(output))
            if not passes(sample(waves.time, values, change.stop), wanted[index], vdd):
                last = None
                break
            outside = [at for at, value in zip(waves.time, values)
                       if start <= at < change.stop and not passes(value, wanted[index], vdd)]
            if outside:
                after = waves.time[waves.time.index(outside[-1]) + 1]
                last = max(last, after)
        previous = times.get(change.after, 0.0)
        times[change.after] = None if last is None or previous is None else max(previous, last - start)
    return times


def dc_levels(settled, side):
    found = {}
    for code in CODES:
        for output in OUTPUTS:
            name = side.voltage(output)
            if (code, name) in settled.unsolved:
                raise BenchError(f"{side.name}: ngspice found no operating point in the code {code_name(code)}")
            found[(code, output)] = settled.values[code][name]
    return found


def level_lines(side, levels, suffix=""):
    return [f"{side.name}_{code_name(code)}_{output}{suffix} = {value:.5g}" for (code, output), value in sorted(levels.items())]


def worst_levels(levels, function):
    """Lowest level of an output that should be high, and highest of one that should be low."""
    highs = [value for (code, output), value in levels.items() if function(code)[OUTPUTS.index(output)]]
    lows = [value for (code, output), value in levels.items() if not function(code)[OUTPUTS.index(output)]]
    return min(highs), max(lows)


def passes(value, wanted, vdd):
    return abs(value - wanted * vdd) <= RAIL_SHARE * vdd


def failing_outputs(levels, function, code, vdd):
    return [output for index, output in enumerate(OUTPUTS) if not passes(levels[(code, output)], function(code)[index], vdd)]


def codes_passing(levels, function, vdd):
    return sum(1 for code in CODES if not failing_outputs(levels, function, code, vdd))


LEVEL_SIDES = (Side("dec2to4", "bu_dec2to4_1", decoder), Side("dec2to4i", "bu_dec2to4i_1", inverting_decoder))
LP12_SIDE = Side("lp12", "the 12T LP decoder", decoder)
LP12_REFERENCE = LEVEL_SIDES[0]


def side_levels(sides):
    return [side.voltage(output) for side in sides for output in OUTPUTS]


def dec_levels(waves, settled, vdd, sides=LEVEL_SIDES):
    found = changes(waves, STIMULUS, vdd)
    lines = []
    highs, lows = [], []
    for side in sides:
        delay = worst_delay(waves, side, found, vdd)
        levels = window_levels(waves, side, found, delay, vdd)
        high, low = worst_levels(levels, side.function)
        highs.append(high)
        lows.append(low)
        lines += [f"{side.name}_delay_ns = {delay * 1e9:.5g}"] + level_lines(side, levels) + \
            level_lines(side, dc_levels(settled, side), "_dc")
    return lines + [f"high_min_v = {min(highs):.5g}", f"low_max_v = {max(lows):.5g}"]


def lp12(waves, settled, vdd, side=LP12_SIDE, reference=LP12_REFERENCE):
    found = changes(waves, STIMULUS, vdd)
    delay = worst_delay(waves, reference, found, vdd)
    levels = window_levels(waves, side, found, delay, vdd)
    settled_levels = dc_levels(settled, side)
    lines = [f"{reference.name}_delay_ns = {delay * 1e9:.5g}"] + level_lines(side, levels) + \
        level_lines(side, settled_levels, "_dc")
    for code, time in sorted(settle_times(waves, side, found, vdd).items()):
        if time is None:
            lines.append(f"# code {code_name(code)} has an output outside its band when a change into it ends")
        else:
            lines.append(f"{side.name}_{code_name(code)}_settle_us = {time * 1e6:.5g}")
    for code in CODES:
        failing = failing_outputs(levels, side.function, code, vdd)
        if failing:
            lines.append(f"# code {code_name(code)} misses the {RAIL_SHARE:.0%} swing at " +
                         ", ".join(f"{output} ({levels[(code, output)]:.4g} V)" for output in failing))
    return lines + [f"codes_passing = {codes_passing(levels, side.function, vdd)}",
                    f"codes_passing_dc = {codes_passing(settled_levels, side.function, vdd)}"]


def run_bench(name, folder, vdd):
    waves = read_waves(folder / "waves.txt")
    log = folder / "run.log"
    if name == "compare_cmos":
        return compare(waves, read_settled(log, side_currents(COMPARE_SIDES)), vdd)
    if name == "dec_levels":
        return dec_levels(waves, read_settled(log, side_levels(LEVEL_SIDES)), vdd)
    return lp12(waves, read_settled(log, side_levels([LP12_SIDE])), vdd)


BENCHES = ("compare_cmos", "dec_levels", "lp12")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m bulvgen.studies {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"bulvgen.studies: SIGNOFF_DIR and SIGNOFF_VDD must be set by signoff ({error})", file=sys.stderr)
        return 1
    try:
        lines = run_bench(arguments[0], folder, vdd)
    except InputError as error:
        print(f"bulvgen.studies: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
