import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from bulvgen import contacts, primitives
from bulvgen.errors import InputError
from bulvgen.geometry import Rect
from bulvgen.layout import Device, body_pins, draw_cell, frame
from bulvgen.template import EDGE_MARGIN, HEIGHT, IMPLANT_EDGE, LOW_NFET, LOW_PFET, NWELL_BOTTOM, RULES


@dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str = "SIGNAL"


@dataclass(frozen=True)
class Supply:
    """One supply pin: its Liberty pg_type, its voltage name, the corner quantity that sets that voltage, and the
    bias pin of its devices where it has one."""
    name: str
    pg_type: str
    voltage: str
    level: str
    bias: str = ""


SUPPLIES = (
    Supply("VDDL", "primary_power", "VDDL", "vdd", bias="VPB"),
    Supply("VSS", "primary_ground", "VSS", "0", bias="VNB"),
    Supply("VPB", "nwell", "VPB", "vdd"),
    Supply("VNB", "pwell", "VNB", "0"),
    Supply("VDDH", "primary_power", "VDDH", "vddh"),
)


@dataclass(frozen=True)
class Rails:
    """The supplies of one signal pin, and for an output every supply that must be up for it to follow its function."""
    power: str = "VDDL"
    ground: str = "VSS"
    feeds: tuple = ()

    @property
    def power_down_function(self):
        powers = " + ".join(f"!{name}" for name in self.feeds or (self.power,))
        return f"({powers} + {self.ground})"


@dataclass(frozen=True)
class Pass:
    """An input that reaches an output through a pass device, the kind of device, and the output edges that the
    device passes from the input; the other edge, if any, is restored by the cell's own devices."""
    pin: str
    kind: str
    edges: tuple = ("rise", "fall")


TRANSMISSION_GATE = "transmission gate"
DVL = "DVL"


@dataclass(frozen=True)
class Cell:
    """One library cell: its builder, its ports in the order of its schematic, its LEF class, the Liberty function of
    each output, whether the block must place it, its own supply entries where they differ from the library's, the
    rails of each signal pin where they are not VDDL and VSS, and the outputs that an input reaches through a pass
    device."""
    builder: Callable
    ports: tuple
    kind: str = "CORE"
    functions: dict = field(default_factory=dict)
    in_block: bool = True
    supplies: tuple = ()
    rails: dict = field(default_factory=dict)
    passes: dict = field(default_factory=dict)


RAILS = (Port("VDDL", "INOUT", "POWER"), Port("VSS", "INOUT", "GROUND"))
BODIES = (Port("VPB", "INOUT", "POWER"), Port("VNB", "INOUT", "GROUND"))


def logic_ports(inputs, outputs):
    signals = [Port(name, "INPUT") for name in inputs.split()] + [Port(name, "OUTPUT") for name in outputs.split()]
    return tuple(signals) + RAILS + BODIES


def signal_pins(name):
    return [(port.name, port.direction) for port in CELLS[name].ports if port.use == "SIGNAL"]


def inverter(name, n_width, n_fingers, p_width, p_fingers, sites=3):
    """Inverter with every finger's gate on input A and its drains on output Y."""
    devices = {}
    strips = []
    for row, kind, rail, width, fingers in (("n", LOW_NFET, "VSS", n_width, n_fingers), ("p", LOW_PFET, "VDDL", p_width, p_fingers)):
        items = [rail]
        for k in range(fingers):
            device = f"M{row.upper()}{k}"
            devices[device] = Device(kind, "A", (rail, "Y"), width)
            items += [device, "Y" if k % 2 == 0 else rail]
        strips.append((row, 0, items))
    return draw_cell(name, sites, devices, strips, [("A", "INPUT"), ("Y", "OUTPUT")])


def bu_inv_1():
    return inverter("bu_inv_1", 420, 2, 420, 2, sites=3)


def bu_dec2to4_1():
    # the A/B swap fault patch edits the next line, so keep it as it is
    a, b = "A", "B"
    n, p = 420, 630
    devices = {
        "MNI": Device(LOW_NFET, a, ("VSS", "AN"), n),
        "MPI": Device(LOW_PFET, a, ("VDDL", "AN"), p),
        "MP0": Device(LOW_PFET, b, ("AN", "D0"), p),
        "MN0": Device(LOW_NFET, b, ("D0", "VSS"), n),
        "MN0R": Device(LOW_NFET, a, ("D0", "VSS"), n),
        "MP2": Device(LOW_PFET, b, (a, "D2"), p),
        "MN2": Device(LOW_NFET, b, ("D2", "VSS"), n),
        "MN2R": Device(LOW_NFET, "AN", ("D2", "VSS"), n),
        "MN1T": Device(LOW_NFET, "AN", (b, "D1"), n),
        "MP1T": Device(LOW_PFET, a, (b, "D1"), p),
        "MN1": Device(LOW_NFET, a, ("D1", "VSS"), n),
        "MN3T": Device(LOW_NFET, a, (b, "D3"), n),
        "MP3T": Device(LOW_PFET, "AN", (b, "D3"), p),
        "MN3": Device(LOW_NFET, "AN", ("D3", "VSS"), n),
    }
    strips = [
        ("n", 0, ["AN", "MNI", "VSS", "MN0", "D0", "MN0R", "VSS", "MN2", "D2", "MN2R", "VSS", "MN3", "D3", "MN3T", b,
                  "MN1T", "D1", "MN1", "VSS"]),
        ("p", 0, ["VDDL", "MPI", "AN", "MP0", "D0"]),
        ("p", 6, [a, "MP2", "D2"]),
        ("p", 10, ["D3", "MP3T", b]),
        ("p", 16, ["D1", "MP1T", b]),
    ]
    return draw_cell("bu_dec2to4_1", 18, devices, strips, signal_pins("bu_dec2to4_1"))


def bu_dec2to4i_1():
    n, p = 420, 630
    devices = {
        "MNI": Device(LOW_NFET, "A", ("VSS", "AN"), n),
        "MPI": Device(LOW_PFET, "A", ("VDDL", "AN"), p),
        "MN0T": Device(LOW_NFET, "AN", ("B", "I0"), n),
        "MP0T": Device(LOW_PFET, "A", ("B", "I0"), p),
        "MP0": Device(LOW_PFET, "AN", ("VDDL", "I0"), p),
        "MN2T": Device(LOW_NFET, "A", ("B", "I2"), n),
        "MP2T": Device(LOW_PFET, "AN", ("B", "I2"), p),
        "MP2": Device(LOW_PFET, "A", ("VDDL", "I2"), p),
        "MN1": Device(LOW_NFET, "B", ("A", "I1"), n),
        "MP1": Device(LOW_PFET, "B", ("VDDL", "I1"), p),
        "MP1R": Device(LOW_PFET, "AN", ("VDDL", "I1"), p),
        "MN3": Device(LOW_NFET, "B", ("AN", "I3"), n),
        "MP3": Device(LOW_PFET, "B", ("VDDL", "I3"), p),
        "MP3R": Device(LOW_PFET, "A", ("VDDL", "I3"), p),
    }
    strips = [
        ("p", 0, ["AN", "MPI", "VDDL", "MP3", "I3", "MP3R", "VDDL", "MP1", "I1", "MP1R", "VDDL", "MP0", "I0", "MP0T", "B",
                  "MP2T", "I2", "MP2", "VDDL"]),
        ("n", 0, ["VSS", "MNI", "AN", "MN3", "I3"]),
        ("n", 6, ["A", "MN1", "I1"]),
        ("n", 10, ["I0", "MN0T", "B"]),
        ("n", 16, ["I2", "MN2T", "B"]),
    ]
    return draw_cell("bu_dec2to4i_1", 18, devices, strips, signal_pins("bu_dec2to4i_1"))


def bu_tap():
    cell = frame("bu_tap", 2, logic=False)

    # tap implants stay one implant spacing clear of the logic cells' common implant edge
    spacing = RULES["nsd.1"]
    cell.add("nsdm", Rect(0, -EDGE_MARGIN, cell.width, EDGE_MARGIN))
    cell.add("psdm", Rect(0, EDGE_MARGIN, cell.width, IMPLANT_EDGE - spacing))
    cell.add("nsdm", Rect(0, IMPLANT_EDGE + spacing, cell.width, HEIGHT - EDGE_MARGIN))
    cell.add("psdm", Rect(0, HEIGHT - EDGE_MARGIN, cell.width, HEIGHT + EDGE_MARGIN))

    # substrate and well taps
    side = RULES["difftap.3"] // 2
    enclosure = RULES["nsd.5a"]
    substrate_top = min(IMPLANT_EDGE - spacing - enclosure, NWELL_BOTTOM - RULES["difftap.11"])
    substrate = Rect(side, EDGE_MARGIN + enclosure, cell.width - side, substrate_top)
    licons, shapes = primitives.tap("p", substrate)
    cell.extend(shapes)
    for licon in licons:
        cell.add("li1", Rect(licon.x0, 0, licon.x1, licon.y1 + RULES["li.5"]))

    well = Rect(side, max(IMPLANT_EDGE + spacing + enclosure, NWELL_BOTTOM + RULES["difftap.10"]), cell.width - side,
                HEIGHT - EDGE_MARGIN - enclosure)
    licons, shapes = primitives.tap("n", well)
    cell.extend(shapes)
    for licon in licons:
        cell.add("li1", Rect(licon.x0, licon.y0 - RULES["li.5"], licon.x1, HEIGHT))
    return cell


def fill(name, sites):
    """Rails, wells and implants with no device, so that a row's nwell and implants stay whole across a gap."""
    cell = frame(name, sites)
    body_pins(cell)
    return cell


def bu_fill_1():
    return fill("bu_fill_1", 1)


def bu_fill_2():
    return fill("bu_fill_2", 2)


# supplies of a cell that ties its wells inside itself
UNBIASED = (Supply("VDDL", "primary_power", "VDDL", "vdd"), Supply("VSS", "primary_ground", "VSS", "0"))

CELLS = {
    "bu_inv_1": Cell(bu_inv_1, logic_ports("A", "Y"), functions={"Y": "!A"}),
    "bu_dec2to4_1": Cell(bu_dec2to4_1, logic_ports("A B", "D0 D1 D2 D3"),
                         functions={"D0": "!A&!B", "D1": "!A&B", "D2": "A&!B", "D3": "A&B"},
                         passes={"D1": Pass("B", TRANSMISSION_GATE), "D3": Pass("B", TRANSMISSION_GATE),
                                 "D2": Pass("A", DVL, ("rise",))}),
    "bu_dec2to4i_1": Cell(bu_dec2to4i_1, logic_ports("A B", "I0 I1 I2 I3"),
                          functions={"I0": "A|B", "I1": "A|!B", "I2": "!A|B", "I3": "!A|!B"},
                          passes={"I0": Pass("B", TRANSMISSION_GATE), "I2": Pass("B", TRANSMISSION_GATE),
                                  "I1": Pass("A", DVL, ("fall",))}),
    "bu_tap": Cell(bu_tap, RAILS, kind="CORE WELLTAP", supplies=UNBIASED),
    "bu_fill_1": Cell(bu_fill_1, RAILS + BODIES, kind="CORE SPACER"),
    "bu_fill_2": Cell(bu_fill_2, RAILS + BODIES, kind="CORE SPACER"),
}


def supplies(entry):
    """The supply entry of each supply port of a cell, its own where it has one, else the library's."""
    own = {supply.name: supply for supply in entry.supplies}
    library = {supply.name: supply for supply in SUPPLIES}
    names = [port.name for port in entry.ports]
    found = []
    for port in entry.ports:
        if port.use == "SIGNAL":
            continue
        supply = own.get(port.name) or library.get(port.name)
        if supply is None:
            raise InputError(f"supply port {port.name} has no entry in the supply table")
        if supply.bias and supply.bias not in names:
            raise InputError(f"{port.name} has the bias pin {supply.bias}, which is not a port of the cell; "
                             f"give the cell its own entry for {port.name}")
        found.append(supply)
    stray = sorted(set(own) - set(names))
    if stray:
        raise InputError(f"the cell's own supply entry {stray[0]} is not a port of the cell")
    return found


def rails(entry):
    """The rails of every signal pin of a cell, each naming supply ports of the cell of the right kind."""
    kinds = {supply.name: supply.pg_type for supply in supplies(entry)}
    signals = [port.name for port in entry.ports if port.use == "SIGNAL"]
    stray = sorted(set(entry.rails) - set(signals))
    if stray:
        raise InputError(f"rails are given for {stray[0]}, which is not a signal pin of the cell")
    found = {}
    for name in signals:
        pin = entry.rails.get(name, Rails())
        for supply, kind in [(pin.power, "primary_power"), (pin.ground, "primary_ground")] + \
                [(feed, "primary_power") for feed in pin.feeds]:
            if kinds.get(supply) != kind:
                raise InputError(f"pin {name} names {supply}, which is not a {kind.replace('_', ' ')} pin of the cell")
        if pin.feeds and pin.power not in pin.feeds:
            raise InputError(f"pin {name} is fed by {', '.join(pin.feeds)}, which leaves out its own power {pin.power}")
        found[name] = pin
    return found


def logic_cells():
    return [name for name, entry in CELLS.items() if entry.functions]


def check_ports(cell, entry):
    """Refuse a drawn cell whose pins differ from its registry entry in name, direction or use."""
    drawn = {name: (pin["direction"], pin["use"]) for name, pin in cell.pins.items()}
    listed = {port.name: (port.direction, port.use) for port in entry.ports}
    for name in sorted(set(drawn) | set(listed)):
        if name not in drawn:
            raise InputError(f"{cell.name}: port {name} of the registry is not drawn")
        if name not in listed:
            raise InputError(f"{cell.name}: drawn pin {name} is not a port in the registry")
        if drawn[name] != listed[name]:
            raise InputError(f"{cell.name}: pin {name} is drawn as {' '.join(drawn[name])}, "
                             f"the registry has {' '.join(listed[name])}")


def build(name):
    if name not in CELLS:
        raise InputError(f"unknown cell {name!r}; the library has {', '.join(sorted(CELLS))}")
    entry = CELLS[name]
    cell = entry.builder()
    check_ports(cell, entry)
    contacts.check_landing(cell)
    contacts.check_implants(cell)
    contacts.check_pin_shapes(cell)
    contacts.check_pin_labels(cell)
    return cell


def configuration_differences(path):
    """Where the cells, ports and tap of a sign-off configuration differ from the registry, in either direction."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: sign-off configuration not found")
    try:
        config = tomllib.loads(path.read_text())
        listed = list(config["library"]["cells"])
        entries = {entry["name"]: entry["ports"].split() for entry in config.get("cell", [])}
        tap = config["library"].get("tap")
    except (tomllib.TOMLDecodeError, KeyError, TypeError, AttributeError) as error:
        raise InputError(f"{path}: cannot read the library's cells and ports ({error})") from None

    differences = [f"{name} is in the registry but not in [library] cells" for name in CELLS if name not in listed]
    differences += [f"{name} is in [library] cells but not in the registry" for name in listed if name not in CELLS]
    for name, entry in CELLS.items():
        ports = [port.name for port in entry.ports]
        if name not in entries:
            differences.append(f"{name} has no [[cell]] entry")
        elif entries[name] != ports:
            differences.append(f"{name} has ports {' '.join(entries[name])} in [[cell]], the registry has {' '.join(ports)}")
    differences += [f"[[cell]] {name} is not in the registry" for name in entries if name not in CELLS]
    taps = [name for name, entry in CELLS.items() if entry.kind == "CORE WELLTAP"]
    if tap not in taps:
        differences.append(f"the tap is {tap}, the registry's tap cells are {', '.join(taps) or 'none'}")
    return differences
