"""Cell descriptions, schematic pins and macro sizes."""

import re
import tomllib
from pathlib import Path

KEYS = {"kit", "function", "drive"}
DIRECTION = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
SUPPLY = {"VDD": "POWER", "VSS": "GROUND"}


class CellError(RuntimeError):
    pass


def description(path):
    path = Path(path)
    if not path.is_file():
        raise CellError(f"{path}: no such cell description")
    try:
        cell = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise CellError(f"{path}: {err}")

    # check keys and types
    unknown = sorted(set(cell) - KEYS)
    if unknown:
        raise CellError(f"{path}: unknown keys {unknown}")
    if not isinstance(cell.get("kit"), str):
        raise CellError(f"{path}: kit must name the nearest kit cell")
    function = cell.get("function", {})
    if not isinstance(function, dict) or not all(isinstance(value, str) for value in function.values()):
        raise CellError(f"{path}: function must be a table of output = \"expression\"")
    drive = cell.get("drive")
    if drive is not None and (not isinstance(drive, (int, float)) or isinstance(drive, bool) or drive <= 0):
        raise CellError(f"{path}: drive must be a positive number")
    return cell


def pin_directions(cdl_path, cell_name):
    """Ports and their directions from the PININFO line of the hand-written schematic."""
    path = Path(cdl_path)
    if not path.is_file():
        raise CellError(f"{path}: no such schematic")
    match = re.search(rf"^\.SUBCKT\s+{re.escape(cell_name)}\s+([^\n]*)\n\*\.PININFO\s+([^\n]*)",
                      path.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CellError(f"{path}: no .SUBCKT {cell_name} with a *.PININFO line")
    ports = match.group(1).split()
    directions = {}
    for item in match.group(2).split():
        name, _, kind = item.partition(":")
        if kind not in DIRECTION:
            raise CellError(f"{path}: unknown pin kind '{item}'")
        directions[name] = DIRECTION[kind]
    if sorted(directions) != sorted(ports):
        raise CellError(f"{path}: PININFO {sorted(directions)} differs from the ports {sorted(ports)}")
    return ports, directions


def macro_size(path, name):
    """Width and height (um) of a MACRO of a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"{path}: no such LEF file")
    match = re.search(rf"^MACRO\s+{re.escape(name)}\s*\n(.*?)^END\s+{re.escape(name)}\s*$",
                      path.read_text(), re.MULTILINE | re.DOTALL)
    if not match:
        raise CellError(f"{path}: no MACRO {name}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.MULTILINE)
    if not size:
        raise CellError(f"{path}: MACRO {name} has no SIZE")
    try:
        return float(size.group(1)), float(size.group(2))
    except ValueError:
        raise CellError(f"{path}: MACRO {name} has a bad SIZE")
