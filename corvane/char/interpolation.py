"""Interpolation error at the centre of every table cell."""

import argparse
import hashlib
import itertools
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from corvane import tables
from corvane.char import characterise as char
from corvane.char import index, jobs, logic, measure
from corvane.tables import TablesError

# the arcs bar of the specification: a delay or slew within 5 % or 2 ps of ngspice
LIMIT_SHARE = 0.05
LIMIT_SECONDS = 2e-12
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ROOT = Path(__file__).resolve().parents[2]
SOURCES = ("corvane/char/*.py", "corvane/tables.py", "corvane/cells.py")
FINGERPRINT = re.compile(r"^Fingerprint: `sha256:([0-9a-f]{64})`$", re.MULTILINE)
HEADER = ("| cell | corner | arc | table | worst (%) | table minus ngspice (ps) | slew (ns) | load (fF) | verdict |",
          "|---|---|---|---|---:|---:|---:|---:|---|")
NUMBER = r"([-+]?\d+(?:\.\d+)?)"
ROW = re.compile(rf"^\| `(corvane_\w+)` \| (\w+) \| (\w+) to (\w+) \| (\w+) \| {NUMBER} \| {NUMBER} \| "
                 rf"{NUMBER} \| {NUMBER} \| (within|OVER) \|$")
ROUNDING = 0.005  # the report prints shares and errors to two decimals


class InterpolationError(RuntimeError):
    pass


class Place(NamedTuple):
    cell: str
    corner: str
    related: str
    output: str
    kind: str

    def __str__(self):
        return f"{self.cell} {self.corner} {self.related} to {self.output} {self.kind}"


class Worst(NamedTuple):
    """The centre of a table that lies furthest past the bar, as a share of the bar."""

    score: float
    share: float
    seconds: float
    slew: float
    load: float
    table: float
    simulated: float

    @property
    def within(self):
        return bool(self.score <= 1.0)


def in_seconds(library, table):
    """A Liberty table with its index and values in seconds and farads."""
    unit = tables.units(library)
    return tables.Table([value * unit["time"] for value in table.index_1],
                        [value * unit["capacitance"] for value in table.index_2],
                        [[value * unit["time"] for value in row] for row in table.values])


def worst(table, slews, loads, simulated):
    """Compare the bilinear value of a table (SI units) with the simulated centres."""
    simulated = np.asarray(simulated, dtype=float)
    if simulated.shape != (len(slews), len(loads)):
        raise InterpolationError(f"{simulated.shape} simulated values for {len(slews)} slews by {len(loads)} loads")
    found = None
    for (row, slew), (column, load) in itertools.product(enumerate(slews), enumerate(loads)):
        value = simulated[row, column]
        expected = tables.at(table, slew, load)
        if not (math.isfinite(value) and math.isfinite(expected)):
            raise InterpolationError(f"no finite value at slew {slew:.4g} s, load {load:.4g} F")
        seconds = expected - value
        share = abs(seconds / value) if value else math.inf
        score = min(share / LIMIT_SHARE, abs(seconds) / LIMIT_SECONDS)
        if found is None or score > found.score:
            found = Worst(score, share, seconds, slew, load, expected, value)
    if found is None:
        raise InterpolationError("a table with no centre")
    return found


def grid(library, cell, arc):
    """Index of an arc, the same in each of its four tables, in seconds and farads."""
    found = {}
    for kind in KINDS:
        table = in_seconds(library, tables.table(library, cell.name, arc.output, arc.related, kind))
        found[kind] = (tuple(table.index_1), tuple(table.index_2))
    if len(set(found.values())) != 1:
        raise InterpolationError(f"{library.path}: the tables of {arc.related} to {arc.output} in {cell.name} "
                                 f"differ in their index")
    return found[KINDS[0]]


def plan(cell, corner, library):
    """Table jobs at the centres of each arc's grid, one for each side state."""
    work = []
    for arc in logic.arcs(cell.functions, cell.inputs):
        slews, loads = grid(library, cell, arc)
        runs = [jobs.TableJob(cell, corner, arc.output, arc.related, arc.output_rises, input_rises, side,
                              index.centres(slews), index.centres(loads))
                for side, input_rises in arc.cases]
        work.append(char.ArcRuns(arc, runs))
    return work


def compare(cell, corner, library, arcs, results):
    """Worst centre of every delay and transition table of a cell."""
    found = []
    for output in cell.outputs:
        try:
            entry = char.pin_entry(cell, output, [arc for arc in arcs if arc[0].output == output], results)
        except measure.MeasureError as error:
            raise InterpolationError(f"{cell.name} {corner.name} {output}: {error}") from None
        for arc in entry["arcs"]:
            for kind in KINDS:
                table = in_seconds(library, tables.table(library, cell.name, output, arc["related"], kind))
                where = Place(cell.name, corner.name, arc["related"], output, kind)
                try:
                    found.append((where, worst(table, arc["slews"], arc["loads"], arc[kind])))
                except (InterpolationError, TablesError) as error:
                    raise InterpolationError(f"{where}: {error}") from None
    return found


def line(where, figure):
    verdict = "within" if figure.within else "OVER"
    return (f"{where}: worst {100 * figure.share:.2f} % ({figure.seconds / 1e-12:+.2f} ps) at "
            f"{figure.slew / 1e-9:.4g} ns, {figure.load / 1e-15:.4g} fF, table {figure.table / 1e-9:.5g} ns, "
            f"ngspice {figure.simulated / 1e-9:.5g} ns: {verdict}")


def fingerprint(cells, corners, corners_file):
    """Digest of what a measure depends on: netlists, index, corners, cell views and sources."""
    digest = hashlib.sha256()

    def add(label, data):
        digest.update(f"{label}\0{len(data)}\0".encode())
        digest.update(data)

    for cell in sorted(cells, key=lambda cell: cell.name):
        netlist = Path(cell.netlist)
        if not netlist.is_file():
            raise InterpolationError(f"{netlist}: no extracted netlist; run make extract first")
        add(cell.name, netlist.read_bytes())
        add(f"{cell.name} index", repr((char.SLEWS, char.loads(cell.drive))).encode())
        folder = ROOT / "cells" / cell.name.removeprefix("corvane_")
        for suffix in (".toml", ".cdl"):
            add(f"{cell.name}{suffix}", (folder / f"{cell.name}{suffix}").read_bytes())
    add("corners", repr(sorted(corner.name for corner in corners)).encode())
    add("corners file", Path(corners_file).read_bytes())
    for pattern in SOURCES:
        paths = sorted(ROOT.glob(pattern))
        if not paths:
            raise InterpolationError(f"no file matches {pattern}")
        for path in paths:
            add(path.relative_to(ROOT).as_posix(), path.read_bytes())
    return digest.hexdigest()


def report(figures, digest, command):
    """Markdown report of the worst centre of every table."""
    lines = [f"<!-- Generated by corvane/char/interpolation.py. Do not edit: run `{command}` and commit the "
             "result. -->", "# Interpolation between grid points", "",
             "Each row gives the centre of a table cell where the Liberty table's bilinear value lies "
             f"furthest from ngspice, measured against the bar of {100 * LIMIT_SHARE:g} % or "
             f"{LIMIT_SECONDS / 1e-12:g} ps. A table is within when every centre meets either figure.", "",
             f"Fingerprint: `sha256:{digest}`", "", *HEADER]
    for where, figure in figures:
        lines.append(f"| `{where.cell}` | {where.corner} | {where.related} to {where.output} | {where.kind} | "
                     f"{100 * figure.share:.2f} | "
                     f"{figure.seconds / 1e-12:+.2f} | {figure.slew / 1e-9:.4g} | {figure.load / 1e-15:.4g} | "
                     f"{'within' if figure.within else 'OVER'} |")
    return "\n".join(lines) + "\n"


def listed(pending):
    """Cells whose misses signoff/pending lists, by rows keyed release:interpolation:CELL."""
    path = Path(pending)
    if not path.is_file():
        raise InterpolationError(f"{path}: no pending list")
    return {match.group(1) for match in re.finditer(r"^release:interpolation:(corvane_\w+)\s", path.read_text(),
                                                   re.MULTILINE)}


def expected(cells, corners):
    """Every delay and transition table that a report must hold."""
    return [Place(cell.name, corner.name, arc.related, arc.output, kind)
            for corner in corners for cell in cells
            for arc in logic.arcs(cell.functions, cell.inputs) if arc.output_rises
            for kind in KINDS]


def verdict(share, picoseconds):
    """The verdict that a row's printed figures allow, or None when they sit on the bar."""
    limit_share, limit_ps = 100 * LIMIT_SHARE, LIMIT_SECONDS / 1e-12
    if share <= limit_share - ROUNDING or abs(picoseconds) <= limit_ps - ROUNDING:
        return "within"
    if share > limit_share + ROUNDING and abs(picoseconds) > limit_ps + ROUNDING:
        return "OVER"
    return None


def check(path, digest, pending, tables_expected):
    """Fail when the committed report is stale, incomplete or holds a miss that the pending list lacks."""
    path = Path(path)
    if not path.is_file():
        raise InterpolationError(f"{path}: no report; run make interpolation")
    text = path.read_text()
    found = FINGERPRINT.findall(text)
    if len(found) != 1:
        raise InterpolationError(f"{path}: expected one fingerprint line, found {len(found)}")
    if found[0] != digest:
        raise InterpolationError(f"{path}: measured sha256:{found[0][:12]}, but the netlists, index or "
                                 f"characteriser now give sha256:{digest[:12]}; run make interpolation")

    # read every table line
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if tuple(lines[:2]) != HEADER:
        raise InterpolationError(f"{path}: no table header")
    places, misses = [], set()
    for row in lines[2:]:
        match = ROW.match(row)
        if not match:
            raise InterpolationError(f"{path}: cannot read row '{row}'")
        name, corner, related, output, kind, share, picoseconds, _, _, said = match.groups()
        allowed = verdict(float(share), float(picoseconds))
        if allowed is not None and allowed != said:
            raise InterpolationError(f"{path}: row '{row}' says {said}, but its figures are {allowed}")
        places.append(Place(name, corner, related, output, kind))
        if said == "OVER":
            misses.add(name)

    # hold the rows to the tables of the cells
    if len(set(places)) != len(places):
        raise InterpolationError(f"{path}: a table appears twice")
    missing = [str(place) for place in tables_expected if place not in places]
    extra = [str(place) for place in places if place not in tables_expected]
    if missing or extra:
        raise InterpolationError(f"{path}: lacks {missing or 'nothing'} and has {extra or 'nothing'} beyond "
                                 f"the cells' tables; run make interpolation")
    unlisted = sorted(misses - listed(pending))
    if unlisted:
        raise InterpolationError(f"{path}: tables of {', '.join(unlisted)} miss the bar and no "
                                 f"release:interpolation row lists them")
    return len(places), sorted(misses)


def same_index(library, cell):
    """Fail when a Liberty holds another index than the characteriser's, such as a stale build."""
    wanted = (char.SLEWS, char.loads(cell.drive))
    for arc in logic.arcs(cell.functions, cell.inputs):
        found = grid(library, cell, arc)
        if any(len(have) != len(want) or not np.allclose(have, want, rtol=1e-5, atol=0)
               for have, want in zip(found, wanted)):
            raise InterpolationError(f"{library.path}: the index of {cell.name} is not the characteriser's; "
                                     f"run make lib")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Interpolation error at the centre of every table cell")
    char.cell_arguments(parser, "build/interpolation")
    parser.add_argument("--lib", default="build/lib", help="Liberty written by make lib")
    parser.add_argument("--report", help="write the worst centres and the fingerprint here")
    parser.add_argument("--check", help="simulate nothing; fail when this report is stale")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)

    chosen = char.corners(args.corners_file, args.corner)
    described = [char.describe(name, args.extracted, args.lef)[0] for name in args.cells]
    digest = fingerprint(described, chosen, args.corners_file)

    # compare the committed report with what it measured
    if args.check:
        rows, misses = check(args.check, digest, args.pending, expected(described, chosen))
        print(f"interpolation: {args.check} is current (sha256:{digest[:12]}), {rows} tables, "
              f"{len(misses)} listed misses")
        return [], []

    # plan the centres of every cell at every corner
    libraries = {corner: tables.read(Path(args.lib) / f"corvane_{corner.name}.lib") for corner in chosen}
    for library in libraries.values():
        for cell in described:
            same_index(library, cell)
    work = {(cell.name, corner): plan(cell, corner, libraries[corner]) for cell in described for corner in chosen}
    every = [job for arcs in work.values() for arc in arcs for job in arc]
    print(f"interpolation: {len(every)} ngspice runs on {args.jobs} workers", flush=True)
    results = char.run_all(every, args.work, max(1, args.jobs))

    # compare each table with its centres
    figures = []
    for corner in chosen:
        for cell in described:
            figures += compare(cell, corner, libraries[corner], work[cell.name, corner], results)
    if not figures:
        raise InterpolationError(f"no delay or transition table in {', '.join(args.cells)}")
    for where, figure in figures:
        print(line(where, figure))
    if args.report:
        char.write(args.report, report(figures, digest, "make interpolation"))
    over = [where for where, figure in figures if not figure.within]
    print(f"interpolation: {len(figures) - len(over)} of {len(figures)} tables within "
          f"{100 * LIMIT_SHARE:g} % or {LIMIT_SECONDS / 1e-12:g} ps of ngspice at every centre")
    return figures, over


if __name__ == "__main__":
    try:
        _, over = main()
    except (*char.ERRORS, InterpolationError, TablesError) as error:
        sys.exit(f"interpolation: {error}")
    sys.exit(1 if over else 0)
