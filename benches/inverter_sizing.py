import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from bulvgen import cells, conditions, gds, spice
from bulvgen.errors import InputError
from bulvgen.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "build" / "inverter_sizing"
TEMPLATE = Path(__file__).with_suffix(".sp")
CONFIG = STUDY / "inverter_sizing.toml"

VDDL = 0.5
N_WIDTH = 420
PORTS = "A Y VDDL VSS VPB VNB"
REFERENCE = "inv_n1x420_p2x630"
DELAY_LIMIT = 1.2
TIE = 1e-3
AGREEMENT = 2e-3
SETTLED = 0.01
WORKERS = 4
OUTPUT = ("switch_op", "switch_dc", "leak_low_current", "leak_high_current", "tplh", "tphl", "out_high",
          "out_low", "charge")

# the study was run at this floor, above the library's, and its figures in the library reference are from it
GMIN = "1e-15"


@dataclass(frozen=True)
class Candidate:
    n_fingers: int
    p_fingers: int
    p_width: int

    @property
    def name(self):
        return f"inv_n{self.n_fingers}x{N_WIDTH}_p{self.p_fingers}x{self.p_width}"

    @property
    def sites(self):
        return 3

    def drawing(self):
        return cells.inverter(self.name, N_WIDTH, self.n_fingers, self.p_width, self.p_fingers, sites=self.sites)


CANDIDATES = [Candidate(n, p, width) for n in (1, 2) for p in (1, 2) for width in (420, 525, 630)]


def schematic(candidate):
    devices = [
        ("XMN", "VSS", "VNB", "sky130_fd_pr__nfet_01v8_lvt", N_WIDTH, candidate.n_fingers),
        ("XMP", "VDDL", "VPB", "sky130_fd_pr__pfet_01v8", candidate.p_width, candidate.p_fingers),
    ]
    lines = [f"* {candidate.name}: Y = !A, inverter sizing candidate", f".subckt {candidate.name} {PORTS}"]
    for name, rail, body, model, width, fingers in devices:
        folded = f" m={fingers}" if fingers > 1 else ""
        lines.append(f"{name} Y A {rail} {body} {model} w={width / 1000:g} l=0.15{folded}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def configuration(names):
    study = STUDY.relative_to(ROOT)
    lines = [
        'kind = "cells"',
        'kit = "sky130"',
        "[library]",
        "cells = [" + ", ".join(f'"{name}"' for name in names) + "]",
        f'layout = "{study}/gds/{{cell}}.gds"',
        f'schematic = "{study}/cells/{{cell}}.spice"',
    ]
    for name in names:
        lines += ["[[cell]]", f'name = "{name}"', f'ports = "{PORTS}"']
    return "\n".join(lines) + "\n"


def area(drawing):
    return drawing.width * drawing.height / 1e6


def extract(candidates):
    """Layout, schematic and extracted netlist of each candidate in the study folder; returns the areas in um2."""
    areas = {}
    (STUDY / "cells").mkdir(parents=True, exist_ok=True)
    for candidate in candidates:
        drawing = candidate.drawing()
        gds.write(drawing, STUDY / "gds")
        (STUDY / "cells" / f"{candidate.name}.spice").write_text(schematic(candidate))
        areas[candidate.name] = area(drawing)
    CONFIG.write_text(configuration([candidate.name for candidate in candidates]))

    # the netlists go straight to the study folder, so build/extracted keeps only the library's cells
    extracted = STUDY / "extracted"
    shutil.rmtree(extracted, ignore_errors=True)
    command = ["signoff", "extract", str(CONFIG.relative_to(ROOT)), "--to", str(extracted.relative_to(ROOT)),
               "--out", str((STUDY / "signoff").relative_to(ROOT)), "-j", str(WORKERS)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise InputError(f"{' '.join(command)} exited with status {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")
    missing = [candidate.name for candidate in candidates if not (extracted / f"{candidate.name}.spice").is_file()]
    if missing:
        raise InputError(f"signoff extract wrote no netlist for {', '.join(missing)}")
    return areas


def deck(cell, netlist, corner, header=None):
    return spice.fill(TEMPLATE.read_text(), {
        "CELL": cell,
        "NETLIST": Path(netlist).resolve(),
        "HEADER": spice.header(corner, GMIN) if header is None else header,
        "VDDL": VDDL,
        "HALF": VDDL / 2,
    })


def measure(text, source="ngspice output"):
    """Figures of one bench run in SI units, from what ngspice printed."""
    raw = spice.figures(text, OUTPUT, source)

    # a window too short for the corner leaves the output short of its rail
    if raw["out_high"] < (1 - SETTLED) * VDDL:
        raise SimulationError(f"{source}: output reached only {raw['out_high']:.4f} V before the falling input")
    if raw["out_low"] > SETTLED * VDDL:
        raise SimulationError(f"{source}: output still at {raw['out_low']:.4f} V at the end of the cycle")
    if abs(raw["switch_dc"] - raw["switch_op"]) > AGREEMENT:
        raise SimulationError(f"{source}: switching point {raw['switch_dc']:.4f} V from the sweep and "
                              f"{raw['switch_op']:.4f} V self-biased differ by more than {AGREEMENT * 1e3:g} mV")
    for name in ("tplh", "tphl", "leak_low_current", "leak_high_current"):
        if raw[name] <= 0:
            raise SimulationError(f"{source}: {name} = {raw[name]} is not positive")
    if raw["charge"] >= 0:
        raise SimulationError(f"{source}: charge = {raw['charge']} means the stage under test returned charge to its supply")

    leak_low = VDDL * raw["leak_low_current"]
    leak_high = VDDL * raw["leak_high_current"]
    return {
        "switch": raw["switch_dc"],
        "switch_op": raw["switch_op"],
        "tphl": raw["tphl"],
        "tplh": raw["tplh"],
        "delay": (raw["tphl"] + raw["tplh"]) / 2,
        "energy": -VDDL * raw["charge"],
        "leak_low": leak_low,
        "leak_high": leak_high,
        "leak_mean": (leak_low + leak_high) / 2,
    }


def simulate(job):
    name, corner = job
    folder = STUDY / "runs" / f"{name}_{corner}"
    output = spice.run(deck(name, STUDY / "extracted" / f"{name}.spice", corner), folder, "bench")
    return name, corner, measure(output, str(folder / "bench.log"))


def offset(figures):
    return abs(figures["switch"] - VDDL / 2)


def choose(results, reference=REFERENCE):
    """The chosen candidate and the reason, from results[name] = {"area": um2, "tt": figures, "ss": figures}."""
    if reference not in results:
        raise InputError(f"the reference {reference} is not among the candidates")
    limits = {corner: DELAY_LIMIT * results[reference][corner]["delay"] for corner in conditions.corners()}

    refused = {}
    for name, result in results.items():
        over = [corner for corner in conditions.corners() if result[corner]["delay"] > limits[corner]]
        if over:
            refused[name] = over
    eligible = {name: result for name, result in results.items() if name not in refused}

    best = min(offset(result["ss"]) for result in eligible.values())
    tied = [name for name, result in eligible.items() if offset(result["ss"]) <= best + TIE]
    choice = min(tied, key=lambda name: (eligible[name]["area"], eligible[name]["tt"]["leak_mean"],
                                         offset(eligible[name]["ss"]), name))

    chosen = results[choice]
    reason = (f"{choice} has the switching point nearest VDDL/2 at ss, {chosen['ss']['switch'] * 1e3:.1f} mV, "
              f"among the {len(eligible)} candidates whose fan-out-of-four delay is within "
              f"{(DELAY_LIMIT - 1) * 100:.0f}% of {reference} at both corners")
    if len(tied) > 1:
        others = ", ".join(sorted(name for name in tied if name != choice))
        reason += (f"; it ties within {TIE * 1e3:g} mV with {others} and wins on area, "
                   f"then on mean leakage at tt")
    if refused:
        reason += "; refused for delay: " + ", ".join(
            f"{name} ({' and '.join(corners)})" for name, corners in sorted(refused.items()))
    return choice, reason


COLUMNS = [
    ("switching point (mV)", "switch", 1e3, "{:.1f}"),
    ("tphl (ns)", "tphl", 1e9, "{:.1f}"),
    ("tplh (ns)", "tplh", 1e9, "{:.1f}"),
    ("FO4 delay (ns)", "delay", 1e9, "{:.1f}"),
    ("energy per cycle (fJ)", "energy", 1e15, "{:.3f}"),
    ("leakage, A low (pW)", "leak_low", 1e12, "{:.3g}"),
    ("leakage, A high (pW)", "leak_high", 1e12, "{:.3g}"),
    ("mean leakage (pW)", "leak_mean", 1e12, "{:.3g}"),
]


def table(results, title="Inverter sizing candidates at VDDL 0.5 V"):
    header = ["candidate", "area (um2)"]
    header += [f"{corner} {label}" for corner in conditions.corners() for label, *_ in COLUMNS]
    rows = []
    for name, result in results.items():
        row = [name, f"{result['area']:.4f}"]
        for corner in conditions.corners():
            row += [form.format(result[corner][key] * scale) for _, key, scale, form in COLUMNS]
        rows.append(row)

    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines)


def main():
    began = time.monotonic()

    # draw and extract
    areas = extract(CANDIDATES)

    # one ngspice process for each candidate and corner
    jobs = [(candidate.name, corner) for candidate in CANDIDATES for corner in conditions.corners()]
    results = {candidate.name: {"area": areas[candidate.name]} for candidate in CANDIDATES}
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        for name, corner, figures in pool.map(simulate, jobs):
            results[name][corner] = figures

    # table and choice
    print(table(results))
    print()
    worst = max(abs(result[corner]["switch"] - result[corner]["switch_op"])
                for result in results.values() for corner in conditions.corners())
    print(f"largest difference between the swept and self-biased switching points: {worst * 1e3:.3f} mV")
    choice, reason = choose(results)
    print(f"choice: {choice}")
    print(f"reason: {reason}")
    print(f"wall time: {time.monotonic() - began:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
