"""Slew and load bounds of the characteriser and the interpolation measure."""

import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from corvane.char import __main__ as command
from corvane.char import characterise as char
from corvane.char import index, interpolation, jobs, liberty, logic, spice
from corvane.char.bounds import BoundsError

CASES = ROOT / "tests" / "cases"
CORNERS_FILE = ROOT / "signoff" / "corvane_corners.limits.toml"
CORNER = jobs.Corner("tt_1p20V_25C", "tt", 1.2, 25.0)
SUPPLIES = {"VDD": 1.0, "VSS": 0.0}
NANO, PICO = 1e-9, 1e-12

# the kit's slew range, and 0.3 pF per unit of drive at drive 8
FASTEST, SLOWEST, HEAVIEST = 0.0186e-9, 2.5074e-9, 2.4e-12


# the ideal switch inverter as a drive-8 cell, whose index reaches every bound
SWITCH_8 = jobs.Cell("corvane_switch_inv", str(CASES / "switch_inverter.spice"), ["A"], ["Y"], SUPPLIES, 8.0,
                     {"Y": logic.Function("!A")})


def table_job(slews, loads):
    return jobs.TableJob(SWITCH_8, CORNER, "Y", "A", True, False, (), slews, loads)


@pytest.fixture
def no_ngspice(monkeypatch):
    def refuse(folder, stem, deck):
        pytest.fail(f"ngspice was asked to run {stem}")

    monkeypatch.setattr(spice, "run", refuse)


@pytest.mark.parametrize("slews, loads, refused", [
    ((0.99 * FASTEST,), (1e-15,), r"slew 1\.8414e-11 s is below the fastest bound of 1\.86e-11 s"),
    ((1.01 * SLOWEST,), (1e-15,), r"slew 2\.53247e-09 s is above the slowest bound of 2\.5074e-09 s"),
    ((0.3294e-9,), (1.01 * HEAVIEST,), r"load 2\.424e-12 F is above the heaviest bound of 2\.4e-12 F"),
    ((0.3294e-9,), (0.0,), r"load 0 F is not above the bound of 0 F"),
    ((0.3294e-9,), (-1e-15,), r"load -1e-15 F is not above the bound of 0 F"),
], ids=["1 % faster than the fastest", "1 % slower than the slowest", "1 % above the heaviest", "zero load",
        "negative load"])
def test_out_of_bounds_refused_before_ngspice(tmp_path, no_ngspice, slews, loads, refused):
    print(f"table job at slews {slews} s and loads {loads} F")
    with pytest.raises(BoundsError, match=rf"^corvane_switch_inv_tt_1p20V_25C_Af_Yr: {refused}$") as caught:
        char.run_all([table_job(slews, loads)], tmp_path, 1)
    print(f"refused: {caught.value}")


def test_values_on_the_bounds_are_accepted():
    print(f"slews {FASTEST} and {SLOWEST} s, loads up to {HEAVIEST} F")
    job = table_job((FASTEST, SLOWEST), (1e-18, HEAVIEST))
    assert job.slews == (FASTEST, SLOWEST)

    # plan the drive-8 inverter
    tables = [job for job in char.plan(SWITCH_8, CORNER) if isinstance(job, jobs.TableJob)]
    assert len(tables) == 2
    for job in tables:
        assert job.slews[0] / NANO == pytest.approx(0.0186, rel=0, abs=1e-12)
        assert job.slews[-1] / NANO == pytest.approx(2.5074, rel=0, abs=1e-12)
        assert job.loads[-1] / PICO == pytest.approx(2.4, rel=0, abs=1e-12)


def library_on_index(path, cell):
    """Liberty of a cell on the characteriser's index as it stands, with made-up values in every table."""
    slews, loads = char.SLEWS, char.loads(cell.drive)
    shape = (len(slews), len(loads))
    arc = {"related": "A", "sense": "negative_unate", "slews": slews, "loads": loads}
    for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        arc[kind] = np.full(shape, 100e-12)
    for kind in ("rise_power", "fall_power"):
        arc[kind] = np.full(shape, 1e-15)
    entry = {"name": cell.name, "area": 10.4832, "leakage": [({"A": 0}, 50e-12), ({"A": 1}, 50e-12)],
             "inputs": [{"name": "A", "capacitance": 4e-15, "rise_capacitance": 4e-15, "fall_capacitance": 4e-15,
                         "max_transition": slews[-1]}],
             "outputs": [{"name": "Y", "function": "!A", "max_capacitance": loads[-1], "arcs": [arc]}]}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.library(path.stem, CORNER, slews, char.loads(1), [entry], "tests/test_char_bounds.py"))


def test_index_with_a_wrong_exponent_is_refused(tmp_path, monkeypatch, no_ngspice):
    monkeypatch.setattr(index, "HEAVIEST", 0.3e12)
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(CASES / "interpolation_switch_inv_2.spice", extracted / "corvane_inv_2.spice")
    cell, _ = char.describe("inv_2", extracted, ROOT / "lef")
    print(f"index with 0.3e12 F per unit of drive: inv_2 loads up to {char.loads(cell.drive)[-1]:g} F")
    assert char.loads(cell.drive)[-1] == pytest.approx(6e11, rel=1e-12, abs=0)
    refused = r"corvane_inv_2_tt_1p20V_25C_A[rf]_Y[rf]: load \S+ F is above the heaviest bound of 2\.4e-12 F"

    # characterise
    with pytest.raises(BoundsError, match=refused):
        char.plan(cell, CORNER)
    arguments = ["--corner", "tt_1p20V_25C", "--corners-file", str(CORNERS_FILE), "--extracted", str(extracted),
                 "--lef", str(ROOT / "lef"), "--jobs", "1"]
    with pytest.raises(BoundsError, match=refused) as caught:
        command.main([*arguments, "--work", str(tmp_path / "char"), "--out", str(tmp_path / "lib"), "inv_2"])
    print(f"characteriser: {caught.value}")
    assert not (tmp_path / "lib" / "corvane_tt_1p20V_25C.lib").exists()

    # measure the centres of a Liberty on the same index
    library_on_index(tmp_path / "huge" / "corvane_tt_1p20V_25C.lib", cell)
    report = tmp_path / "report.md"
    with pytest.raises(BoundsError, match=refused) as caught:
        interpolation.main([*arguments, "--work", str(tmp_path / "centres"), "--lib", str(tmp_path / "huge"),
                            "--report", str(report), "inv_2"])
    print(f"measure: {caught.value}")
    assert not report.exists()


def test_bound_ends_the_command_with_its_message(tmp_path):
    print("python -m corvane.char on an index of 0.3e12 F per unit of drive")
    script = ("import runpy; from corvane.char import index; index.HEAVIEST = 0.3e12; "
              "runpy.run_module('corvane.char', run_name='__main__')")
    result = subprocess.run([sys.executable, "-c", script, "--corner", "tt_1p20V_25C", "--lef", str(ROOT / "lef"),
                             "--extracted", str(tmp_path), "--work", str(tmp_path / "work"),
                             "--out", str(tmp_path / "lib"), "--jobs", "1", "inv_2"],
                            cwd=ROOT, capture_output=True, text=True)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1
    assert re.fullmatch(r"char: corvane_inv_2_tt_1p20V_25C_Af_Yr: load \S+ F is above the heaviest bound of "
                        r"2\.4e-12 F\n", result.stderr)
