import re
import tomllib
from pathlib import Path

from bulvgen.errors import InputError

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign"}


def read(path, what):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: {what} not found")
    return path.read_text(errors="replace")


def library_cells(config):
    text = read(config, "sign-off configuration")
    try:
        cells = tomllib.loads(text)["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError):
        raise InputError(f"{config}: no [library] cells list") from None
    if not cells:
        raise InputError(f"{config}: the [library] cells list is empty")
    return list(cells)


def netlist_cells(path):
    """Masters instantiated in a structural Verilog netlist."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", read(path, "block netlist"), flags=re.S)
    body = re.search(r"\bmodule\s+\w+\s*(?:\([^;]*\))?\s*;(.*?)\bendmodule\b", text, re.S)
    if not body:
        raise InputError(f"{path}: no module ... endmodule")
    masters = set()
    for statement in body[1].split(";"):
        words = statement.split()
        if not words or words[0] in KEYWORDS:
            continue
        match = re.fullmatch(r"\s*(\w+)\s+(\w+)\s*\((.*)\)\s*", statement, re.S)
        if not match:
            raise InputError(f"{path}: cannot read the statement {' '.join(words)[:60]!r}")
        masters.add(match[1])
    if not masters:
        raise InputError(f"{path}: the netlist has no instance")
    return masters


def inserted_cells(path):
    """Masters that the OpenROAD script inserts itself: taps, end caps and fills."""
    text = read(path, "block script")
    masters = set(re.findall(r"-(?:tapcell|endcap)_master\s+(\w+)", text))
    for group in re.findall(r"^\s*filler_placement\s+\{([^}]*)\}", text, re.M):
        masters.update(group.split())
    if not masters:
        raise InputError(f"{path}: the script inserts no tap or fill cell")
    return masters


def unused_cells(config, netlist, script):
    """Library cells that neither the block netlist nor the script places, or a refusal of a master the library lacks."""
    library = library_cells(config)
    used = netlist_cells(netlist) | inserted_cells(script)
    strangers = sorted(used - set(library))
    if strangers:
        raise InputError(f"the block uses {', '.join(strangers)}, which the library does not list")
    return [cell for cell in library if cell not in used]
