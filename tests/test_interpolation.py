"""Interpolation measure."""

import itertools
import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from corvane import tables
from corvane.char import __main__ as command
from corvane.char import characterise as char
from corvane.char import index, interpolation, jobs, liberty, logic, measure, spice
from corvane.char.interpolation import InterpolationError, Place, Worst
from corvane.tables import Table, TablesError

CASES = ROOT / "tests" / "cases"
CORNERS_FILE = ROOT / "signoff" / "corvane_corners.limits.toml"
CORNER = jobs.Corner("tt_1p20V_25C", "tt", 1.2, 25.0)
SUPPLIES = {"VDD": 1.0, "VSS": 0.0}
OHMS = 10e3
NANO, PICO, FEMTO = 1e-9, 1e-12, 1e-15
KINDS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
LIMIT = interpolation.LIMIT_SHARE

# the grid of interpolation_switch.lib, whose centres are 60 and 140 ps by 20 fF
SLEWS = (20e-12, 100e-12, 180e-12)
LOADS = (10e-15, 30e-15)
SWITCH = jobs.Cell("corvane_switch_inv", str(CASES / "switch_inverter.spice"), ["A"], ["Y"], SUPPLIES, 1.0,
                   {"Y": logic.Function("!A")})


def flat(slews, loads, seconds):
    """A table in seconds and farads with one value at every grid point."""
    return Table(list(slews), list(loads), [[seconds] * len(loads) for _ in slews])


def ln_rc(kind, load):
    """The switch inverter's ln 2 RC delay or ln 4 RC transition."""
    return (math.log(4) if kind.endswith("transition") else math.log(2)) * OHMS * load


@pytest.fixture
def small_index(monkeypatch):
    monkeypatch.setattr(char, "SLEWS", SLEWS)
    monkeypatch.setattr(char, "loads", lambda drive: tuple(drive * load for load in LOADS))


def centre_runs(name):
    library = tables.read(CASES / name)
    return library, interpolation.plan(SWITCH, CORNER, library)


def hand_results(arcs):
    """Run results of every centre job from the hand formulas, as ngspice would give them."""
    results = {}
    for arc in arcs:
        for job in arc:
            loads = np.array(job.loads)[np.newaxis, :].repeat(len(job.slews), axis=0)
            results[job] = {"delay": ln_rc("cell_rise", loads), "slew": ln_rc("rise_transition", loads),
                            "energy": np.zeros(loads.shape), "charge": np.zeros(loads.shape)}
    return results


# Bar

@pytest.mark.parametrize("share, error, score, within", [
    (0.051, 10e-12, 1.02, False),
    (0.049, 10e-12, 0.98, True),
    (0.50, 1.9e-12, 0.95, True),
    (0.50, 2.1e-12, 1.05, False),
], ids=["5.1 % and 10 ps", "4.9 % and 10 ps", "50 % and 1.9 ps", "50 % and 2.1 ps"])
@pytest.mark.parametrize("sign", [1, -1], ids=["table above", "table below"])
def test_centre_either_side_of_the_bar(share, error, score, within, sign):
    simulated = error / share
    table = flat((0.1e-9, 0.3e-9), (10e-15, 30e-15), simulated + sign * error)
    found = interpolation.worst(table, (0.2e-9,), (20e-15,), [[simulated]])
    print(f"{100 * share:g} % and {sign * error / PICO:+g} ps: score {found.score:.3f}, "
          f"{'within' if found.within else 'over'}")
    assert found.within == within
    assert found.score == pytest.approx(score, rel=0, abs=1e-6)
    assert 100 * found.share == pytest.approx(100 * share, rel=0, abs=1e-6)
    assert found.seconds / PICO == pytest.approx(sign * error / PICO, rel=0, abs=1e-6)


# Choice of the worst centre

@pytest.mark.parametrize("worse_first", [True, False], ids=["worse first", "worse last"])
@pytest.mark.parametrize("axis", ["slew", "load"])
def test_worst_follows_the_greater_error(axis, worse_first):
    # 100 ps everywhere in the table, and ngspice 8 ps below it at one centre and 3 ps at the other
    errors = (8e-12, 3e-12) if worse_first else (3e-12, 8e-12)
    simulated = [100e-12 - error for error in errors]
    if axis == "slew":
        slews, loads, centres = (0.1e-9, 0.3e-9, 0.5e-9), (10e-15, 30e-15), [(0.2e-9, 20e-15), (0.4e-9, 20e-15)]
        grid = [[value] for value in simulated]
    else:
        slews, loads, centres = (0.1e-9, 0.3e-9), (10e-15, 30e-15, 50e-15), [(0.2e-9, 20e-15), (0.2e-9, 40e-15)]
        grid = [simulated]
    found = interpolation.worst(flat(slews, loads, 100e-12), sorted({slew for slew, _ in centres}),
                                sorted({load for _, load in centres}), grid)
    slew, load = centres[errors.index(8e-12)]
    print(f"errors of {errors[0] / PICO:g} and {errors[1] / PICO:g} ps along {axis}: worst at "
          f"{found.slew / NANO:g} ns, {found.load / FEMTO:g} fF")
    assert found.slew / NANO == pytest.approx(slew / NANO, rel=0, abs=1e-9)
    assert found.load / FEMTO == pytest.approx(load / FEMTO, rel=0, abs=1e-9)
    assert found.seconds / PICO == pytest.approx(8.0, rel=0, abs=1e-6)
    assert found.simulated / PICO == pytest.approx(92.0, rel=0, abs=1e-6)
    assert found.score == pytest.approx(8 / 92 / 0.05, rel=0, abs=1e-6)


@pytest.mark.parametrize("large_first", [True, False], ids=["large error first", "large error last"])
def test_worst_is_the_greater_score_not_the_greater_error(large_first):
    # 30 ps on 1000 ps is 3 % (score 0.6), and 3 ps on 30 ps is 10 % and 1.5 times 2 ps (score 1.5)
    rows = [[2027e-12] * 2, [33e-12] * 2, [33e-12] * 2]
    simulated = [[1000e-12], [30e-12]]
    if not large_first:
        rows, simulated = rows[::-1], simulated[::-1]
    found = interpolation.worst(Table([0.1e-9, 0.3e-9, 0.5e-9], [10e-15, 30e-15], rows),
                                (0.2e-9, 0.4e-9), (20e-15,), simulated)
    print(f"30 ps at 3 % against 3 ps at 10 %: worst {found.seconds / PICO:+.2f} ps, score {found.score:.2f}")
    assert found.slew / NANO == pytest.approx(0.4 if large_first else 0.2, rel=0, abs=1e-9)
    assert found.seconds / PICO == pytest.approx(3.0, rel=0, abs=1e-6)
    assert found.score == pytest.approx(1.5, rel=0, abs=1e-6)
    assert not found.within


# Hand calculation

def test_curved_table_matches_the_hand_calculation():
    # d = 50 ps + s^2 / 1 ns + 1 kohm * l on a 4 by 3 grid. A slew step h = 0.2 ns puts the bilinear value
    # h^2 / 4 / 1 ns = 10 ps above d at every centre, 10 of 110 ps at 0.2 ns and 20 fF, 10 of 230 ps at
    # 0.4 ns and 20 fF, and less elsewhere.
    def delay(slew, load):
        return 50e-12 + slew ** 2 / 1e-9 + 1e3 * load

    slews, loads = (0.1e-9, 0.3e-9, 0.5e-9, 0.7e-9), (10e-15, 30e-15, 50e-15)
    table = Table(list(slews), list(loads), [[delay(slew, load) for load in loads] for slew in slews])
    centre_slews, centre_loads = index.centres(slews), index.centres(loads)
    simulated = [[delay(slew, load) for load in centre_loads] for slew in centre_slews]
    found = interpolation.worst(table, centre_slews, centre_loads, simulated)
    print(f"curved table: worst {100 * found.share:.2f} % ({found.seconds / PICO:+.2f} ps) at "
          f"{found.slew / NANO:g} ns, {found.load / FEMTO:g} fF")
    assert found.slew / NANO == pytest.approx(0.2, rel=0, abs=1e-9)
    assert found.load / FEMTO == pytest.approx(20.0, rel=0, abs=1e-9)
    assert found.seconds / PICO == pytest.approx(10.0, rel=0, abs=1e-6)
    assert found.table / PICO == pytest.approx(120.0, rel=0, abs=1e-6)
    assert found.simulated / PICO == pytest.approx(110.0, rel=0, abs=1e-6)
    assert 100 * found.share == pytest.approx(9.0909, rel=0, abs=1e-4)
    assert found.score == pytest.approx(1.81818, rel=0, abs=1e-5)
    assert not found.within

    # measure the second slew centre on its own
    second = interpolation.worst(table, (0.4e-9,), (20e-15,), [[delay(0.4e-9, 20e-15)]])
    print(f"  and {100 * second.share:.2f} % ({second.seconds / PICO:+.2f} ps) at 0.4 ns, 20 fF")
    assert second.seconds / PICO == pytest.approx(10.0, rel=0, abs=1e-6)
    assert 100 * second.share == pytest.approx(4.3478, rel=0, abs=1e-4)
    assert second.within


# Missing, garbled and non-finite inputs

def test_missing_wrdata_fails(tmp_path, monkeypatch, small_index):
    print("ngspice runs every centre deck and writes no data")

    def silent(folder, stem, deck):
        (folder / f"{stem}.sp").write_text(deck)
        return ""

    _, arcs = centre_runs("interpolation_switch.lib")
    monkeypatch.setattr(spice, "run", silent)
    with pytest.raises(measure.MeasureError, match="wrote no data"):
        char.run_all([job for arc in arcs for job in arc], tmp_path, 1)


def test_garbled_wrdata_fails(tmp_path, monkeypatch, small_index):
    print("ngspice writes a number it cannot have meant for every centre")

    def garbled(folder, stem, deck):
        for line in deck.splitlines():
            if line.startswith("wrdata "):
                shutil.copy(CASES / "interpolation_wrdata_garbled.txt", folder / line.split()[1])
        return ""

    _, arcs = centre_runs("interpolation_switch.lib")
    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(measure.MeasureError, match="not a number"):
        char.run_all([job for arc in arcs for job in arc], tmp_path, 1)


def test_missing_table_fails(small_index):
    print("a Liberty without the fall_transition table of A to Y")
    with pytest.raises((InterpolationError, TablesError), match="fall_transition"):
        centre_runs("interpolation_no_fall_transition.lib")

    # compare runs planned on the whole Liberty with the one that lacks the table
    _, arcs = centre_runs("interpolation_switch.lib")
    cut = tables.read(CASES / "interpolation_no_fall_transition.lib")
    with pytest.raises((InterpolationError, TablesError), match="fall_transition"):
        interpolation.compare(SWITCH, CORNER, cut, arcs, hand_results(arcs))


def test_not_finite_simulated_value_fails():
    print("NaN at one centre")
    table = flat((0.1e-9, 0.3e-9, 0.5e-9), (10e-15, 30e-15), 100e-12)
    with pytest.raises(InterpolationError, match="no finite value"):
        interpolation.worst(table, (0.2e-9, 0.4e-9), (20e-15,), [[100e-12], [math.nan]])


def test_not_finite_table_value_fails():
    print("inf at one grid point of the table")
    table = flat((0.1e-9, 0.3e-9, 0.5e-9), (10e-15, 30e-15), 100e-12)
    table.values[2][1] = math.inf
    with pytest.raises(InterpolationError, match="no finite value"):
        interpolation.worst(table, (0.2e-9, 0.4e-9), (20e-15,), [[100e-12], [100e-12]])


def test_not_finite_result_fails_in_compare(small_index):
    print("a centre run with NaN for one transition")
    library, arcs = centre_runs("interpolation_switch.lib")
    results = hand_results(arcs)
    results[arcs[0][0]]["slew"][1, 0] = math.nan
    with pytest.raises(InterpolationError, match="no finite value"):
        interpolation.compare(SWITCH, CORNER, library, arcs, results)


# Fingerprint and check

def four_tables():
    """The worst centres of inv_2 at tt, with cell_rise 10 ps above ngspice at 9.09 % and over the bar."""
    figures = []
    for kind in KINDS:
        where = Place("corvane_inv_2", "tt_1p20V_25C", "A", "Y", kind)
        if kind == "cell_rise":
            figures.append((where, Worst(1.81818, 10 / 110, 10e-12, 0.2e-9, 20e-15, 120e-12, 110e-12)))
        else:
            figures.append((where, Worst(0.5, 0.01, 1e-12, 0.2e-9, 20e-15, 101e-12, 100e-12)))
    return figures


@pytest.fixture
def measured(tmp_path):
    """Copied inputs of inv_2 at tt, a current report of them with one OVER row, and a pending list."""
    extracted = tmp_path / "extracted"
    extracted.mkdir()

    # stand the switch inverter in for the extracted inv_2, because only its bytes are fingerprinted
    shutil.copy(CASES / "switch_inverter.spice", extracted / "corvane_inv_2.spice")
    cell, _ = char.describe("inv_2", extracted, ROOT / "lef")
    digest = interpolation.fingerprint([cell], char.corners(CORNERS_FILE, ["tt_1p20V_25C"]), CORNERS_FILE)

    report = tmp_path / "interpolation.md"
    report.write_text(interpolation.report(four_tables(), digest, "make interpolation"))
    pending = tmp_path / "pending"
    pending.write_text("release:interpolation:corvane_inv_2   cell_rise misses the bar\n")
    return {"extracted": extracted, "report": report, "pending": pending, "digest": digest}


def checked(measured):
    return interpolation.main(["--corner", "tt_1p20V_25C", "--corners-file", str(CORNERS_FILE),
                               "--extracted", str(measured["extracted"]), "--lef", str(ROOT / "lef"),
                               "--check", str(measured["report"]), "--pending", str(measured["pending"]),
                               "inv_2"])


def rewrite(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{path}: '{old}' is not there exactly once"
    path.write_text(text.replace(old, new))


def test_current_report_passes(measured):
    assert checked(measured) == ([], [])
    cell, _ = char.describe("inv_2", measured["extracted"], ROOT / "lef")
    tables = interpolation.expected([cell], char.corners(CORNERS_FILE, ["tt_1p20V_25C"]))
    found = interpolation.check(measured["report"], measured["digest"], measured["pending"], tables)
    print(f"current report: {found[0]} tables, misses {found[1]}")
    assert found == (4, ["corvane_inv_2"])


def test_changed_netlist_makes_the_report_stale(measured):
    netlist = measured["extracted"] / "corvane_inv_2.spice"
    data = netlist.read_bytes()
    at = data.index(b"ron=10k")
    netlist.write_bytes(data[:at + 4] + b"2" + data[at + 5:])
    print(f"one byte of the netlist changed: {data[at:at + 7].decode()} to "
          f"{netlist.read_bytes()[at:at + 7].decode()}")
    with pytest.raises(InterpolationError, match="run make interpolation"):
        checked(measured)


def test_changed_index_makes_the_report_stale(measured, small_index):
    print(f"the characteriser's index changed to {len(SLEWS)} slews by {len(LOADS)} loads after the report")
    with pytest.raises(InterpolationError, match="run make interpolation"):
        checked(measured)


def test_missing_report_fails(measured):
    print("no report")
    measured["report"].unlink()
    with pytest.raises(InterpolationError, match="no report"):
        checked(measured)


def test_report_without_fingerprint_fails(measured):
    print("a report with its fingerprint line removed")
    rewrite(measured["report"], f"Fingerprint: `sha256:{measured['digest']}`\n", "")
    with pytest.raises(InterpolationError, match="fingerprint"):
        checked(measured)


def test_row_with_an_unknown_verdict_fails(measured):
    print("a row whose verdict is misspelt")
    rewrite(measured["report"], "| OVER |", "| OVRE |")
    with pytest.raises(InterpolationError, match="cannot read row"):
        checked(measured)


def test_row_without_its_cell_quoted_fails(measured):
    print("the OVER row with its cell name out of backticks, and nothing listed in pending")
    assert checked(measured) == ([], [])
    rewrite(measured["report"], "| `corvane_inv_2` | tt_1p20V_25C | A to Y | cell_rise |",
            "| corvane_inv_2 | tt_1p20V_25C | A to Y | cell_rise |")
    measured["pending"].write_text("")
    with pytest.raises(InterpolationError):
        checked(measured)


def test_row_whose_verdict_contradicts_its_figures_fails(measured):
    print("9.09 % and +10.00 ps marked within, and nothing listed in pending")
    assert checked(measured) == ([], [])
    rewrite(measured["report"], "| OVER |", "| within |")
    measured["pending"].write_text("")
    with pytest.raises(InterpolationError):
        checked(measured)


def test_report_missing_a_table_fails(measured):
    print("a report that lacks the fall_transition row")
    assert checked(measured) == ([], [])
    report = measured["report"]
    report.write_text("".join(line for line in report.read_text().splitlines(keepends=True)
                              if "| fall_transition |" not in line))
    with pytest.raises(InterpolationError):
        checked(measured)


@pytest.mark.parametrize("pending, listed", [
    ("release:interpolation:corvane_inv_2   cell_rise misses the bar\n", True),
    ("", False),
    ("release:interpolation:corvane_tap   another cell\n", False),
    ("release:risk:corvane_inv_2   another key\n", False),
], ids=["listed", "empty", "another cell", "another key"])
def test_over_row_needs_a_pending_row(measured, pending, listed):
    print(f"OVER row for corvane_inv_2 with pending '{pending.strip()}'")
    measured["pending"].write_text(pending)
    if listed:
        assert checked(measured) == ([], [])
    else:
        with pytest.raises(InterpolationError, match="corvane_inv_2 miss the bar"):
            checked(measured)


def test_missing_pending_list_fails(measured):
    print("no pending list")
    measured["pending"].unlink()
    with pytest.raises(InterpolationError, match="no pending list"):
        checked(measured)


# End to end

def test_switch_inverter_centres_against_ln_rc(tmp_path, small_index):
    # The ideal switch inverter's delay is ln 2 RC and its transition ln 4 RC whatever the slew, straight in
    # the load, so every table meets ngspice at its centres and the worst is small.
    print("characterising the ideal switch inverter on a 3 by 2 grid, then simulating its centres")
    work = char.plan(SWITCH, CORNER)
    entry = char.assemble(SWITCH, 1.0, CORNER, work, char.run_all(work, tmp_path / "char", 2))
    path = tmp_path / "corvane_switch_tt_1p20V_25C.lib"
    path.write_text(liberty.library("corvane_switch_tt_1p20V_25C", CORNER, char.SLEWS, char.loads(1), [entry],
                                    "tests/test_interpolation.py"))
    library = tables.read(path)

    # measure the centres as the module does
    arcs = interpolation.plan(SWITCH, CORNER, library)
    results = char.run_all([job for arc in arcs for job in arc], tmp_path / "centres", 2)
    figures = interpolation.compare(SWITCH, CORNER, library, arcs, results)
    assert [where.kind for where, _ in figures] == list(KINDS)

    # score every centre again, then run the worst on its own and compare it with ln RC
    for where, found in figures:
        print(f"  {interpolation.line(where, found)}")
        rises = where.kind in ("cell_rise", "rise_transition")
        quantity = "slew" if where.kind.endswith("transition") else "delay"
        table = interpolation.in_seconds(library, tables.table(library, SWITCH.name, "Y", "A", where.kind))
        job = next(job for arc in arcs for job in arc if job.output_rises == rises)
        scores = []
        for (row, slew), (column, load) in itertools.product(enumerate(job.slews), enumerate(job.loads)):
            error = abs(tables.at(table, slew, load) - results[job][quantity][row, column])
            scores.append(min(error / results[job][quantity][row, column] / 0.05, error / 2e-12))
        assert found.score == pytest.approx(max(scores), rel=0, abs=1e-9)

        alone = jobs.TableJob(SWITCH, CORNER, "Y", "A", rises, not rises, (), (found.slew,), (found.load,))
        again = alone.run(spice.prepare(tmp_path / where.kind))[quantity][0, 0]
        expected = ln_rc(where.kind, 20e-15)
        assert found.slew / PICO in (pytest.approx(60.0, rel=0, abs=1e-6), pytest.approx(140.0, rel=0, abs=1e-6))
        assert found.load / FEMTO == pytest.approx(20.0, rel=0, abs=1e-6)
        assert found.simulated / PICO == pytest.approx(again / PICO, rel=0, abs=0.01)
        assert found.simulated / PICO == pytest.approx(expected / PICO, rel=0, abs=0.01 * expected / PICO)
        assert found.table / PICO == pytest.approx(expected / PICO, rel=0, abs=0.01 * expected / PICO)
        assert found.seconds / PICO == pytest.approx((found.table - again) / PICO, rel=0, abs=0.01)
        assert abs(found.seconds) / PICO < 1.0
        assert found.within


def test_row_twice_fails(measured):
    print("a report with its cell_fall row written twice")
    report = measured["report"]
    lines = report.read_text().splitlines(keepends=True)
    row = next(line for line in lines if "| cell_fall |" in line)
    report.write_text("".join(lines) + row)
    with pytest.raises(InterpolationError, match="appears twice"):
        checked(measured)


def test_row_of_another_cell_fails(measured):
    print("a report with an extra row for an arc that inv_2 lacks")
    report = measured["report"]
    row = next(line for line in report.read_text().splitlines(keepends=True) if "| cell_fall |" in line)
    report.write_text(report.read_text() + row.replace("A to Y", "B to Y"))
    with pytest.raises(InterpolationError, match="beyond"):
        checked(measured)


@pytest.mark.parametrize("share, picoseconds, allowed", [
    (5.01, 10.0, "OVER"), (4.99, 10.0, "within"), (5.00, 10.0, None),
    (50.0, 2.01, "OVER"), (50.0, 1.99, "within"), (50.0, -2.01, "OVER"), (50.0, 2.00, None),
], ids=["share past", "share inside", "share on the bar", "error past", "error inside", "error past below",
        "error on the bar"])
def test_printed_figures_decide_the_verdict(share, picoseconds, allowed):
    assert interpolation.verdict(share, picoseconds) == allowed
    print(f"{share} % and {picoseconds:+} ps allow {allowed or 'either verdict'}")


def test_changed_corners_file_makes_the_report_stale(measured, tmp_path):
    print("the same corners with one more comment line in their file")
    corners = tmp_path / "corners.toml"
    corners.write_text(CORNERS_FILE.read_text() + "# another line\n")
    cell, _ = char.describe("inv_2", measured["extracted"], ROOT / "lef")
    chosen = char.corners(CORNERS_FILE, ["tt_1p20V_25C"])
    assert interpolation.fingerprint([cell], chosen, CORNERS_FILE) == measured["digest"]
    assert interpolation.fingerprint([cell], chosen, corners) != measured["digest"]


@pytest.mark.parametrize("path, same", [
    (ROOT / "lib" / "corvane_tt_1p20V_25C.lib", True),
    (CASES / "tables_case.lib", False),
], ids=["committed 11 by 11", "kit's 7 by 7"])
def test_liberty_on_another_index_is_refused(path, same):
    print(f"inv_2 tables of {path.name} against the characteriser's index")
    cell, _ = char.describe("inv_2", ROOT / "build" / "extracted", ROOT / "lef")
    library = tables.read(path)
    if same:
        interpolation.same_index(library, cell)
    else:
        with pytest.raises(InterpolationError, match="not the characteriser's"):
            interpolation.same_index(library, cell)


@pytest.mark.parametrize("corner_name", ["tt_1p20V_25C", "ss_1p08V_125C"])
def test_inv_2_between_grid_points_at_light_load(corner_name, tmp_path):
    # the points where the kit's 7 by 7 index read inv_2's delays 8 to 18 % fast
    points = ((0.2e-9, 6.96e-15), (0.05e-9, 5e-15), (0.0966e-9, 20e-15))
    corner = char.corners(CORNERS_FILE, [corner_name])[0]
    cell, _ = char.describe("inv_2", ROOT / "build" / "extracted", ROOT / "lef")
    library = tables.read(ROOT / "lib" / f"corvane_{corner_name}.lib")
    folder = spice.prepare(tmp_path)
    for output_rises, kind in ((True, "cell_rise"), (False, "cell_fall")):
        table = interpolation.in_seconds(library, tables.table(library, cell.name, "Y", "A", kind))
        job = jobs.TableJob(cell, corner, "Y", "A", output_rises, not output_rises, (),
                            tuple(slew for slew, _ in points), tuple(load for _, load in points))
        simulated = job.run(folder)["delay"]
        for at, (slew, load) in enumerate(points):
            ratio = tables.at(table, slew, load) / simulated[at, at]
            print(f"{corner_name} {kind} at {slew / NANO:.4g} ns, {load / FEMTO:.3g} fF: table / ngspice {ratio:.4f}")
            assert ratio == pytest.approx(1.0, rel=0, abs=LIMIT)


# Verdicts read in order

@pytest.mark.parametrize("share, error, said", [
    (0.03, 10e-12, "within"),
    (0.10, 3e-12, "OVER"),
], ids=["3 % and +10 ps", "10 % and +3 ps"])
def test_check_reads_share_and_error_in_order(measured, share, error, said):
    # each row meets one figure of the bar and misses the other, so swapped figures give the other verdict
    figures = four_tables()
    where, _ = figures[0]
    simulated = error / share
    figures[0] = (where, Worst(min(share / LIMIT, error / 2e-12), share, error, 0.2e-9, 20e-15, simulated + error,
                               simulated))
    measured["report"].write_text(interpolation.report(figures, measured["digest"], "make interpolation"))
    row = next(line for line in measured["report"].read_text().splitlines() if "| cell_rise |" in line)
    print(f"report row: {row}")
    assert row.endswith(f"| {100 * share:.2f} | {error / PICO:+.2f} | 0.2 | 20 | {said} |")
    assert checked(measured) == ([], [])
    cell, _ = char.describe("inv_2", measured["extracted"], ROOT / "lef")
    expected = interpolation.expected([cell], char.corners(CORNERS_FILE, ["tt_1p20V_25C"]))
    found = interpolation.check(measured["report"], measured["digest"], measured["pending"], expected)
    assert found == (4, ["corvane_inv_2"] if said == "OVER" else [])


# Report written by make interpolation

def measure_arguments(tmp_path, extracted):
    return ["--corner", "tt_1p20V_25C", "--corners-file", str(CORNERS_FILE), "--extracted", str(extracted),
            "--lef", str(ROOT / "lef"), "--work", str(tmp_path / "centres"), "--jobs", "2"]


def test_measure_writes_a_report_that_check_accepts(tmp_path, small_index):
    print("characterising the switch inverter as corvane_inv_2 on a 3 by 2 grid, then measuring its centres")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(CASES / "interpolation_switch_inv_2.spice", extracted / "corvane_inv_2.spice")
    command.main(["--corner", "tt_1p20V_25C", "--corners-file", str(CORNERS_FILE), "--extracted", str(extracted),
                  "--lef", str(ROOT / "lef"), "--work", str(tmp_path / "char"), "--out", str(tmp_path / "lib"),
                  "--jobs", "2", "inv_2"])

    # measure and write the report
    report = tmp_path / "interpolation.md"
    figures, over = interpolation.main([*measure_arguments(tmp_path, extracted), "--lib", str(tmp_path / "lib"),
                                        "--report", str(report), "inv_2"])
    assert over == []
    rows = [line for line in report.read_text().splitlines() if line.startswith("| `")]
    assert len(rows) == len(figures) == len(KINDS)

    # compare each row with its figures, and both with ln 2 RC and ln 4 RC of 5 kohm and the centre's 40 fF
    for row, (where, figure), kind in zip(rows, figures, KINDS):
        print(f"  {row}")
        assert where.kind == kind
        words = [word.strip() for word in row.strip("|").split("|")]
        assert words[:4] == ["`corvane_inv_2`", "tt_1p20V_25C", "A to Y", kind]
        share, picoseconds, slew, load = (float(word) for word in words[4:8])
        hand = (math.log(4) if kind.endswith("transition") else math.log(2)) * 5e3 * 40e-15 / PICO
        assert figure.table / PICO == pytest.approx(hand, rel=0, abs=0.01 * hand)
        assert figure.simulated / PICO == pytest.approx(hand, rel=0, abs=0.01 * hand)
        assert share == pytest.approx(100 * figure.share, rel=0, abs=0.005)
        assert share < 1.0
        assert picoseconds == pytest.approx(figure.seconds / PICO, rel=0, abs=0.005)
        assert abs(picoseconds) < 0.01 * hand
        assert slew in (pytest.approx(0.06, rel=0, abs=1e-9), pytest.approx(0.14, rel=0, abs=1e-9))
        assert slew == pytest.approx(figure.slew / NANO, rel=0, abs=1e-9)
        assert load == pytest.approx(40.0, rel=0, abs=1e-9)
        assert words[8] == "within"

    # check the report just written
    pending = tmp_path / "pending"
    pending.write_text("")
    assert interpolation.main([*measure_arguments(tmp_path, extracted), "--check", str(report),
                               "--pending", str(pending), "inv_2"]) == ([], [])


# Missing netlists and missing tables

@pytest.mark.parametrize("checking", [False, True], ids=["make interpolation", "make interpolation-check"])
def test_missing_netlist_fails_the_measure(tmp_path, checking):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    print(f"{'checking' if checking else 'measuring'} inv_2 with no netlist in {extracted}")
    report = tmp_path / "report.md"
    last = ["--check", str(ROOT / "doc" / "interpolation.md")] if checking else ["--report", str(report)]
    netlist = re.escape(str(extracted / "corvane_inv_2.spice"))
    with pytest.raises(InterpolationError, match=rf"^{netlist}: no extracted netlist; run make extract first$"):
        interpolation.main([*measure_arguments(tmp_path, extracted), "--lib", str(ROOT / "lib"), *last, "inv_2"])
    assert not report.exists()


def test_missing_netlist_ends_the_command_with_its_message(tmp_path):
    print("python -m corvane.char.interpolation --check with no extracted netlist")
    result = subprocess.run([sys.executable, "-m", "corvane.char.interpolation",
                             *measure_arguments(tmp_path, tmp_path), "--check", "doc/interpolation.md", "inv_2"],
                            cwd=ROOT, capture_output=True, text=True)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert result.stderr == f"interpolation: {tmp_path / 'corvane_inv_2.spice'}: no extracted netlist; " \
                            "run make extract first\n"


def test_cells_without_tables_write_no_report(tmp_path):
    print("measuring the tap alone, which has no delay or transition table")
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(CASES / "interpolation_tap.spice", extracted / "corvane_tap.spice")
    report = tmp_path / "report.md"
    with pytest.raises(InterpolationError, match="no delay or transition table in tap"):
        interpolation.main([*measure_arguments(tmp_path, extracted), "--lib", str(ROOT / "lib"),
                            "--report", str(report), "tap"])
    assert not report.exists()
