import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from bulvgen.errors import InputError

LIMITS = Path("signoff/bulvgen.limits.toml")
CONFIG = Path("signoff/bulvgen.toml")

GMIN = re.compile(r"\bgmin\s*=\s*(\S+)")


@dataclass(frozen=True)
class Conditions:
    """Table index in ns and pF, the time allowed to settle for each fF of load, and the thresholds as shares of
    each pin's own swing."""
    slews: tuple
    loads: tuple
    settle_ns_per_ff: float
    delay_threshold: float = 0.5
    slew_low: float = 0.2
    slew_high: float = 0.8
    settled: float = 0.01


# largest load behind a pass device, in pF, that the library's path method covers; a heavier one goes behind a buffer
PASS_LIMIT = 0.008

# delays at ss are about a hundred times those at tt
LOADS = (0.0005, 0.0015, 0.004, 0.01, 0.025)
TABLE = {
    "tt": Conditions(slews=(5, 20, 60, 200, 600), loads=LOADS, settle_ns_per_ff=150),
    "ss": Conditions(slews=(500, 2000, 6000, 20000, 60000), loads=LOADS, settle_ns_per_ff=15000),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    conditions: Conditions
    params: dict = field(default_factory=dict, hash=False)

    def level(self, quantity):
        """Voltage of a supply, given as vdd, 0 or the name of a corner parameter such as vddh."""
        if quantity == "vdd":
            return self.vdd
        if quantity == "0":
            return 0.0
        if quantity not in self.params:
            raise InputError(f"corner {self.name} has no parameter {quantity}")
        return self.params[quantity]


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"{path}: {error}") from None


def corners(path=LIMITS, table=None):
    """The locked corners of the specification, by name, each with its conditions from the table."""
    table = TABLE if table is None else table
    found = {}
    for entry in read_toml(path).get("corner", []):
        try:
            name = entry["name"]
            values = (entry["process"], float(entry["vdd"]), float(entry["temp"]))
            params = {key: float(value) for key, value in entry.get("params", {}).items()}
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise InputError(f"{path}: a corner lacks a readable {error}") from None
        if name not in table:
            raise InputError(f"{path}: corner {name} has no table index and no settle time in the conditions table")
        found[name] = Corner(name, *values, table[name], params)
    if not found:
        raise InputError(f"{path}: no corner")
    return found


def typical(path=LIMITS):
    """Name of the corner at the typical process."""
    names = [name for name, corner in corners(path).items() if corner.process == "tt"]
    if len(names) != 1:
        raise InputError(f"{path}: expected one corner at the typical process, found {len(names)}")
    return names[0]


def options(path=CONFIG):
    """The [spice] options of the sign-off configuration, which every deck of the characteriser shares."""
    text = read_toml(path).get("spice", {}).get("options", "")
    if not GMIN.search(text):
        raise InputError(f"{path}: the [spice] options set no gmin")
    return text


def floor(text):
    """The gmin that a line of options sets."""
    match = GMIN.search(text)
    if not match:
        raise InputError(f"the options {text!r} set no gmin")
    return match.group(1)
