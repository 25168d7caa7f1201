import json
import math
import os
import re
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from bulvgen import cells, template
from bulvgen.errors import InputError

LIBRARY_SITES = 40
LIBRARY_ROWS = 4
CONSTANTS = {"0", "1", "x", "z"}
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
FILL_LIMIT = 0.9
ASPECT_LIMIT = 2.0
AREA_LIMIT = 4.0
PLACEMENT_FAILED = "DPL-0036"
RETRIES = 3


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: {what} not found")
    return path.read_text(errors="replace")


# core size settings
@dataclass(frozen=True)
class Size:
    sites: int = None
    rows: int = None
    utilisation: float = None


def size_settings(sites="", rows="", utilisation=""):
    """The core size that make's BLOCK_SITES, BLOCK_ROWS and BLOCK_UTILISATION ask for.  An empty value is unset, and
    with none set the core is the library block's."""
    def whole(name, value):
        if not re.fullmatch(r"[0-9]+", value) or int(value) <= 0:
            raise InputError(f"BLOCK_{name} is {value}, not a positive whole number")
        return int(value)

    sites, rows, utilisation = (str(value or "").strip() for value in (sites, rows, utilisation))
    if utilisation:
        if sites or rows:
            given = " and ".join(f"BLOCK_{name}={value}" for name, value in (("SITES", sites), ("ROWS", rows)) if value)
            raise InputError(f"BLOCK_UTILISATION={utilisation} and {given} both set the core size; give one or the other")
        try:
            fraction = float(utilisation)
        except ValueError:
            fraction = math.nan
        if not 0 < fraction < 1:
            raise InputError(f"BLOCK_UTILISATION is {utilisation}, not a fraction between 0 and 1")
        return Size(utilisation=fraction)
    return Size(sites=whole("SITES", sites) if sites else LIBRARY_SITES, rows=whole("ROWS", rows) if rows else LIBRARY_ROWS)


# the netlist as Yosys reads it
def models(folder="verilog"):
    """The library's Verilog models, which Yosys reads as black boxes."""
    paths = [Path(folder) / f"{name}.v" for name in cells.CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise InputError(f"library Verilog model not found: {', '.join(missing)}")
    return paths


def read_netlist(netlist, top, folder, model_folder="verilog"):
    """Yosys reads the netlist against the library's models and writes the hierarchy for OpenROAD to folder/netlist.v.
    Returns the top module flattened, as Yosys's JSON."""
    read(netlist, "block netlist")
    if not IDENTIFIER.fullmatch(top):
        raise InputError(f"{top!r} is not a module name")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = [f'read_verilog -lib "{path}"' for path in models(model_folder)]
    script += [f'read_verilog "{netlist}"', f"hierarchy -check -top {top}", "proc",
               f'write_verilog -noattr "{folder / "netlist.v"}"', "flatten -noscopeinfo", f'write_json "{folder / "netlist.json"}"']
    (folder / "netlist.ys").write_text("\n".join(script) + "\n")
    try:
        result = subprocess.run(["yosys", "-q", "-s", str(folder / "netlist.ys")], capture_output=True, text=True,
                                timeout=600)
    except FileNotFoundError:
        raise InputError("yosys is not on PATH, and the block step reads the netlist with it")
    except subprocess.TimeoutExpired:
        raise InputError(f"{netlist}: Yosys did not finish reading the netlist")
    if result.returncode != 0:
        errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("ERROR")]
        message = " ".join(errors) or (result.stdout + result.stderr).strip()[-400:] or f"exit {result.returncode}"
        raise InputError(f"{netlist}: Yosys refused the netlist: {message}")
    return top_module(folder / "netlist.json", top)


def top_module(path, top):
    """The top module of Yosys's JSON netlist, with the library cells that it instantiates."""
    try:
        design = json.loads(read(path, "Yosys netlist"))
        module = design["modules"][top]
        library = {name: design["modules"][name] for name in design["modules"] if name in cells.CELLS}
        readable = all(isinstance(cell["type"], str) and isinstance(cell["connections"], dict) for cell in module["cells"].values())
        readable &= all(isinstance(port["direction"], str) and isinstance(port["bits"], list) for port in module["ports"].values())
    except (ValueError, KeyError, TypeError) as error:
        raise InputError(f"{path}: not Yosys's netlist of {top}: {error!r}")
    if not readable:
        raise InputError(f"{path}: not Yosys's netlist of {top}: a cell or port lacks its fields")
    return {"name": top, "ports": module["ports"], "cells": module["cells"], "library": library}


def check_netlist(module, netlist):
    """Refuse what OpenROAD would lay out without complaint but the cells cannot work with: logic that is not a
    library cell, a gate input with no driver or on a constant, and a net with two drivers."""
    name = module["name"]
    logic = sorted(f"{instance} ({cell['type']})" for instance, cell in module["cells"].items() if cell["type"] not in cells.CELLS)
    if logic:
        raise InputError(f"{netlist}: module {name} has logic that is not a library cell: {', '.join(logic[:5])}")
    if not module["cells"]:
        raise InputError(f"{netlist}: module {name} holds no cell instance")

    drivers = {}
    for port, entry in module["ports"].items():
        for bit in entry["bits"]:
            if entry["direction"] == "input":
                drivers.setdefault(bit, []).append(f"input {port}")
            elif bit in CONSTANTS:
                constant(netlist, f"port {port} of module {name}", bit)
    for instance, cell in sorted(module["cells"].items()):
        pins = module["library"][cell["type"]]["ports"]
        for pin, bits in cell["connections"].items():
            if pins[pin]["direction"] == "output":
                for bit in bits:
                    if bit not in CONSTANTS:
                        drivers.setdefault(bit, []).append(f"{instance}/{pin}")
    shorted = sorted(" and ".join(names) for bit, names in drivers.items() if len(names) > 1)
    if shorted:
        raise InputError(f"{netlist}: a net of module {name} has two drivers, {shorted[0]}")

    for instance, cell in sorted(module["cells"].items()):
        pins = module["library"][cell["type"]]["ports"]
        for pin in sorted(pin for pin, entry in pins.items() if entry["direction"] == "input"):
            bits = cell["connections"].get(pin, [])
            if not bits:
                raise InputError(f"{netlist}: input {pin} of {instance} ({cell['type']}) is not connected, and its gate would float")
            for bit in bits:
                if bit in CONSTANTS:
                    constant(netlist, f"input {pin} of {instance} ({cell['type']})", bit)
                if bit not in drivers:
                    raise InputError(f"{netlist}: input {pin} of {instance} ({cell['type']}) is on a net that nothing drives, and its gate would float")


def constant(netlist, where, bit):
    # OpenROAD links a constant as a net with no driver, so the gate on it would float
    raise InputError(f"{netlist}: {where} is tied to the constant {bit}; the library has no tie cell yet, so drive it from a port of the block")


def instances(module):
    return Counter(cell["type"] for cell in module["cells"].values())


def tap_master(path):
    found = re.findall(r"-tapcell_master\s+(\w+)", read(path, "block script"))
    if len(found) != 1:
        raise InputError(f"{path}: the script names {len(found)} tap masters, not one")
    return found[0]


def inserted_cells(path):
    """Masters that the OpenROAD script inserts itself: taps, end caps and fills."""
    text = read(path, "block script")
    masters = set(re.findall(r"-(?:tapcell|endcap)_master\s+(\w+)", text))
    for group in re.findall(r"^\s*filler_placement\s+\{([^}]*)\}", text, re.M):
        masters.update(group.split())
    if not masters:
        raise InputError(f"{path}: the script inserts no tap or fill cell")
    return masters


def unused_cells(module, script):
    """Registry cells for the block that neither its netlist nor its script places."""
    inserted = inserted_cells(script)
    strangers = sorted(inserted - set(cells.CELLS))
    if strangers:
        raise InputError(f"{script}: the script inserts {', '.join(strangers)}, which the library does not have")
    used = set(instances(module)) | inserted
    return [name for name, entry in cells.CELLS.items() if entry.in_block and name not in used]


# places between taps
@dataclass(frozen=True)
class Floorplan:
    sites: int
    rows: int

    @property
    def area(self):
        return self.sites * self.rows

    @property
    def aspect(self):
        return self.sites * template.SITE_WIDTH / (self.rows * template.HEIGHT)


def tap_starts(plan, row, distance, tap):
    """First site of each tap and end cap in a row, as OpenROAD's tapcell places them.  The first and last rows take a
    tap every distance, and the rows between every second distance, starting at one distance in even rows and at two
    in odd rows.  A tap that would overlap the right end cap moves left to abut it, and one that would start on it or
    past it is left out."""
    right = plan.sites - tap
    if row in (0, plan.rows - 1):
        first, step = distance, distance
    else:
        first = distance if row % 2 == 0 else 2 * distance
        step = 2 * distance
    return [0] + [min(start, right - tap) for start in range(first, right, step)] + [right]


def free_spans(plan, distance, tap):
    """Free stretches of sites in each row, between taps and end caps, as (first, end) pairs."""
    spans = []
    for row in range(plan.rows):
        starts = tap_starts(plan, row, distance, tap)
        spans.append([(start + tap, end) for start, end in zip(starts, starts[1:]) if end > start + tap])
    return spans


def common(rows):
    """Stretches free in every one of the rows."""
    shared = rows[0]
    for spans in rows[1:]:
        shared = [(max(a, c), min(b, d)) for a, b in shared for c, d in spans if min(b, d) > max(a, c)]
    return shared


def openings(free, height):
    """Stretches where a cell of the height could stand, by bottom row.  Two-row cells stand on unitbu2 rows, which
    pair rows 0 and 1, 2 and 3 and so on, so that VDDL runs along their middle."""
    for bottom in range(0, len(free) - height + 1, height):
        for first, end in common(free[bottom:bottom + height]):
            yield bottom, first, end


def places(width, height, spans):
    """How many cells of one width and height the free stretches hold side by side."""
    return sum((end - first) // width for bottom, first, end in openings(spans, height))


def pack(shapes, spans):
    """Cells of the given (width, height) shapes placed first fit, the tallest and then the widest first.  Returns the
    stretches left free, or None when a cell finds no place."""
    free = [list(row) for row in spans]
    for width, height in sorted(shapes, key=lambda shape: (-shape[1], -shape[0])):
        spot = next(((bottom, first) for bottom, first, end in openings(free, height) if end - first >= width), None)
        if spot is None:
            return None
        bottom, first = spot
        for row in range(bottom, bottom + height):
            free[row] = [piece for a, b in free[row] for piece in ((a, min(b, first)), (max(a, first + width), b)) if piece[1] > piece[0]]
    return free


def unplaced(shapes, spans):
    """Why the free stretches cannot hold every cell, or None when they can."""
    if pack(shapes, spans) is not None:
        return None
    short = [f"{places(width, height, spans)} places for {count} cells of {width} sites"
             for (width, height), count in sorted(Counter(shapes).items(), reverse=True) if places(width, height, spans) < count]
    return f"no place for every cell ({', '.join(short) or 'the narrower cells do not fit beside the wider'})"


def shortfall(shapes, plan, distance, tap):
    """Why the floorplan cannot hold the cells with room to spare, or None when it can.  It must hold them all with a
    place left for one more of each shape, and the cells may fill at most FILL_LIMIT of the free sites."""
    spans = free_spans(plan, distance, tap)
    reason = unplaced(shapes, spans)
    if reason:
        return reason
    free = pack(shapes, spans)
    full = [f"{width} sites" for width, height in sorted(set(shapes), reverse=True) if places(width, height, free) == 0]
    if full:
        return f"no spare place for a cell of {full[0]}"
    filled = sum(width * height for width, height in shapes)
    room = sum(end - first for row in spans for first, end in row)
    if filled > FILL_LIMIT * room:
        return f"the cells fill {filled} of {room} free sites, over {FILL_LIMIT:.0%}"
    return None


def check_fixed(shapes, plan, distance, tap):
    """A core that the user sized must at least hold every cell between its taps."""
    reason = unplaced(shapes, free_spans(plan, distance, tap))
    if reason:
        raise InputError(f"a core of {plan.sites} sites by {plan.rows} rows has {reason}; "
                         "set larger BLOCK_SITES and BLOCK_ROWS, or BLOCK_UTILISATION instead")


def widest_place(height, distance, tap):
    """Widest cell of a height that any core holds.  Taps repeat every two distances, so a core of four rows and eight
    distances shows every stretch that a larger one has, and a smaller core has no longer ones."""
    spans = free_spans(Floorplan(8 * distance + tap, 4), distance, tap)
    return max(end - first for bottom, first, end in openings(spans, height))


def floorplans(shapes, utilisation, distance, tap):
    """Cores whose area is at least the cells' over the utilisation and within AREA_LIMIT times that, with sides
    within ASPECT_LIMIT of each other, from the smallest and squarest.  Each holds the cells with room to spare."""
    for width, height in sorted(set(shapes), reverse=True):
        limit = widest_place(height, distance, tap)
        if width > limit:
            raise InputError(f"a cell of {width} sites and {height} rows has no place in any core: with taps every "
                             f"{distance} sites the widest place is {limit} sites")
    target = sum(width * height for width, height in shapes) / utilisation
    tallest = max(height for width, height in shapes)
    candidates = []
    rows = tallest
    while rows * rows * template.HEIGHT / (ASPECT_LIMIT * template.SITE_WIDTH) <= AREA_LIMIT * target:
        least = max(math.ceil(target / rows - 1e-9), math.ceil(rows * template.HEIGHT / (ASPECT_LIMIT * template.SITE_WIDTH)))
        most = min(math.floor(AREA_LIMIT * target / rows), math.floor(ASPECT_LIMIT * rows * template.HEIGHT / template.SITE_WIDTH))
        candidates += [Floorplan(sites, rows) for sites in range(least, most + 1)]
        rows += 1
    candidates.sort(key=lambda plan: (plan.area, abs(math.log(plan.aspect)), plan.rows))
    found = [plan for plan in candidates if shortfall(shapes, plan, distance, tap) is None]
    if not found:
        raise InputError(f"no core of up to {AREA_LIMIT:g} times the cells' area over the utilisation holds them with room to spare")
    return found


def shapes_of(counts, sizes):
    """(width, height) in sites and rows of every instance, from the LEF sizes of its master."""
    shapes = []
    for master, count in sorted(counts.items()):
        if master not in sizes:
            raise InputError(f"no LEF macro for {master}")
        shapes += [sizes[master]] * count
    return shapes


def lef_sizes(paths):
    """Width in sites and height in rows of each macro of the LEF files."""
    sizes = {}
    for path in paths:
        for name, body in re.findall(r"^MACRO\s+(\S+)(.*?)^END\s+\1\s*$", read(path, "LEF"), re.S | re.M):
            found = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", body, re.M)
            if not found:
                raise InputError(f"{path}: macro {name} has no SIZE")
            width, height = (round(float(value) * 1000) for value in found.groups())
            if width % template.SITE_WIDTH or height % template.HEIGHT:
                raise InputError(f"{path}: macro {name} is {width} by {height} nm, not whole sites and rows")
            sizes[name] = (width // template.SITE_WIDTH, height // template.HEIGHT)
    return sizes


# the OpenROAD run
def grid():
    """Site, row, rail and track values of the template that the block script reads, in micrometres, by the names it
    reads them under."""
    def microns(*lengths):
        return ",".join(f"{length / 1000:.3f}" for length in lengths)

    values = {"SITE_WIDTH": microns(template.SITE_WIDTH), "ROW_HEIGHT": microns(template.HEIGHT),
              "RAIL_WIDTH": microns(template.RAIL_WIDTH)}
    for layer, (x_pitch, y_pitch) in template.ROUTING_PITCHES.items():
        values[f"{layer.upper()}_TRACKS"] = microns(x_pitch // 2, x_pitch, y_pitch // 2, y_pitch)
    return values


def tapcell_distance(pitch):
    """Sites between taps that tapcell takes from the script's distance of half the pitch; it rounds down."""
    return (pitch // 2) // template.SITE_WIDTH


def route(folder, top, plans, settings, script, attempts=RETRIES + 1):
    """OpenROAD places and routes the netlist on the first floorplan; where detailed placement fails, on each next one,
    up to the number of attempts.  Returns the floorplan that routed."""
    folder = Path(folder)
    log = folder / "openroad.log"
    for attempt, plan in enumerate(plans[:attempts]):
        values = {**settings, **grid(), "BLOCK_OUT": str(folder), "BLOCK_NETLIST": str(folder / "netlist.v"),
                  "BLOCK_TOP": top, "BLOCK_SITES": str(plan.sites), "BLOCK_ROWS": str(plan.rows)}
        print(f"core of {plan.sites} sites by {plan.rows} rows")
        try:
            with open(log, "w") as handle:
                code = subprocess.run(["openroad", "-exit", "-no_init", str(script)], env={**os.environ, **values},
                                      stdout=handle, stderr=subprocess.STDOUT).returncode
        except FileNotFoundError:
            raise InputError("openroad is not on PATH, and the block step places and routes with it")
        if code == 0:
            return plan
        text = log.read_text(errors="replace")
        if PLACEMENT_FAILED not in text or attempt + 1 >= min(attempts, len(plans)):
            tail = "\n".join(text.splitlines()[-20:])
            raise InputError(f"OpenROAD stopped on the core of {plan.sites} sites by {plan.rows} rows, log {log}:\n{tail}")
        print(f"detailed placement failed ({PLACEMENT_FAILED}); the core grows one step")
    raise InputError("no floorplan to place on")
