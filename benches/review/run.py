import re
import sys
from pathlib import Path

from bulvgen import conditions, spice
from bulvgen.spice import SimulationError

HERE = Path(__file__).resolve().parent
BUILD = HERE.parent.parent / "build" / "review"
GMIN = "1e-15"

MEASURES = re.compile(r"(qin|ein|qdrv|d3high)")
SWEEP = re.compile(r"[0-9]+\s")


def show(output, pattern):
    for line in output.splitlines():
        if pattern.match(line):
            print(line)


def main():
    try:
        energy = spice.fill((HERE / "input_energy.sp").read_text(), {}, "tt", GMIN)
        show(spice.run(energy, BUILD, "input_energy"), MEASURES)

        template = (HERE / "input_device.sp").read_text()
        for corner in conditions.corners():
            print(f"{corner}:")
            show(spice.run(spice.fill(template, {}, corner, GMIN), BUILD, f"device_{corner}"), SWEEP)
    except (SimulationError, OSError) as error:
        print(f"review: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
