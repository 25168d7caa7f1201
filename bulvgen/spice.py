import math
import os
import re
import subprocess
from pathlib import Path

from bulvgen import conditions
from bulvgen.errors import InputError
from bulvgen.template import KITS

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)")
PLACEHOLDER = re.compile(r"@([A-Z_]+)@")


class SimulationError(InputError):
    """An ngspice run that failed, or output that could not be read; the message names it."""


def models(pdk_root=None, kit=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    kit = kit or os.environ.get("PDK") or KITS[0]
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's combined models cannot be found")
    path = Path(root) / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SimulationError(f"{path}: combined models not found")
    return path


def header(corner, gmin, temperature=None):
    """Model section, temperature and gmin of a locked corner; the temperature defaults to the corner's own."""
    known = conditions.corners()
    if corner not in known:
        raise SimulationError(f"unknown corner {corner!r}; the specification has {', '.join(known)}")
    return "\n".join([
        f".lib {models()} {known[corner].process}",
        f".temp {known[corner].temp if temperature is None else temperature:g}",
        f".option gmin={gmin}",
    ])


def fill(template, values, corner=None, gmin=None):
    """The template with each @NAME@ replaced, and @HEADER@ by the header of the corner when one is given.

    A placeholder without a value, or a value without a place, is an error, and so is a corner without its gmin."""
    if corner is not None:
        if "HEADER" in values:
            raise SimulationError("bench template: the header is given both by a corner and as a value")
        if gmin is None:
            raise SimulationError(f"bench template: the header of corner {corner} names no gmin")
        values = {**values, "HEADER": header(corner, gmin)}
    used = set(PLACEHOLDER.findall(template))
    if used - set(values):
        raise SimulationError(f"bench template: no value for {', '.join(sorted(used - set(values)))}")
    if set(values) - used:
        raise SimulationError(f"bench template: no place for {', '.join(sorted(set(values) - used))}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template)


def run(deck, folder, name="deck", scan=True):
    """Run one deck in batch mode in its own folder with one thread, and return what ngspice printed.

    With scan false the caller reads the output for errors itself, so that it can name the point that failed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exited with status {result.returncode}; see {name}.log")
    for line in output.splitlines() if scan else ():
        if re.match(r"\s*(Error|ERROR)\b", line) or "could not find a valid modelname" in line:
            raise SimulationError(f"{path}: {line.strip()}")
    return output


def number(text, name, source):
    """A printed figure as a finite float; anything else is an error that names it."""
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{source}: {name} = {text} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{source}: {name} = {text} is not finite")
    return value


def figures(text, names, source="ngspice output"):
    """The values printed as 'name = value' for each of names; a missing or unreadable one is an error."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            name, value = match.groups()
            figure = number(value, name, source)
            if name in found and found[name] != figure:
                raise SimulationError(f"{source}: {name} is printed twice, as {found[name]} and {figure}")
            found[name] = figure
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    return found
