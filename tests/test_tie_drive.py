"""Tie cell drive bench."""

import math
import os
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT
from corvane.char import characterise as char
from corvane.char import measure, spice, tie_drive
from corvane.char.tie_drive import TieError

CASES = ROOT / "tests" / "cases"
CORNERS_FILE = ROOT / "signoff" / "corvane_corners.limits.toml"
CORNERS = ("tt_1p20V_25C", "ss_1p08V_125C")
VDD = {"tt_1p20V_25C": 1.2, "ss_1p08V_125C": 1.08}
STAND_INS = {"tiehi": "tie_drive_tiehi_2k.spice", "tielo": "tie_drive_tielo_3k.spice"}
OHMS = {"corvane_tiehi": 2000.0, "corvane_tielo": 3000.0}
RAILS = {"corvane_tiehi": "VDD", "corvane_tielo": "VSS"}


@pytest.fixture
def place(tmp_path, monkeypatch):
    """A work folder with cells/ and build/extracted/ of the two stand-ins, made the current folder."""
    for name in STAND_INS:
        folder = tmp_path / "cells" / name
        folder.mkdir(parents=True)
        shutil.copy(CASES / f"tie_drive_{name}.toml", folder / f"corvane_{name}.toml")
        shutil.copy(CASES / f"tie_drive_{name}.cdl", folder / f"corvane_{name}.cdl")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    for name, netlist in STAND_INS.items():
        use_netlist(tmp_path, name, netlist)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def use_netlist(root, name, netlist):
    shutil.copy(CASES / netlist, root / "build" / "extracted" / f"corvane_{name}.spice")


def arguments(*mode, corners=CORNERS, names=tuple(STAND_INS)):
    return [*(f"--corner={corner}" for corner in corners), f"--corners-file={CORNERS_FILE}", "--jobs=2", *mode,
            *names]


def command(root, *argv):
    """Run the bench as its own process, as make does."""
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "corvane.char.tie_drive", *argv], cwd=root, env=environment,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)


def test_report_of_two_resistors(place):
    print("2 kohm from L_HI to VDD and 3 kohm from L_LO to VSS at two corners")
    figures = tie_drive.main(arguments("--report=ties.toml"))
    report = place / "ties.toml"

    # the report is the hand-written one, byte for byte, and no .part is left
    assert report.read_text() == (CASES / "tie_drive_report.toml").read_text()
    assert not (place / "ties.toml.part").exists()

    # every figure holds to the hand calculation
    tables = tomllib.loads(report.read_text())
    assert sorted(figures) == sorted((cell, corner) for cell in OHMS for corner in CORNERS)
    for (cell, corner), entry in figures.items():
        written = tables[cell][corner]
        rail_volts = VDD[corner] if RAILS[cell] == "VDD" else 0.0
        assert written["rail"] == RAILS[cell]
        assert written["output_v"] == pytest.approx(rail_volts, abs=1e-6)
        assert written["resistance_ohm"] == pytest.approx(OHMS[cell], abs=0.1)
        assert written["resistance_ac_ohm"] == pytest.approx(OHMS[cell], abs=0.1)
        assert written["test_current_a"] == pytest.approx(10e-6, abs=1e-12)
        assert entry["resistance_ohm"] == pytest.approx(OHMS[cell], abs=0.01)
    print(f"report matches tests/cases/tie_drive_report.toml: {len(figures)} tables, 2000 and 3000 ohm by DC "
          "and AC, outputs at their rails")


def test_dc_and_ac_just_inside_the_limit(place):
    use_netlist(place, "tiehi", "tie_drive_tiehi_rc_inside.spice")
    figures = tie_drive.main(arguments("--report=ties.toml", corners=CORNERS[:1], names=("tiehi",)))
    entry = figures["corvane_tiehi", CORNERS[0]]
    expected = 2000 / math.sqrt(1 + (2 * math.pi * 1e3 * 2000 * 15.59e-9) ** 2)
    assert entry["resistance_ohm"] == pytest.approx(2000.0, abs=0.01)
    assert entry["resistance_ac_ohm"] == pytest.approx(expected, abs=0.05)
    apart = 100 * (entry["resistance_ohm"] - entry["resistance_ac_ohm"]) / entry["resistance_ac_ohm"]
    print(f"2 kohm parallel 15.59 nF: {entry['resistance_ohm']:.2f} ohm by DC, "
          f"{entry['resistance_ac_ohm']:.2f} ohm by AC, {apart:.2f} % apart is accepted")


def test_dc_and_ac_just_past_the_limit(place):
    use_netlist(place, "tiehi", "tie_drive_tiehi_rc_past.spice")
    result = command(place, *arguments("--report=ties.toml", corners=CORNERS[:1], names=("tiehi",)))
    assert result.returncode == 1
    assert result.stderr == ("tie_drive: corvane_tiehi at tt_1p20V_25C: L_HI measures 2000 ohm by DC but "
                             "1958.8 ohm by AC, 2.10 % apart, beyond 2 %\n")
    assert not (place / "ties.toml").exists()
    print(f"2 kohm parallel 16.4 nF ends the command with exit 1: {result.stderr.strip()}")


def test_output_off_its_rail_fails(place):
    use_netlist(place, "tiehi", "tie_drive_tiehi_off_rail.spice")
    with pytest.raises(TieError, match=r"^corvane_tiehi at tt_1p20V_25C: L_HI sits at 1\.1538 V with no load, "
                                       r"more than 1 % of vdd from VDD \(1\.2 V\)$") as caught:
        tie_drive.main(arguments("--report=ties.toml", corners=CORNERS[:1]))
    assert not (place / "ties.toml").exists()
    print(f"2 kohm to VDD against 50 kohm to VSS is refused: {caught.value}")


def test_missing_netlist_fails_with_its_message(place):
    (place / "build" / "extracted" / "corvane_tielo.spice").unlink()
    result = command(place, *arguments("--report=ties.toml"))
    assert result.returncode == 1
    assert result.stderr == ("tie_drive: build/extracted/corvane_tielo.spice: no extracted netlist; "
                             "run signoff extract first\n")
    assert not (place / "ties.toml").exists()
    print(f"no netlist for corvane_tielo ends the command with exit 1: {result.stderr.strip()}")


def test_garbled_wrdata_fails(place):
    tie = tie_drive.describe("tiehi", "cells", "build/extracted")
    job = tie_drive.DriveJob(tie, char.corners(CORNERS_FILE, CORNERS[:1])[0])
    folder = spice.prepare(place / "work")
    shutil.copy(CASES / "tie_drive_wrdata_garbled.txt", job.files(folder)["open"])
    garbled = r"drive\.open\.txt:2: not a number in '1\.20000000e\+00  1\.2x000000e\+00'$"
    with pytest.raises(measure.MeasureError, match=garbled) as caught:
        job.read(folder)
    print(f"a garbled operating point is refused: {caught.value}")


def test_function_that_is_not_constant_fails(place):
    shutil.copy(CASES / "tie_drive_not_a_tie.toml", place / "cells" / "tiehi" / "corvane_tiehi.toml")
    with pytest.raises(TieError, match=r'corvane_tiehi\.toml: L_HI = "A" is not the constant 1 or 0 of a tie '
                                       r'cell$') as caught:
        tie_drive.main(arguments("--report=ties.toml"))
    print(f"a cell whose output follows an input is refused: {caught.value}")


@pytest.mark.parametrize("key", ["resistance_ohm", "resistance_ac_ohm", "output_v"])
@pytest.mark.parametrize("factor, agrees", [(1.011, False), (1.009, True)], ids=["1.1 %", "0.9 %"])
def test_check_against_a_changed_value(place, key, factor, agrees):
    committed = tomllib.loads((CASES / "tie_drive_report.toml").read_text())["corvane_tiehi"][CORNERS[0]][key]
    changed = f"{committed * factor:.5g}"
    text = (CASES / "tie_drive_report.toml").read_text()
    old = f"[corvane_tiehi.{CORNERS[0]}]\nrail = \"VDD\"\n"
    at = text.index(old)
    start = text.index(f"\n{key} = ", at) + 1
    end = text.index("\n", start)
    (place / "ties.toml").write_text(f"{text[:start]}{key} = {changed}{text[end:]}")

    if agrees:
        tie_drive.main(arguments("--check=ties.toml"))
        print(f"{key} {committed:g} changed to {changed} (+0.9 %) still agrees")
    else:
        with pytest.raises(TieError, match=rf"^ties\.toml: beyond 1 % of ngspice: corvane_tiehi\.{CORNERS[0]} "
                                           rf"{key} {changed}, now ") as caught:
            tie_drive.main(arguments("--check=ties.toml"))
        print(f"{key} {committed:g} changed to {changed} (+1.1 %) is refused: {caught.value}")


def test_check_needs_every_table(place):
    text = (CASES / "tie_drive_report.toml").read_text()
    start = text.index("[corvane_tielo.ss_1p08V_125C]")
    (place / "ties.toml").write_text(text[:start].rstrip("\n") + "\n")
    with pytest.raises(TieError, match=r"^ties\.toml: lacks \['corvane_tielo\.ss_1p08V_125C'\] and has nothing "
                                       r"beyond this run; run make ties$") as caught:
        tie_drive.main(arguments("--check=ties.toml"))
    print(f"a report without one cell at one corner is refused: {caught.value}")
