import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bulvgen import conditions, spice
from bulvgen.spice import SimulationError
from bulvgen.template import DEVICE_KINDS, RULES

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
DECK = HERE / "device_currents.sp"
INVERTER = ROOT / "cells" / "bu_inv_1.spice"
BUILD = ROOT / "build" / "device_currents"
COMMAND = ".venv/bin/python benches/device_currents.py"

# diffusion beyond the gate of a finger with a contact column at its end, in nm
EXTENSION = RULES["licon.11"] + RULES["licon.1"] + RULES["licon.5a"]

# Report a current under 10 aA as unresolved. The drain current is the small difference of
# terms near 10 mA in double precision, a step of about 2 aA at 1.8 V, and gmin adds up to 2 aA.
FLOOR = 1e-17
GMIN = "1e-18"

# figure, bias, whether the table gives it per micron of width
ROWS = (
    ("on_low_n_042", "on, Vgs = Vds = {vddl} V", True),
    ("off_low_n_042", "off, Vgs = 0, Vds = {vddl} V", False),
    ("on_low_n_100", "on, Vgs = Vds = {vddl} V", True),
    ("off_low_n_100", "off, Vgs = 0, Vds = {vddl} V", False),
    ("on_low_p_042", "on, Vsg = Vsd = {vddl} V", True),
    ("off_low_p_042", "off, Vsg = 0, Vsd = {vddl} V", False),
    ("on_low_p_063", "on, Vsg = Vsd = {vddl} V", True),
    ("off_low_p_063", "off, Vsg = 0, Vsd = {vddl} V", False),
    ("on_low_p_100", "on, Vsg = Vsd = {vddl} V", True),
    ("off_low_p_100", "off, Vsg = 0, Vsd = {vddl} V", False),
    ("on_high_n_042", "on, Vgs = {vddl} V, Vds = {vddh} V", False),
    ("least_high_n_042", "on, Vgs = {least} V, Vds = {vddh} V", False),
    ("off_high_n_042", "off, Vgs = 0, Vds = {vddh} V", False),
    ("on_high_p_042", "on, Vsg = Vsd = {vddh} V", False),
    ("off_high_p_042", "off, Vsg = 0, Vsd = {vddh} V", False),
    ("on_high_p_063", "on, Vsg = Vsd = {vddh} V", False),
    ("off_high_p_063", "off, Vsg = 0, Vsd = {vddh} V", False),
    ("on_high_p_042_long", "on, Vsg = Vsd = {vddh} V", False),
    ("off_high_p_042_long", "off, Vsg = 0, Vsd = {vddh} V", False),
)
FIGURES = [figure for figure, _, _ in ROWS]
PER_MICRON = {figure for figure, _, per_micron in ROWS if per_micron}

# narrow finger against the 1 um device
REFERENCES = (
    ("on_low_n_042", "on_low_n_100"),
    ("on_low_p_042", "on_low_p_100"),
    ("on_low_p_063", "on_low_p_100"),
)

PREFIXES = ((1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a"))


@dataclass(frozen=True)
class Device:
    model: str
    width: float
    length: float

    @property
    def kind(self):
        return DEVICE_KINDS[self.model]["type"]


def sizes(words, source):
    found = {}
    for word in words:
        key, _, value = word.partition("=")
        found[key.lower()] = value
    try:
        return float(found["w"]), float(found["l"]), float(found.get("m", 1))
    except (KeyError, ValueError):
        raise SimulationError(f"{source}: no readable w and l in {' '.join(words)}") from None


def devices(text, source="device_currents.sp"):
    """Model, width and length in um of each bench instance, by its figure name."""
    wrappers = {}
    wrapper = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            wrapper = words[1]
        elif key == ".ends":
            wrapper = None
        elif wrapper and key.startswith("x") and len(words) > 5:
            wrappers[wrapper] = words[5]

    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[5] in wrappers:
            model = wrappers[words[5]]
            if model not in DEVICE_KINDS:
                raise SimulationError(f"{source}: {model} is not a device of the library")
            width, length, _ = sizes(words[6:], source)
            found[words[0][1:].lower()] = Device(model, width, length)

    missing = [figure for figure in FIGURES if figure not in found]
    if missing:
        raise SimulationError(f"{source}: no instance for {', '.join(missing)}")
    return found


def parameters(text, source="device_currents.sp"):
    """The deck's bias voltages, by parameter name."""
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([0-9.]+)\b", line):
                found[name.lower()] = float(value)
    missing = [name for name in ("vddl", "vddh", "least") if name not in found]
    if missing:
        raise SimulationError(f"{source}: no .param for {', '.join(missing)}")
    return found


def deck(text, corner):
    """The bench deck for one corner, with every placeholder filled."""
    return spice.fill(text, {"EXTENSION": f"{EXTENSION / 1000:g}"}, corner, GMIN)


def read_figures(path):
    """The bench figures from one ngspice output file, in amperes, positive into the drain."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice output not found")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SimulationError(f"{path}: ngspice output is empty")
    return spice.figures(text, FIGURES, str(path))


def drain_currents(figures, found):
    """Magnitude of each drain current, or None where it is under the floor.

    An n device must draw current into its drain and a p device must give it out; a figure of
    the other sign is a wrong connection or a wrong terminal, not leakage."""
    currents = {}
    for figure in FIGURES:
        value = figures[figure]
        if abs(value) < FLOOR:
            currents[figure] = None
            continue
        into_drain = found[figure].kind == "n"
        if (value > 0) != into_drain:
            direction = "out of" if value < 0 else "into"
            raise SimulationError(f"{figure}: {value:g} A flows {direction} the drain of "
                                  f"{found[figure].model}")
        currents[figure] = abs(value)
    return currents


def table_values(figures, found):
    """Each figure as the table gives it, in A or in A per um of width."""
    values = {}
    for figure, current in drain_currents(figures, found).items():
        if current is not None and figure in PER_MICRON:
            current /= found[figure].width
        values[figure] = current
    return values


def inverter_ratio(currents, found, text, source=str(INVERTER)):
    """Pull-up to pull-down on current of bu_inv_1 as its schematic sizes it, and the sizing."""
    totals = {"p": 0.0, "n": 0.0}
    parts = {"p": [], "n": []}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in DEVICE_KINDS:
            continue
        width, length, count = sizes(words[6:], source)
        device = Device(words[5], width, length)
        matches = [figure for figure in FIGURES if figure.startswith("on_") and found[figure] == device]
        if not matches:
            raise SimulationError(f"{source}: the bench has no on current of {device.model} "
                                  f"at W = {width:g} um, L = {length:g} um")
        current = currents[matches[0]]
        if current is None:
            raise SimulationError(f"{matches[0]}: on current under the floor")
        totals[device.kind] += count * current
        parts[device.kind].append(f"{count:g} x {width:g} um")
    if not totals["p"] or not totals["n"]:
        raise SimulationError(f"{source}: no pull-up or no pull-down device")
    sizing = f"pfet {' + '.join(parts['p'])} against nfet {' + '.join(parts['n'])}"
    return totals["p"] / totals["n"], sizing


def engineering(value, unit):
    """Three significant digits with an SI prefix, such as 4.70 uA."""
    value = float(f"{value:.3g}")
    for scale, prefix in PREFIXES:
        if value >= scale:
            break
    number = value / scale
    decimals = max(0, 2 - math.floor(math.log10(number))) if number > 0 else 2
    return f"{number:.{decimals}f} {prefix}{unit}"


def temperature(corner):
    return f"{conditions.corners()[corner].temp:g} °C".replace("-", "\u2212")


def list_table(title, widths, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines.extend(f"     - {cell}".rstrip() for cell in row[1:])
    return "\n".join(lines)


def current_table(values, found, biases):
    header = ["device", "W (um)", "L (um)", "bias"] + [f"{corner}, {temperature(corner)}" for corner in values]
    rows = []
    for figure, bias, per_micron in ROWS:
        device = found[figure]
        unit = "A/um" if per_micron else "A"
        cells = []
        for corner in values:
            value = values[corner][figure]
            cells.append(f"under {FLOOR / 1e-18:g} aA" if value is None else engineering(value, unit))
        rows.append([f"``{device.model}``", f"{device.width:g}", f"{device.length:g}",
                     bias.format(**{name: f"{value:g}" for name, value in biases.items()})] + cells)
    return list_table("Device currents", (30, 8, 8, 26, 14, 14), header, rows)


def ratio_table(values, currents, found, inverter_text):
    header = ["on current", "devices"] + [f"{corner}, {temperature(corner)}" for corner in values]
    rows = []
    for narrow, wide in REFERENCES:
        device = found[narrow]
        if any(values[corner][figure] is None for corner in values for figure in (narrow, wide)):
            raise SimulationError(f"{narrow} or {wide}: on current under the floor")
        row = ["per um, narrow finger to 1 um", f"``{device.model}`` {device.width:g} um to {found[wide].width:g} um"]
        row += [f"{values[corner][narrow] / values[corner][wide]:.2f}" for corner in values]
        rows.append(row)
    ratios = {corner: inverter_ratio(currents[corner], found, inverter_text) for corner in values}
    sizing = next(iter(ratios.values()))[1]
    rows.append(["bu_inv_1, pull-up to pull-down", sizing] + [f"{ratios[corner][0]:.2f}" for corner in values])
    return list_table("On-current ratios", (30, 40, 15, 15), header, rows)


def measure(text, corner, folder):
    """Run the bench at one corner in its own folder and read its figures."""
    spice.run(deck(text, corner), folder, "device_currents")
    return read_figures(Path(folder) / "device_currents.log")


def main():
    start = time.monotonic()
    try:
        corners = list(conditions.corners())
        text = DECK.read_text()
        found = devices(text)
        biases = parameters(text)
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {corner: pool.submit(measure, text, corner, BUILD / corner) for corner in corners}
            figures = {corner: run.result() for corner, run in runs.items()}
        currents = {corner: drain_currents(figures[corner], found) for corner in corners}
        values = {corner: table_values(figures[corner], found) for corner in corners}
        ratios = ratio_table(values, currents, found, INVERTER.read_text())
    except (SimulationError, OSError) as error:
        print(f"device_currents: {error}", file=sys.stderr)
        return 2

    print(f".. made by {COMMAND}")
    print()
    print(current_table(values, found, biases))
    print()
    print(ratios)
    sys.stdout.flush()
    print(f"device_currents: {len(corners)} corners in {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
