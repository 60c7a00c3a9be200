"""Liberty table reading."""

import re
from bisect import bisect_right
from pathlib import Path
from typing import NamedTuple

from liberty.parser import parse_liberty

# The kit's middle slew (ns) and load per unit of drive (pF), where the datasheets and the Verilog delays
# are stated. Every table must hold this point, found by value to within MATCH because Liberty prints
# 6 significant digits.
STATED_SLEW = 0.3294
STATED_LOAD = 0.0648
MATCH = 1e-5

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class TablesError(RuntimeError):
    pass


class Library(NamedTuple):
    path: str
    group: object


class Table(NamedTuple):
    index_1: list
    index_2: list
    values: list


def text(value):
    return str(getattr(value, "value", value)).strip()


def read(path):
    path = Path(path)
    if not path.is_file():
        raise TablesError(f"{path}: no such Liberty file")
    try:
        group = parse_liberty(path.read_text())
    except Exception as err:
        # The parser raises several exception types, so each is reported as a bad file
        first = str(err).strip().splitlines()[0] if str(err).strip() else type(err).__name__
        raise TablesError(f"{path}: not a readable Liberty file ({first})") from err
    if group.group_name != "library":
        raise TablesError(f"{path}: top group is {group.group_name}, not library")
    return Library(str(path), group)


def scale(library, attribute, base):
    """Size of one Liberty unit in SI, from a header attribute such as "1ns"."""
    value = library.group.get(attribute)
    if value is None:
        raise TablesError(f"{library.path}: no {attribute} in the header")
    if isinstance(value, list):
        if len(value) != 2:
            raise TablesError(f"{library.path}: {attribute} {value} is not (number, unit)")
        written = f"{text(value[0])}{text(value[1])}"
    else:
        written = text(value)
    match = re.fullmatch(rf"\s*(\d+(?:\.\d*)?)\s*([fpnum]?){base}\s*", written, re.IGNORECASE)
    if not match:
        raise TablesError(f"{library.path}: cannot read {attribute} '{written}'")
    return float(match.group(1)) * PREFIX[match.group(2).lower()]


def units(library):
    return {"time": scale(library, "time_unit", "s"),
            "capacitance": scale(library, "capacitive_load_unit", "f"),
            "voltage": scale(library, "voltage_unit", "V"),
            "leakage": scale(library, "leakage_power_unit", "W")}


def one(library, found, what):
    if not found:
        raise TablesError(f"{library.path}: no {what}")
    if len(found) > 1:
        raise TablesError(f"{library.path}: {what} appears {len(found)} times")
    return found[0]


def named(group, kind, name):
    return [child for child in group.get_groups(kind) if child.args and text(child.args[0]) == name]


def cell(library, name):
    return one(library, named(library.group, "cell", name), f"cell {name}")


def pin(library, cell_name, name):
    return one(library, named(cell(library, cell_name), "pin", name), f"pin {name} in cell {cell_name}")


def related(group):
    return text(group.get("related_pin", "")).split()


def arcs(library, cell_name):
    """(output, related pin) of every timing arc of an output pin with a function."""
    found = []
    for group in cell(library, cell_name).get_groups("pin"):
        if group.get("function") is None:
            continue
        output = text(group.args[0])
        for timing_group in group.get_groups("timing"):
            found += [(output, name) for name in related(timing_group)]
    return sorted(set(found))


def arc_group(library, cell_name, output, related_pin, kind):
    found = [group for group in pin(library, cell_name, output).get_groups(kind)
             if related_pin in related(group)]
    return one(library, found, f"{kind} group for {related_pin} to {output} in cell {cell_name}")


def timing(library, cell_name, output, related_pin):
    return arc_group(library, cell_name, output, related_pin, "timing")


def numbers(library, group, attribute, where):
    if attribute not in group:
        raise TablesError(f"{library.path}: {where} has no {attribute}")
    rows = []
    for row in group[attribute]:
        try:
            rows.append([float(item) for item in text(row).replace("\\\n", "").split(",")])
        except ValueError:
            raise TablesError(f"{library.path}: {where} {attribute} has a bad number in '{text(row)}'")
    return rows


def table(library, cell_name, output, related_pin, kind):
    """One table of an arc as (index_1, index_2, values), in the Liberty's units."""
    if kind not in TIMING + POWER:
        raise TablesError(f"unknown table kind {kind}")
    parent = arc_group(library, cell_name, output, related_pin, "internal_power" if kind in POWER else "timing")
    return parsed_table(library, parent, f"{kind} table for {related_pin} to {output} in cell {cell_name}", kind)


def every_table(library, cell_name, output, related_pin, kind):
    """The table of each timing or power group of an arc, conditional (when) groups included."""
    if kind not in TIMING + POWER:
        raise TablesError(f"unknown table kind {kind}")
    parents = [group for group in pin(library, cell_name, output).get_groups(
        "internal_power" if kind in POWER else "timing") if related_pin in related(group)]
    if not parents:
        raise TablesError(f"{library.path}: no {kind} table for {related_pin} to {output} in cell {cell_name}")
    return [parsed_table(library, parent, f"{kind} table {at + 1} of {len(parents)} for {related_pin} to "
                                          f"{output} in cell {cell_name}", kind)
            for at, parent in enumerate(parents)]


def parsed_table(library, parent, where, kind):
    group = one(library, parent.get_groups(kind), where)

    # check the grid
    index_1, index_2 = (numbers(library, group, name, where) for name in ("index_1", "index_2"))
    if len(index_1) != 1 or len(index_2) != 1:
        raise TablesError(f"{library.path}: {where} has an index of more than one row")
    index_1, index_2 = index_1[0], index_2[0]
    values = numbers(library, group, "values", where)
    for index in (index_1, index_2):
        if len(index) < 2 or any(low >= high for low, high in zip(index, index[1:])):
            raise TablesError(f"{library.path}: {where} index {index} is not rising with two or more points")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TablesError(f"{library.path}: {where} values are not {len(index_1)} x {len(index_2)}")
    return Table(index_1, index_2, values)


def bracket(index, point, name):
    """Lower grid position and weight of a point inside an index."""
    if not index[0] <= point <= index[-1]:
        raise TablesError(f"{name} {point} lies outside the table's {index[0]} to {index[-1]}")
    position = min(bisect_right(index, point), len(index) - 1) - 1
    weight = (point - index[position]) / (index[position + 1] - index[position])
    return position, weight


def at(table, slew, load):
    """Bilinear interpolation inside the grid."""
    row, down = bracket(table.index_1, slew, "slew")
    column, across = bracket(table.index_2, load, "load")
    values = table.values
    return ((1 - down) * (1 - across) * values[row][column]
            + down * (1 - across) * values[row + 1][column]
            + (1 - down) * across * values[row][column + 1]
            + down * across * values[row + 1][column + 1])


def grid_point(index, value, what, axis):
    """The index value that matches a point, within the printing tolerance."""
    nearest = min(index, key=lambda point: abs(point - value))
    if abs(nearest - value) > MATCH * abs(value):
        raise TablesError(f"{what}, {value:.6g} in the library's unit, is not in {axis} "
                          f"({', '.join(f'{point:g}' for point in index)})")
    return nearest


def stated_point(our_table, drive, time_unit, capacitance_unit):
    """Stated slew and load of a cell of this drive, as the table's own index values."""
    slew = grid_point(our_table.index_1, STATED_SLEW * 1e-9 / time_unit,
                      f"stated slew {STATED_SLEW} ns", "index_1")
    load = grid_point(our_table.index_2, STATED_LOAD * drive * 1e-12 / capacitance_unit,
                      f"stated load of {drive:g} x {STATED_LOAD} pF", "index_2")
    return slew, load


def stated(library, cell_name, output, related_pin, kind, drive):
    """One table of an arc and its stated point, in the library's units."""
    found = table(library, cell_name, output, related_pin, kind)
    unit = units(library)
    try:
        return found, stated_point(found, drive, unit["time"], unit["capacitance"])
    except TablesError as err:
        raise TablesError(f"{library.path}: {kind} table for {related_pin} to {output} in cell {cell_name}: "
                          f"{err}") from None


def table_range(table):
    values = [value for row in table.values for value in row]
    if not values:
        raise TablesError("table has no values")
    return min(values), max(values)
