from pathlib import Path

from bulvgen import liberty, logic
from bulvgen.spice import number as spice_number
from bulvgen.errors import InputError


def index(library, table, name, source):
    """An index of a table, its own or its template's, as floats."""
    text = table.attributes.get(name)
    if text is None:
        templates = library.find("lu_table_template", table.names[0]) if table.names else []
        if len(templates) != 1 or name not in templates[0].attributes:
            raise InputError(f"{source}: table {table.kind} has no {name}")
        text = templates[0].attributes[name]
    try:
        return [float(item) for item in (text[0] if isinstance(text, list) else text).split(",")]
    except ValueError:
        raise InputError(f"{source}: the {name} of table {table.kind} holds a value that is not a number") from None


def at_load(loads, row, load):
    """The row's value at a load within the index, linear between index points."""
    if not loads[0] <= load <= loads[-1]:
        raise InputError(f"load {load:g} pF lies outside the index from {loads[0]:g} to {loads[-1]:g} pF")
    for low, high, first, second in zip(loads, loads[1:], row, row[1:]):
        if low <= load <= high:
            return first + (second - first) * (load - low) / (high - low)
    return row[0]


def delays(library, cell, source):
    """(input, output) -> (rise, fall) in ns, each at the smallest slew and at the smaller of the middle load of its
    table and the output's max_capacitance."""
    groups = library.find("cell", cell)
    if len(groups) != 1:
        raise InputError(f"{source}: no cell {cell}")
    found = {}
    for pin in groups[0].find("pin"):
        limit = pin.attributes.get("max_capacitance")
        for timing in pin.find("timing"):
            related = timing.attributes.get("related_pin")
            if not related:
                raise InputError(f"{source}: a timing group of {pin.names[0]} has no related_pin")
            pair = []
            for edge in ("rise", "fall"):
                tables = timing.find(f"cell_{edge}")
                if len(tables) != 1:
                    raise InputError(f"{source}: arc {related} to {pin.names[0]} has no cell_{edge} table")
                rows = liberty.values(tables[0], source)
                loads = index(library, tables[0], "index_2", source)
                if len(loads) != len(rows[0]):
                    raise InputError(f"{source}: arc {related} to {pin.names[0]} has {len(rows[0])} loads in a row "
                                     f"and {len(loads)} in its index")
                load = loads[len(loads) // 2]
                if limit is not None:
                    load = min(load, spice_number(limit, f"max_capacitance of {pin.names[0]}", source))
                pair.append(at_load(loads, rows[0], load))
            found[(related, pin.names[0])] = tuple(pair)
    return found


def module(cell, inputs, functions, arcs, supplies):
    """A Verilog model of a cell from its functions, with specify delays in ns."""
    ports = inputs + list(functions)
    lines = ["`timescale 1ns / 1ps", "`celldefine", f"module {cell} ("]
    lines += ["`ifdef USE_POWER_PINS", "    " + ", ".join(supplies) + ",", "`endif", "    " + ", ".join(ports), ");"]
    lines += [f"    input {pin};" for pin in inputs]
    lines += [f"    output {pin};" for pin in functions]
    lines += ["`ifdef USE_POWER_PINS"] + [f"    inout {supply};" for supply in supplies] + ["`endif", ""]
    for output, text in functions.items():
        lines.append(f"    assign {output} = {logic.verilog(logic.parse(text))};")
    if arcs:
        lines += ["", "    specify"]
        for output in functions:
            for pin in inputs:
                if (pin, output) in arcs:
                    rise, fall = arcs[(pin, output)]
                    lines.append(f"        ({pin} => {output}) = ({rise:.3f}, {fall:.3f});")
        lines.append("    endspecify")
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def model(cell, functions, lib_path):
    """The Verilog text of a cell, its delays read from its Liberty at the typical corner."""
    path = Path(lib_path)
    if not path.is_file():
        raise InputError(f"{path}: no Liberty for {cell}; run python -m bulvgen liberty first")
    library = liberty.parse(path.read_text(), str(path))
    cells = library.find("cell", cell)
    if len(cells) != 1:
        raise InputError(f"{path}: no cell {cell}")
    pins = {pin.names[0]: pin.attributes.get("direction") for pin in cells[0].find("pin")}
    inputs = [name for name, direction in pins.items() if direction == "input"]
    outputs = [name for name, direction in pins.items() if direction == "output"]
    if sorted(outputs) != sorted(functions):
        raise InputError(f"{path}: {cell} has outputs {', '.join(outputs) or 'none'}, "
                         f"and its functions name {', '.join(functions)}")
    supplies = [group.names[0] for group in cells[0].find("pg_pin")]
    arcs = delays(library, cell, str(path))
    for output, text in functions.items():
        for pin in logic.pins(logic.parse(text)):
            if (pin, output) not in arcs:
                raise InputError(f"{path}: no arc from {pin} to {output}")
    header = (f"// Generated by python -m bulvgen verilog from the functions of bulvgen/cells.py and the delays of "
              f"{path.parent.name}/{path.name}; edit the generator, not this file\n")
    return header + module(cell, inputs, functions, arcs, supplies)


def stub(cell, supplies):
    """A Verilog model of a cell with no logic: its supply ports alone."""
    lines = [f"// Generated by python -m bulvgen verilog for {cell}, which has no logic; edit the generator, not this file",
             "`celldefine", f"module {cell} ("]
    lines += ["`ifdef USE_POWER_PINS", "    " + ", ".join(supplies), "`endif", ");"]
    lines += ["`ifdef USE_POWER_PINS"] + [f"    inout {supply};" for supply in supplies] + ["`endif"]
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
