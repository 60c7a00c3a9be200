"""Cell datasheets."""

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from corvane import tables  # noqa: E402
from corvane.cells import SUPPLY, CellError, description, macro_size, pin_directions  # noqa: E402
from corvane.tables import TablesError  # noqa: E402
from corvane.char import tie_drive as tie_drive_bench  # noqa: E402
from corvane.char.tie_drive import AGREEMENT, RAILS  # noqa: E402

NANOSECOND = 1e-9
FEMTO = 1e-15
PICOWATT = 1e-12

DRIVE_KEYS = tie_drive_bench.NUMBERS


class DatasheetError(RuntimeError):
    pass


class Corner(NamedTuple):
    name: str
    kit: str
    title: str


class Figure(NamedTuple):
    label: str
    unit: str
    ours: float
    kit: float | None


CORNERS = (Corner("tt_1p20V_25C", "typ_1p20V_25C", "Typical corner (tt, 1.20 V, 25 C)"),
           Corner("ss_1p08V_125C", "slow_1p08V_125C", "Slow corner (ss, 1.08 V, 125 C)"))


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_folder():
    return pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


def our_libraries(folder="lib"):
    return {corner.name: Path(folder) / f"corvane_{corner.name}.lib" for corner in CORNERS}


def kit_libraries():
    return {corner.name: kit_folder() / "lib" / f"sg13g2_stdcell_{corner.kit}.lib" for corner in CORNERS}


def is_tie(function):
    return bool(function) and all(expression.strip() in RAILS for expression in function.values())


def shown(path):
    path = Path(path).resolve()
    if path.is_relative_to(ROOT):
        return path.relative_to(ROOT).as_posix()
    if path.is_relative_to(pdk_root().resolve()):
        return "$PDK_ROOT/" + path.relative_to(pdk_root().resolve()).as_posix()
    return str(path)


LOADED = {}


def parsed(path):
    """Parse a Liberty file once per run, because the kit's take a second each."""
    path = Path(path).resolve()
    stamp = path.stat() if path.is_file() else None
    key = (str(path), stamp and (stamp.st_mtime_ns, stamp.st_size))
    if key not in LOADED:
        LOADED[key] = tables.read(path)
    return LOADED[key]


def significant(value, digits=4):
    if value == 0:
        return "0"
    rounded = float(f"{value:.{digits - 1}e}")
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(rounded))))
    return f"{rounded:.{decimals}f}"


def ratio(ours, kit, label):
    if kit == 0:
        raise DatasheetError(f"{label}: the kit's value is zero, so there is no ratio")
    return f"{ours / kit:.3f}"


def stated_point(library, name, arcs, drive):
    """Stated slew and load of a cell, once every one of its tables is found to hold them."""
    points = [tables.stated(library, name, output, related, kind, drive)[1]
              for output, related in arcs for kind in tables.TIMING + tables.POWER]
    return points[0]


def figures(name, kit_cell, inputs, drive, ours, kit):
    """Figures of a logic cell at the stated point, ours beside the kit's."""
    our_units, kit_units = tables.units(ours), tables.units(kit)
    arcs = tables.arcs(ours, name)
    if not arcs:
        raise DatasheetError(f"{ours.path}: cell {name} has a function but no timing arc")
    slew, load = stated_point(ours, name, arcs, drive)

    # carry the point into the kit's units
    kit_slew = slew * our_units["time"] / kit_units["time"]
    kit_load = load * our_units["capacitance"] / kit_units["capacitance"]

    # Take the kit's greatest group where it splits an arc by side state (when), as each of our tables
    # holds the greatest side state.
    def pair(output, related, kind):
        return (tables.at(tables.table(ours, name, output, related, kind), slew, load),
                max(tables.at(table, kit_slew, kit_load)
                    for table in tables.every_table(kit, kit_cell, output, related, kind)))

    def scaled(values, unit, size):
        return values[0] * our_units[unit] / size, values[1] * kit_units[unit] / size

    # read delays and transitions
    found = []
    labels = {"cell_rise": "Delay rise", "cell_fall": "Delay fall",
              "rise_transition": "Transition rise", "fall_transition": "Transition fall"}
    for output, related in arcs:
        for kind, label in labels.items():
            found.append(Figure(f"{label}, {related} to {output}", "ns",
                                *scaled(pair(output, related, kind), "time", NANOSECOND)))

    # read input capacitance
    for pin in inputs:
        values = []
        for library, cell_name in ((ours, name), (kit, kit_cell)):
            capacitance = tables.pin(library, cell_name, pin).get("capacitance")
            if not isinstance(capacitance, (int, float)):
                raise DatasheetError(f"{library.path}: pin {pin} of {cell_name} has no capacitance")
            values.append(capacitance)
        found.append(Figure(f"Input capacitance, {pin}", "fF", *scaled(values, "capacitance", FEMTO)))

    # add rise and fall energy, in units of capacitance times voltage squared
    our_energy = our_units["capacitance"] * our_units["voltage"] ** 2
    kit_energy = kit_units["capacitance"] * kit_units["voltage"] ** 2
    for output, related in arcs:
        rise, fall = pair(output, related, "rise_power"), pair(output, related, "fall_power")
        found.append(Figure(f"Internal energy, {related} to {output}, rise plus fall", "fJ",
                            (rise[0] + fall[0]) * our_energy / FEMTO, (rise[1] + fall[1]) * kit_energy / FEMTO))

    # add leakage
    found += leakage(name, kit_cell, ours, kit)
    return load * our_units["capacitance"] / FEMTO, found


def leakage(name, kit_cell, ours, kit):
    """Leakage of the cell and of each state, ours beside the kit's, in pW."""
    found = []
    for library, cell_name in ((ours, name), (kit, kit_cell)):
        group = tables.cell(library, cell_name)
        total = group.get("cell_leakage_power")
        if not isinstance(total, (int, float)):
            raise DatasheetError(f"{library.path}: cell {cell_name} has no cell_leakage_power")
        states = {}
        for state in group.get_groups("leakage_power"):
            when, value = state.get("when"), state.get("value")
            if when is None or not isinstance(value, (int, float)):
                raise DatasheetError(f"{library.path}: a leakage_power of {cell_name} lacks when or value")
            if tables.text(when) in states:
                raise DatasheetError(f"{library.path}: two leakage_power groups of {cell_name} share when {when}")
            states[tables.text(when)] = value
        unit = tables.scale(library, "leakage_power_unit", "W") / PICOWATT
        found.append((total * unit, {when: value * unit for when, value in states.items()}))

    # compare states only when both libraries name the same ones
    (our_total, our_states), (kit_total, kit_states) = found
    rows = [Figure("Leakage, cell", "pW", our_total, kit_total)]
    if sorted(our_states) == sorted(kit_states):
        for when in our_states:
            rows.append(Figure(f"Leakage, state `{when.replace('|', chr(92) + '|')}`", "pW",
                               our_states[when], kit_states[when]))
    return rows


def tie_drive(path, name, function):
    """Output resistance of a tie cell at each corner, from the drive bench's committed report."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no tie drive report, run `make ties` first")
    try:
        report = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise DatasheetError(f"{path}: {err}")

    found = {}
    for corner in CORNERS:
        heading = f"[{name}.{corner.name}]"
        cell_tables = report.get(name)
        entry = cell_tables.get(corner.name) if isinstance(cell_tables, dict) else None
        if not isinstance(entry, dict):
            raise DatasheetError(f"{path}: no table {heading}")

        # check keys and numbers
        for key in ("rail",) + DRIVE_KEYS:
            if key not in entry:
                raise DatasheetError(f"{path}: {heading} has no {key}")
        for key in DRIVE_KEYS:
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DatasheetError(f"{path}: {key} in {heading} is {value!r}, not a number")
        for key in ("resistance_ohm", "resistance_ac_ohm"):
            if entry[key] <= 0:
                raise DatasheetError(f"{path}: {key} in {heading} is {entry[key]!r}, not a positive resistance")

        # check the rail against each output
        for output, expression in function.items():
            rail = RAILS[expression.strip()]
            if entry["rail"] != rail:
                raise DatasheetError(f"{path}: rail in {heading} is {entry['rail']!r}, "
                                     f"but {output} = {expression.strip()} ties to {rail}")

        # hold the two simulations to the stated bound, a share of the AC figure as the bench takes it
        direct, small_signal = entry["resistance_ohm"], entry["resistance_ac_ohm"]
        if abs(direct - small_signal) > AGREEMENT * small_signal:
            raise DatasheetError(f"{path}: in {heading} the DC resistance of {direct:g} ohm is more than "
                                 f"{AGREEMENT * 100:g} % from the AC resistance of {small_signal:g} ohm")
        found[corner.name] = entry
    return found


def tie_figures(name, kit_cell, entry, ours, kit):
    """Leakage and output resistance of a tie cell. The kit gives no drive for its tie cells."""
    rail = entry["rail"]
    return leakage(name, kit_cell, ours, kit) + [
        Figure(f"Output resistance to {rail}, DC bench", "ohm", entry["resistance_ohm"], None),
        Figure(f"Output resistance to {rail}, AC simulation", "ohm", entry["resistance_ac_ohm"], None)]


def design_notes(path):
    """Hand-written design notes of a cell, without their leading and trailing blank lines."""
    lines = Path(path).read_text().splitlines()
    while lines and not lines[0].strip():
        lines.pop(0)
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise DatasheetError(f"{path}: the design notes are empty")
    if re.match(r" {0,3}#(\s|$)", lines[0]):
        raise DatasheetError(f"{path}: starts with the title line '{lines[0].strip()}', but the datasheet "
                             f"gives the title, so begin with text or a '### ' heading")
    return "\n".join(lines)


def figure_table(rows):
    lines = ["| Figure | Unit | Corvane | Kit | Corvane / kit |", "|---|---|---:|---:|---:|"]
    for row in rows:
        if row.kit is None:
            kit, share = "not given", "not given"
        else:
            kit, share = significant(row.kit), ratio(row.ours, row.kit, row.label)
        lines.append(f"| {row.label} | {row.unit} | {significant(row.ours)} | {kit} | {share} |")
    return lines


def build(name, out, ours=None, kit=None, cells=ROOT / "cells", lef=ROOT / "lef", kit_lef=None, command=None,
          drive=None):
    """Markdown datasheet of one cell."""
    full = f"corvane_{name}"
    ours = ours or our_libraries(ROOT / "lib")
    kit = kit or kit_libraries()
    kit_lef = kit_lef or kit_folder() / "lef" / "sg13g2_stdcell.lef"
    drive = Path(drive or ROOT / "doc" / "cells" / "tie_drive.toml")
    command = command or f".venv/bin/python corvane/datasheet.py --out doc/cells {name}"
    toml = Path(cells) / name / f"{full}.toml"
    cdl = Path(cells) / name / f"{full}.cdl"
    our_lef = Path(lef) / f"{full}.lef"
    picture = Path(out) / f"{full}.png"
    design = Path(cells) / name / "design.md"

    # read the cell's own files
    cell = description(toml)
    ports, directions = pin_directions(cdl, full)
    function = cell.get("function", {})
    for output in function:
        if directions.get(output) != "OUTPUT":
            raise DatasheetError(f"{toml}: function names {output}, which is not an output of {cdl}")
    our_size, kit_size = macro_size(our_lef, full), macro_size(kit_lef, cell["kit"])
    if not picture.is_file():
        raise DatasheetError(f"{picture}: no layout picture, render it with corvane/picture.py first")
    notes = design_notes(design) if design.is_file() else None
    sources = [toml, cdl] + ([design] if notes else []) + [our_lef]

    # gather the figures of a logic or tie cell
    tie = is_tie(function)
    report = tie_drive(drive, full, function) if tie else None
    corners = []
    if function:
        inputs = [pin for pin in ports if directions[pin] == "INPUT"]
        for corner in CORNERS:
            our_library, kit_library = parsed(ours[corner.name]), parsed(kit[corner.name])
            if tie:
                load, rows = None, tie_figures(full, cell["kit"], report[corner.name], our_library, kit_library)
            else:
                load, rows = figures(full, cell["kit"], inputs, float(cell.get("drive", 1)),
                                     our_library, kit_library)
            corners.append((corner, our_library, kit_library, load, rows))
            sources += [ours[corner.name]]
    if tie:
        sources += [drive]
    sources += [kit_lef] + [kit[corner.name] for corner, *_ in corners]

    # write the title and function
    names = [shown(path) for path in sources]
    lines = [f"<!-- Generated by corvane/datasheet.py from {', '.join(names[:-1])} and {names[-1]}. "
             f"Do not edit: run `{command}` and commit the result. -->", f"# {full}", ""]
    strength = f" with drive strength {cell['drive']}" if "drive" in cell else ""
    if tie:
        levels = " and ".join(f"`{output}` at {expression.strip()} ({RAILS[expression.strip()]})"
                              for output, expression in function.items())
        lines.append(f"`{full}` holds {levels}{strength}. Its nearest kit cell is `{cell['kit']}`.")
    elif function:
        equations = ", ".join(f"`{output} = {expression}`" for output, expression in function.items())
        lines.append(f"`{full}` computes {equations}{strength}. Its nearest kit cell is `{cell['kit']}`.")
    else:
        lines.append(f"`{full}` has no logic function, so it has no timing, energy or leakage figures. "
                     f"Its nearest kit cell is `{cell['kit']}`.")

    # list the pins
    lines += ["", "## Pins", "", "| Pin | Direction | Use |", "|---|---|---|"]
    for pin in ports:
        use = SUPPLY.get(pin, "SIGNAL") if directions[pin] == "INOUT" else "SIGNAL"
        lines.append(f"| `{pin}` | {directions[pin].lower()} | {use.lower()} |")

    # compare the areas
    lines += ["", "## Area", "", "| Cell | Width (um) | Height (um) | Area (um2) |", "|---|---:|---:|---:|"]
    for cell_name, (width, height) in ((full, our_size), (cell["kit"], kit_size)):
        lines.append(f"| `{cell_name}` | {significant(width)} | {significant(height)} | "
                     f"{significant(width * height)} |")
    our_area, kit_area = our_size[0] * our_size[1], kit_size[0] * kit_size[1]
    lines += ["", f"Both areas are the SIZE of the cell's LEF macro. `{full}` takes "
                  f"{ratio(our_area, kit_area, 'area')} times the area of `{cell['kit']}`."]

    # add the design notes
    if notes:
        lines += ["", "## Design", "", notes]

    # show the layout
    lines += ["", "## Layout", "", f"![{full} layout]({picture.name})"]

    # tabulate the drive and leakage of a tie cell at each corner
    if tie:
        lines += ["", "## Drive and leakage", "",
                  "The output resistance is the small-signal resistance from the output to its rail, measured by "
                  f"the bench on the netlist from `signoff extract` and recorded in {shown(drive)}, and the AC "
                  "figure is a second simulation that must agree with the DC figure to within "
                  f"{AGREEMENT * 100:g} %. "
                  "The kit's Liberty gives no drive for its tie cells, so the resistance has no kit figure. "
                  "The Corvane leakage comes from the committed Liberty files, which `make views` copies from the "
                  "run of `make lib`, and the kit's from the cell_leakage_power of the kit cell."]
        for corner, our_library, kit_library, _, rows in corners:
            lines += ["", f"### {corner.title}", "",
                      f"The leakage is read from {shown(our_library.path)} and, for `{cell['kit']}`, from "
                      f"{shown(kit_library.path)}.", ""]
            lines += figure_table(rows)

    # tabulate the figures of a logic cell at each corner
    elif corners:
        lines += ["", "## Timing, energy and leakage", "",
                  "The Corvane figures come from the committed Liberty files, which `make views` copies from "
                  "the run of `make lib` (corvane/char on the netlist from `signoff extract`, with a straight-ramp "
                  "input). Every CI run characterises the cells again and signoff's `rebuilt` check holds the "
                  "committed files to within 1 % of the new ones. Each figure is taken at an input slew "
                  f"of {tables.STATED_SLEW} ns and a load of {tables.STATED_LOAD} pF per unit of drive, a point "
                  "that every Corvane table of the cell must hold. The kit's value is interpolated in the kit's "
                  "own table at the same point. Each Corvane table holds at every point the greatest of the "
                  "side-input states that its arc allows, so where the kit gives one table for each state (when), "
                  "the kit's figure is the greatest of them."]
        for corner, our_library, kit_library, load, rows in corners:
            lines += ["", f"### {corner.title}", "",
                      f"The figures are read from {shown(our_library.path)} and, for `{cell['kit']}`, from "
                      f"{shown(kit_library.path)}, at a load of {significant(load)} fF.", ""]
            lines += figure_table(rows)
        lines += ["", "The kit's Liberty was characterised with the kit's buf_1 driving each input, which puts "
                      "its tables up to 17 % above those of the same cell driven by a straight ramp, as the "
                      "Corvane cells are. Until a like-for-like comparison exists, the delay ratios are biased "
                      "in Corvane's favour.",
                  "", "The kit's leakage figures include the gate current drawn from the input pin."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write Corvane cell datasheets")
    parser.add_argument("--out", default="doc/cells", help="output folder, which also holds the pictures")
    parser.add_argument("--lib", default="lib", help="folder of the Corvane Liberty files")
    parser.add_argument("--drive", default="doc/cells/tie_drive.toml", help="tie drive report of the drive bench")
    parser.add_argument("cells", nargs="+", help="cell folder names, such as inv_2")
    args = parser.parse_args(argv)
    out = Path(args.out)
    options = f"--out {shown(out)}" + ("" if args.lib == "lib" else f" --lib {shown(args.lib)}")
    if args.drive != parser.get_default("drive"):
        options += f" --drive {shown(args.drive)}"

    for name in args.cells:
        command = f".venv/bin/python corvane/datasheet.py {options} {name}"
        text = build(name, out, our_libraries(args.lib), command=command, drive=Path(args.drive))
        path = out / f"corvane_{name}.md"
        path.write_text(text)
        print(f"wrote {path}")


if __name__ == "__main__":
    try:
        main()
    except (CellError, DatasheetError, TablesError) as err:
        sys.exit(f"datasheet: {err}")
