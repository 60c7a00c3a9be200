"""Characterisation of Corvane cells into NLDM Liberty."""

import concurrent.futures
import os
import queue
import tomllib
from pathlib import Path

import numpy as np

from corvane.cells import CellError, description, macro_size, pin_directions
from corvane.char import bounds, index, jobs, liberty, logic, measure, spice

ROOT = Path(__file__).resolve().parents[2]
SLEWS = index.slews()
SUPPLIES = {"VDD": 1.0, "VSS": 0.0}
SOURCE = "corvane/char (python -m corvane.char) from the netlists of signoff extract"


class CharError(RuntimeError):
    pass


# errors that a command prints as one line before it exits
ERRORS = (CellError, CharError, bounds.BoundsError, logic.LogicError, measure.MeasureError, spice.SpiceError,
          liberty.LibertyError)


def corners(path, names):
    try:
        entries = {entry["name"]: entry for entry in tomllib.loads(Path(path).read_text())["corner"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"{path}: cannot read the corners ({error})") from None
    found = []
    for name in names:
        if name not in entries:
            raise CharError(f"{path}: no corner {name}")
        entry = entries[name]
        found.append(jobs.Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"])))
    return found


def loads(drive):
    return index.loads(drive)


def describe(folder_name, extracted, lef_folder):
    """The cell's pins, function, drive, netlist and area."""
    name = f"corvane_{folder_name}"
    folder = ROOT / "cells" / folder_name
    path = folder / f"{name}.toml"
    settings = description(path)
    ports, directions = pin_directions(folder / f"{name}.cdl", name)
    inputs = [port for port in ports if directions[port] == "INPUT"]
    outputs = [port for port in ports if directions[port] == "OUTPUT"]
    others = [port for port in ports if port not in inputs + outputs and port not in SUPPLIES]
    if others:
        raise CharError(f"{name}: ports {others} are neither inputs, outputs nor supplies")
    functions = {pin: logic.Function(text) for pin, text in settings.get("function", {}).items()}
    if sorted(functions) != sorted(outputs):
        raise CharError(f"{path}: functions for {sorted(functions)}, but the outputs are {sorted(outputs)}")
    cell = jobs.Cell(name, str(Path(extracted) / f"{name}.spice"), inputs, outputs,
                     {port: SUPPLIES[port] for port in ports if port in SUPPLIES},
                     float(settings.get("drive", 1)), functions)
    width, height = macro_size(Path(lef_folder) / f"{name}.lef", name)
    return cell, width * height


def plan(cell, corner):
    """Every ngspice process that one cell needs at one corner."""
    work = []
    if cell.inputs or cell.outputs:
        work.append(jobs.LeakageJob(cell, corner))
    for arc in logic.arcs(cell.functions, cell.inputs):
        for side, input_rises in arc.cases:
            work.append(jobs.TableJob(cell, corner, arc.output, arc.related, arc.output_rises, input_rises,
                                      side, SLEWS, loads(cell.drive)))
    return work


def run_all(work, folder, width):
    """Run every job in a pool, one run folder per worker; the first failure stops the lot."""
    folders = queue.Queue()
    for at in range(width):
        folders.put(spice.prepare(Path(folder) / f"worker{at}"))

    def one(job):
        place = folders.get()
        try:
            return job.run(place)
        finally:
            folders.put(place)

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=width) as pool:
        futures = {pool.submit(one, job): job for job in work}
        try:
            for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
                job = futures[future]
                results[job] = future.result()
                print(f"char: [{done}/{len(work)}] {job.stem}", flush=True)
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def pin_entry(cell, output, arcs, results):
    """Tables of one output pin, each point of each table from the side state that is greatest there."""
    entry = {"name": output, "function": cell.functions[output].text, "arcs": []}
    related_pins = sorted({arc.related for arc in arcs}, key=cell.inputs.index)
    for related in related_pins:
        timing = {}
        for arc in (arc for arc in arcs if arc.related == related):
            cases = [results[job] for job in arc]
            edge = "rise" if arc[0].output_rises else "fall"
            shape = cases[0]["delay"].shape
            chosen = {name: np.zeros(shape) for name in ("delay", "slew", "energy")}
            # Take each table from its own greatest state, not every table from the slowest delay: two
            # states of a21oi_1's B1 arc differ by 1 % in delay but 20 % in transition, and a transition
            # that follows the delay's state jumps wherever the delays cross.
            for point in np.ndindex(shape):
                for name in chosen:
                    worst = measure.slowest({at: case[name][point] for at, case in enumerate(cases)})
                    chosen[name][point] = cases[worst][name][point]
            timing[f"cell_{edge}"] = chosen["delay"]
            timing[f"{edge}_transition"] = chosen["slew"]
            timing[f"{edge}_power"] = chosen["energy"]
            timing["slews"], timing["loads"] = arc[0].slews, arc[0].loads
            timing["sense"] = arc.sense
        entry["arcs"].append({"related": related, **timing})
    return entry


class ArcRuns(list):
    """The table jobs of one arc, one per side state."""

    def __init__(self, arc, work):
        super().__init__(work)
        self.related, self.sense = arc.related, arc.sense


def assemble(cell, cell_area, corner, work, results):
    entry = {"name": cell.name, "area": cell_area}
    if not cell.inputs and not cell.outputs:
        entry["physical"] = True
        return entry
    leakage = [job for job in work if isinstance(job, jobs.LeakageJob)]
    entry["leakage"] = results[leakage[0]]
    tables = [job for job in work if isinstance(job, jobs.TableJob)]
    arcs = []
    for arc in logic.arcs(cell.functions, cell.inputs):
        runs = [job for job in tables if (job.output, job.related, job.output_rises) ==
                (arc.output, arc.related, arc.output_rises)]
        arcs.append(ArcRuns(arc, runs))
    entry["outputs"] = [pin_entry(cell, output, [arc for arc in arcs if arc[0].output == output], results)
                        for output in cell.outputs]
    entry["inputs"] = []
    for pin in cell.inputs:
        charges = {True: [], False: []}
        for job in tables:
            if job.related == pin:
                charges[job.input_rises].append(abs(results[job]["charge"][0, 0]) / corner.vdd)
        if not charges[True] or not charges[False]:
            raise CharError(f"{cell.name}: no arc measures the capacitance of {pin}")
        rise, fall = max(charges[True]), max(charges[False])
        entry["inputs"].append({"name": pin, "rise_capacitance": rise, "fall_capacitance": fall,
                                "capacitance": (rise + fall) / 2, "max_transition": SLEWS[-1]})
    for pin in entry["outputs"]:
        pin["max_capacitance"] = loads(cell.drive)[-1]
    return entry


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    spare = path.with_name(path.name + ".part")
    spare.write_text(text)
    spare.replace(path)
    print(f"wrote {path}")


def cell_arguments(parser, work):
    """Options shared by every command that simulates cells."""
    parser.add_argument("--corner", action="append", required=True, help="corner name, once for each")
    parser.add_argument("--corners-file", default="signoff/corvane_corners.limits.toml")
    parser.add_argument("--extracted", default="build/extracted", help="netlists from signoff extract")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--work", default=work, help="run folders")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("cells", nargs="+", help="cell folder names, such as inv_2")
