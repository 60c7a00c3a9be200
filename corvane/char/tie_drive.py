"""Output resistance of the tie cells."""

import argparse
import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from corvane.cells import description, pin_directions
from corvane.char import characterise as char
from corvane.char import jobs, measure, spice

CURRENT = 10e-6
FREQUENCY = 1e3
RAILS = {"1": "VDD", "0": "VSS"}
RAIL_SHARE = 0.01  # of vdd, between the unloaded output and its rail
AGREEMENT = 0.02  # of the AC figure, between the DC and AC resistances
CHECK_SHARE = 0.01
LOADS = (("open", 0.0), ("draw", CURRENT), ("push", -CURRENT))
NUMBERS = ("output_v", "resistance_ohm", "resistance_ac_ohm", "test_current_a")
KEYS = ("rail", *NUMBERS)
GENERATOR = "corvane/char/tie_drive.py"


class TieError(RuntimeError):
    pass


@dataclass(frozen=True)
class Tie:
    cell: jobs.Cell
    output: str
    rail: str


def describe(folder_name, cells_folder, extracted):
    """The tie cell's output, its rail and the netlist to simulate."""
    name = f"corvane_{folder_name}"
    folder = Path(cells_folder) / folder_name
    path = folder / f"{name}.toml"
    functions = description(path).get("function", {})

    # take the rail from the constant function
    if len(functions) != 1:
        raise TieError(f"{path}: a tie cell has exactly one output function, this one has {len(functions)}")
    (output, text), = functions.items()
    rail = RAILS.get(text.strip())
    if rail is None:
        raise TieError(f'{path}: {output} = "{text}" is not the constant 1 or 0 of a tie cell')

    # hold the schematic's pins to the function
    ports, directions = pin_directions(folder / f"{name}.cdl", name)
    outputs = [port for port in ports if directions[port] == "OUTPUT"]
    if outputs != [output]:
        raise TieError(f"{name}: the schematic's outputs are {outputs}, but the function drives {output}")
    others = [port for port in ports if port != output and port not in char.SUPPLIES]
    if others:
        raise TieError(f"{name}: ports {others} are neither the output nor supplies")
    if rail not in ports:
        raise TieError(f"{name}: {output} ties to {rail}, which is not a port")

    supplies = {port: char.SUPPLIES[port] for port in ports if port in char.SUPPLIES}
    cell = jobs.Cell(name, str(Path(extracted) / f"{name}.spice"), [], [output], supplies)

    # read the netlist's ports before any run
    jobs.nodes(cell, spice.ports(cell.netlist, name))
    return Tie(cell, output, rail)


@dataclass(frozen=True, eq=False)
class DriveJob:
    """Three operating points and one AC point of a tie cell's output, in one process."""

    tie: Tie
    corner: jobs.Corner

    @property
    def stem(self):
        return f"{self.tie.cell.name}_{self.corner.name}_drive"

    @property
    def node(self):
        return self.tie.output.lower()

    def files(self, folder):
        return {step: Path(folder) / f"{self.stem}.{step}.txt" for step in (*(step for step, _ in LOADS), "ac")}

    def deck(self):
        cell, corner, node = self.tie.cell, self.corner, self.node
        source = f"iload_{node}"
        lines = spice.header(f"{cell.name} output resistance at {corner.name}", corner, cell.netlist)
        lines += jobs.circuit(cell, corner, {})

        # The source runs from the output to ground, so a positive value draws current out of the cell.
        lines.append(f"{source} {node} 0 dc 0 ac 0")
        lines += [".control", "set wr_singlescale", "set wr_vecnames"]

        # load the output both ways
        for step, amps in LOADS:
            lines += [f"alter @{source}[dc] = {amps:.6g}", "op", f"wrdata {self.stem}.{step}.txt v({node})"]

        # inject 1 A of AC at no DC load
        lines += [f"alter @{source}[dc] = 0", f"alter @{source}[acmag] = 1",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"let impedance = mag(v({node}))",
                  f"wrdata {self.stem}.ac.txt impedance"]
        lines += ["quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, folder):
        for path in self.files(folder).values():
            path.unlink(missing_ok=True)
        spice.run(folder, self.stem, self.deck())
        return self.read(folder)

    def read(self, folder):
        """The figures of one run, refused when the output is off its rail or the two methods disagree."""
        files = self.files(folder)
        vector = f"v({self.node})"
        volts = {}
        for step, _ in LOADS:
            volts[step] = float(measure.read_wrdata(files[step], [vector], scale=None, rows=1)[vector][0])
        waves = measure.read_wrdata(files["ac"], ["impedance"], scale="frequency", rows=1)
        if not math.isclose(waves.time[0], FREQUENCY, rel_tol=1e-6):
            raise measure.MeasureError(f"{files['ac']}: AC point at {waves.time[0]:.6g} Hz, "
                                       f"expected {FREQUENCY:g} Hz")
        for path in files.values():
            path.unlink()

        where = f"{self.tie.cell.name} at {self.corner.name}"
        vdd = self.corner.vdd
        rail_volts = vdd * char.SUPPLIES[self.tie.rail]
        if abs(volts["open"] - rail_volts) > RAIL_SHARE * vdd:
            raise TieError(f"{where}: {self.tie.output} sits at {volts['open']:.5g} V with no load, more than "
                           f"{100 * RAIL_SHARE:g} % of vdd from {self.tie.rail} ({rail_volts:g} V)")

        # compare the DC slope with the AC impedance
        dc = abs(volts["push"] - volts["draw"]) / (2 * CURRENT)
        ac = float(waves["impedance"][0])
        if ac <= 0:
            raise TieError(f"{where}: {self.tie.output} shows no impedance at {FREQUENCY:g} Hz")
        if abs(dc - ac) > AGREEMENT * ac:
            raise TieError(f"{where}: {self.tie.output} measures {dc:.5g} ohm by DC but {ac:.5g} ohm by AC, "
                           f"{100 * abs(dc - ac) / ac:.2f} % apart, beyond {100 * AGREEMENT:g} %")
        return {"rail": self.tie.rail, "output_v": volts["open"], "resistance_ohm": dc, "resistance_ac_ohm": ac,
                "test_current_a": CURRENT}


def number(value):
    """Five significant digits, always a TOML float."""
    text = f"{value:.5g}"
    return text if "." in text or "e" in text else f"{text}.0"


def report(figures, netlists):
    names = [str(path) for path in netlists]
    sources = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
    lines = [f"# Generated by {GENERATOR} from {sources}.", "# Do not edit: run `make ties` and commit the result."]
    for (cell, corner), entry in figures.items():
        lines.append(f"[{cell}.{corner}]")
        lines += [f'{key} = "{entry[key]}"' if key == "rail" else f"{key} = {number(entry[key])}" for key in KEYS]
        lines.append("")
    return "\n".join(lines)


def check(path, figures, corners):
    """Fail unless the committed report holds the same tables, each within 1 % of this run."""
    path = Path(path)
    if not path.is_file():
        raise TieError(f"{path}: no report; run make ties")
    text = path.read_text()
    if not text.startswith(f"# Generated by {GENERATOR} "):
        raise TieError(f"{path}: not a report written by {GENERATOR}")
    try:
        committed = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise TieError(f"{path}: {error}") from None

    # read every table
    tables = {}
    for cell, entries in committed.items():
        if not isinstance(entries, dict) or not all(isinstance(entry, dict) for entry in entries.values()):
            raise TieError(f"{path}: {cell} is not a table of corners")
        tables.update({(cell, corner): entry for corner, entry in entries.items()})
    missing = [f"{cell}.{corner}" for cell, corner in figures if (cell, corner) not in tables]
    extra = [f"{cell}.{corner}" for cell, corner in tables if (cell, corner) not in figures]
    if missing or extra:
        raise TieError(f"{path}: lacks {missing or 'nothing'} and has {extra or 'nothing'} beyond this run; "
                       f"run make ties")

    # compare each figure with this run
    wrong = []
    for (cell, corner), measured in figures.items():
        entry = tables[cell, corner]
        where = f"{cell}.{corner}"
        if sorted(entry) != sorted(KEYS):
            raise TieError(f"{path}: [{where}] has keys {sorted(entry)}, expected {sorted(KEYS)}")
        for key in NUMBERS:
            if not isinstance(entry[key], (int, float)) or isinstance(entry[key], bool):
                raise TieError(f"{path}: [{where}] {key} is not a number")
        if entry["rail"] != measured["rail"]:
            wrong.append(f"{where} rail {entry['rail']}, now {measured['rail']}")
        if not math.isclose(entry["test_current_a"], measured["test_current_a"], rel_tol=1e-4):
            wrong.append(f"{where} test_current_a {entry['test_current_a']:g}, now {measured['test_current_a']:g}")

        # Hold the voltage to 1 % of vdd rather than of itself, because a tielo output sits at 0 V.
        limits = {"output_v": CHECK_SHARE * corners[corner].vdd,
                  "resistance_ohm": CHECK_SHARE * measured["resistance_ohm"],
                  "resistance_ac_ohm": CHECK_SHARE * measured["resistance_ac_ohm"]}
        for key, limit in limits.items():
            if abs(entry[key] - measured[key]) > limit:
                wrong.append(f"{where} {key} {entry[key]:.5g}, now {measured[key]:.5g}")
    if wrong:
        raise TieError(f"{path}: beyond {100 * CHECK_SHARE:g} % of ngspice: {'; '.join(wrong)}; run make ties")
    return len(tables)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output resistance of the tie cells by DC and AC simulation")
    parser.add_argument("--corner", action="append", required=True, help="corner name, once for each")
    parser.add_argument("--corners-file", default="signoff/corvane_corners.limits.toml")
    parser.add_argument("--cells", default="cells", help="folder of the cell descriptions and schematics")
    parser.add_argument("--extracted", default="build/extracted", help="netlists from signoff extract")
    parser.add_argument("--work", default="build/tie_drive", help="run folders")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--report", help="write the figures here")
    mode.add_argument("--check", help="fail unless this committed report agrees with a new run")
    parser.add_argument("names", nargs="+", metavar="name", help="cell folder name, such as tiehi")
    args = parser.parse_args(argv)

    # refuse repeats, which would give a table twice
    for label, values in (("corner", args.corner), ("cell", args.names)):
        repeated = sorted({value for value in values if values.count(value) > 1})
        if repeated:
            raise TieError(f"{label} {', '.join(repeated)} given more than once")

    # plan one run for each cell and corner
    chosen = char.corners(args.corners_file, args.corner)
    ties = [describe(name, args.cells, args.extracted) for name in args.names]
    work = [DriveJob(tie, corner) for tie in ties for corner in chosen]
    width = max(1, min(args.jobs, len(work)))
    print(f"tie_drive: {len(work)} ngspice runs on {width} workers", flush=True)
    results = char.run_all(work, args.work, width)

    # gather the figures by cell and corner
    figures = {}
    for job in work:
        entry = figures[job.tie.cell.name, job.corner.name] = results[job]
        print(f"tie_drive: {job.tie.cell.name} at {job.corner.name}: {job.tie.output} to {entry['rail']}, "
              f"{entry['output_v']:.5g} V unloaded, {entry['resistance_ohm']:.5g} ohm by DC, "
              f"{entry['resistance_ac_ohm']:.5g} ohm by AC", flush=True)

    if args.check:
        tables = check(args.check, figures, {corner.name: corner for corner in chosen})
        print(f"tie_drive: {args.check} agrees with ngspice in all {tables} tables")
    else:
        char.write(args.report, report(figures, [tie.cell.netlist for tie in ties]))
    return figures


if __name__ == "__main__":
    try:
        main()
    except (*char.ERRORS, TieError) as error:
        sys.exit(f"tie_drive: {error}")
