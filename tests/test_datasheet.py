"""Datasheet tests."""

import re
import shutil
from pathlib import Path

import pytest

from conftest import in_picoseconds
from corvane import cells, datasheet, tables
from corvane.cells import CellError
from corvane.datasheet import DatasheetError
from corvane.tables import TablesError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
OURS = {corner.name: CASES / "tables_case.lib" for corner in datasheet.CORNERS}
KIT = {corner.name: CASES / "tables_kit_case.lib" for corner in datasheet.CORNERS}
DENSE = {corner.name: CASES / "tables_dense_case.lib" for corner in datasheet.CORNERS}
TIE = {corner.name: CASES / f"datasheet_tiehi_{corner.name.split('_')[0]}.lib" for corner in datasheet.CORNERS}
TIE_DRIVE = CASES / "datasheet_tie_drive.toml"


@pytest.fixture
def out(tmp_path):
    """Output folder holding a picture of each cell."""
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in ("inv_2", "tap", "tiehi"):
        (folder / f"corvane_{name}.png").write_bytes(b"")
    return folder


def cell_folder(tmp_path, toml):
    """Cells folder with inv_2's schematic and another description."""
    folder = tmp_path / "source" / "inv_2"
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "inv_2" / "corvane_inv_2.cdl", folder)
    shutil.copy(toml, folder / "corvane_inv_2.toml")
    return folder.parent


def row(text, label):
    found = [line for line in text.splitlines() if line.startswith(f"| {label} |")]
    assert len(found) == 2, f"expected {label} at both corners"
    return [item.strip() for item in found[0].strip("|").split("|")]


def test_area_against_hand_calculation(out):
    assert cells.macro_size(ROOT / "lef" / "corvane_inv_2.lef", "corvane_inv_2") == (1.92, 5.46)
    kit_lef = datasheet.kit_folder() / "lef" / "sg13g2_stdcell.lef"
    assert cells.macro_size(kit_lef, "sg13g2_inv_2") == (1.92, 3.78)

    # 1.92 x 5.46 = 10.4832 um2 against 1.92 x 3.78 = 7.2576 um2
    text = datasheet.build("inv_2", out, OURS, KIT)
    assert "| `corvane_inv_2` | 1.920 | 5.460 | 10.48 |" in text
    assert "| `sg13g2_inv_2` | 1.920 | 3.780 | 7.258 |" in text
    assert "takes 1.444 times the area of `sg13g2_inv_2`" in text
    print("area 10.4832 um2 against 7.2576 um2, ratio 1.444")


def test_delay_ratio_is_ours_over_kit(out):
    text = datasheet.build("inv_2", out, OURS, KIT)

    # Ours: 0.31013 (rise) and 0.250731 ns (fall), the case's grid values at 0.3294 ns and 0.1296 pF.
    # Kit stand-in: 0.02 + 0.40 s + 3.0 c + 1.0 s c = 0.583250 (rise) and
    # 0.03 + 0.20 s + 2.0 c + 0.5 s c = 0.376425 ns (fall).
    # Kit over ours would give 1.881 and 1.501, swapped edges 0.824 and 0.430.
    assert row(text, "Delay rise, A to Y") == ["Delay rise, A to Y", "ns", "0.3101", "0.5833", "0.532"]
    assert row(text, "Delay fall, A to Y") == ["Delay fall, A to Y", "ns", "0.2507", "0.3764", "0.666"]
    assert "at a load of 129.6 fF" in text
    print("delay ratios 0.532 (rise) and 0.666 (fall)")


def test_energy_capacitance_and_leakage(out):
    text = datasheet.build("inv_2", out, OURS, KIT)

    # 0.0037691 + 0.00335997 pJ against 0.0037884 + 0.0034237 pJ
    assert row(text, "Internal energy, A to Y, rise plus fall")[2:] == ["7.129", "7.212", "0.988"]
    assert row(text, "Input capacitance, A")[2:] == ["4.520", "5.670", "0.797"]
    assert row(text, "Leakage, cell")[2:] == ["98.50", "150.0", "0.657"]
    assert row(text, "Leakage, state `A&!Y`")[2:] == ["120.4", "200.0", "0.602"]
    print("energy in fJ, capacitance in fF and leakage in pW")


def test_kit_units_are_converted(out, tmp_path):
    text = (CASES / "tables_kit_case.lib").read_text().replace('"1pW"', '"1nW"')
    text = text.replace("cell_leakage_power : 150.0;", "cell_leakage_power : 0.15;")
    path = tmp_path / "kit_nw.lib"
    path.write_text(text.replace("value : 200.0;", "value : 0.2;").replace("value : 100.0;", "value : 0.1;"))
    sheet = datasheet.build("inv_2", out, OURS, {name: path for name in KIT})
    assert row(sheet, "Leakage, cell")[2:] == ["98.50", "150.0", "0.657"]
    assert row(sheet, "Leakage, state `!A&Y`")[2:] == ["76.60", "100.0", "0.766"]
    print("kit leakage in nW shown in pW")


def test_leakage_states_need_the_same_when(out, tmp_path):
    path = tmp_path / "kit_when.lib"
    path.write_text((CASES / "tables_kit_case.lib").read_text().replace('"A&!Y"', '"A"'))
    text = datasheet.build("inv_2", out, OURS, {name: path for name in KIT})
    assert "Leakage, state" not in text
    assert row(text, "Leakage, cell")[2:] == ["98.50", "150.0", "0.657"]
    print("different when strings, cell leakage only")


def test_tap_has_no_figures(out):
    text = datasheet.build("tap", out, OURS, KIT)
    print(text)
    assert "## Timing" not in text and "| Figure |" not in text
    assert "Leakage" not in text and "tables_case.lib" not in text
    assert not re.search(r"\|\s*0(\.0*)?\s*\|", text)
    assert "| `corvane_tap` | 0.4800 | 5.460 | 2.621 |" in text
    assert "| `sg13g2_fill_1` | 0.4800 | 3.780 | 1.814 |" in text
    assert "![corvane_tap layout](corvane_tap.png)" in text


def test_generated_line_and_determinism(out):
    first = datasheet.build("inv_2", out, OURS, KIT)
    assert first.startswith("<!-- Generated by corvane/datasheet.py from cells/inv_2/corvane_inv_2.toml, ")
    assert "run `.venv/bin/python corvane/datasheet.py --out doc/cells inv_2`" in first.splitlines()[0]
    assert datasheet.build("inv_2", out, OURS, KIT) == first
    print("generated line first, output repeatable")


def test_missing_picture_fails(tmp_path):
    with pytest.raises(DatasheetError, match="corvane_inv_2.png: no layout picture"):
        datasheet.build("inv_2", tmp_path, OURS, KIT)
    print("refused without a picture")


def test_missing_kit_cell_fails(out, tmp_path):
    cells = cell_folder(tmp_path, CASES / "datasheet_kit_not_in_pdk.toml")
    with pytest.raises(CellError, match="no MACRO sg13g2_inv_3"):
        datasheet.build("inv_2", out, OURS, KIT, cells=cells)
    print("refused a kit cell the PDK lacks")


@pytest.mark.parametrize("toml, text", [
    ("datasheet_unknown_key.toml", r"unknown keys \['threshold'\]"),
    ("datasheet_without_kit.toml", "kit must name"),
    ("garbled.toml", "corvane_inv_2.toml: "),
], ids=["unknown key", "no kit", "garbled"])
def test_bad_description_fails(out, tmp_path, toml, text):
    cells = cell_folder(tmp_path, CASES / toml)
    with pytest.raises(CellError, match=text):
        datasheet.build("inv_2", out, OURS, KIT, cells=cells)
    print(f"refused {toml}")


def test_missing_liberty_fails(out, tmp_path):
    with pytest.raises(TablesError, match="no such Liberty file"):
        datasheet.build("inv_2", out, {name: tmp_path / "absent.lib" for name in OURS}, KIT)
    with pytest.raises(TablesError, match="no cell sg13g2_inv_2"):
        datasheet.build("inv_2", out, OURS, OURS)
    print("refused a missing library and a kit library without the kit cell")


def test_command_writes_the_tap(out, capsys):
    datasheet.main(["--out", str(out), "tap"])
    assert (out / "corvane_tap.md").read_text().startswith("<!-- Generated by corvane/datasheet.py")
    printed = capsys.readouterr().out
    assert "wrote" in printed
    print(printed.strip())


@pytest.mark.parametrize("scaled", ["ours", "kit"])
def test_picosecond_library_gives_the_same_figures(tmp_path, scaled):
    ours, kit = tables.read(OURS["tt_1p20V_25C"]), tables.read(KIT["tt_1p20V_25C"])
    reference_load, reference = datasheet.figures("corvane_inv_2", "sg13g2_inv_2", ["A"], 2, ours, kit)
    if scaled == "ours":
        ours = tables.read(in_picoseconds(OURS["tt_1p20V_25C"], tmp_path / "ours_ps.lib"))
    else:
        kit = tables.read(in_picoseconds(KIT["tt_1p20V_25C"], tmp_path / "kit_ps.lib"))
    load, found = datasheet.figures("corvane_inv_2", "sg13g2_inv_2", ["A"], 2, ours, kit)
    print(f"{len(found)} figures with {'our' if scaled == 'ours' else 'the kit'} library in ps")
    assert load == pytest.approx(reference_load, rel=1e-9, abs=0)
    assert [(figure.label, figure.unit) for figure in found] == [(figure.label, figure.unit) for figure in reference]
    for figure, expected in zip(found, reference):
        assert (figure.ours, figure.kit) == pytest.approx((expected.ours, expected.kit), rel=1e-6, abs=0), figure.label
    delay = next(figure for figure in found if figure.label == "Delay rise, A to Y")
    assert (delay.ours, delay.kit) == pytest.approx((0.31013, 0.58325), rel=1e-5, abs=0)


def test_dense_index_gives_the_stated_point(out):
    text = datasheet.build("inv_2", out, DENSE, KIT)

    # Ours: 0.025 + 0.30 s + 2.4 c + 0.6 s c = 0.460474 (rise) and 0.018 + 0.22 s + 1.8 c + 0.4 s c =
    # 0.340824 ns (fall) at 0.3294 ns and 0.1296 pF, position 7 of the load index from 0.
    # The fourth load of 0.0256 pF would give 0.1903 and 0.1399 ns.
    assert "at a load of 129.6 fF" in text
    assert row(text, "Delay rise, A to Y")[2:] == ["0.4605", "0.5833", "0.789"]
    assert row(text, "Delay fall, A to Y")[2:] == ["0.3408", "0.3764", "0.905"]

    # 0.0030 + 0.0010 s + 0.0040 c plus 0.0027 + 0.0008 s + 0.0030 c = 0.0038478 + 0.00335232 pJ
    assert row(text, "Internal energy, A to Y, rise plus fall")[2:] == ["7.200", "7.212", "0.998"]
    print("dense index read at 129.6 fF, delay ratios 0.789 and 0.905")


def with_index(folder, axis, old, new, kinds=tables.TIMING + tables.POWER):
    """Copy of the dense case with one value of an index changed in some tables."""
    lines, kind = [], None
    for line in DENSE["tt_1p20V_25C"].read_text().splitlines(keepends=True):
        opened = re.match(r"\s*(\w+)\s*\(.*\)\s*\{", line)
        kind = opened.group(1) if opened else kind
        if kind in kinds and line.lstrip().startswith(f'{axis} ("'):
            assert old in line
            line = line.replace(old, new)
        lines.append(line)
    path = folder / f"dense_{axis}.lib"
    path.write_text("".join(lines))
    return {name: path for name in DENSE}


@pytest.mark.parametrize("axis, old, new, kinds, text", [
    ("index_1", "0.3294", "0.33", tables.TIMING + tables.POWER,
     r"cell_rise table for A to Y in cell corvane_inv_2: stated slew 0\.3294 ns, 0\.3294 in the library's unit, "
     r"is not in index_1 \(0\.0289185, .*0\.33, "),
    ("index_2", "0.1296", "0.13", tables.TIMING + tables.POWER,
     r"cell_rise table for A to Y in cell corvane_inv_2: stated load of 2 x 0\.0648 pF, 0\.1296 in the library's "
     r"unit, is not in index_2 \(0\.00758519, .*0\.13, "),
    ("index_2", "0.1296", "0.13", ("fall_power",),
     r"fall_power table for A to Y in cell corvane_inv_2: stated load of 2 x 0\.0648 pF"),
], ids=["slew absent", "load absent", "load absent from fall_power"])
def test_stated_point_absent_fails(out, tmp_path, axis, old, new, kinds, text):
    with pytest.raises(TablesError, match=rf"dense_{axis}\.lib: {text}"):
        datasheet.build("inv_2", out, with_index(tmp_path, axis, old, new, kinds), KIT)
    print(f"refused {new} in place of {old} in the {axis} of {', '.join(kinds)}")


def test_drive_comes_from_the_description(out, tmp_path):
    toml = tmp_path / "corvane_inv_2.toml"
    toml.write_text((ROOT / "cells" / "inv_2" / "corvane_inv_2.toml").read_text().replace("drive = 2", "drive = 1"))
    with pytest.raises(TablesError, match=r"stated load of 1 x 0\.0648 pF, 0\.0648 in the library's unit, "
                                          r"is not in index_2 \(0\.001, 0\.0468, 0\.078, 0\.1296, "):
        datasheet.build("inv_2", out, OURS, KIT, cells=cell_folder(tmp_path, toml))
    print("refused a drive-1 description beside a drive-2 library")


def corner_rows(text, label):
    """One table row per corner, each split into its cells."""
    found = [line for line in text.splitlines() if line.startswith(f"| {label} |")]
    assert len(found) == 2, f"expected {label} at both corners, found {len(found)}"
    return [[item.strip() for item in line.strip("|").split("|")] for line in found]


def with_design(tmp_path, notes):
    """Cells folder of inv_2 holding design notes."""
    cells = cell_folder(tmp_path, ROOT / "cells" / "inv_2" / "corvane_inv_2.toml")
    (cells / "inv_2" / "design.md").write_text(notes)
    return cells


def test_design_notes_are_included(out, tmp_path):
    notes = (CASES / "datasheet_design.md").read_text()
    cells = with_design(tmp_path, "\n" + notes + "\n\n")
    text = datasheet.build("inv_2", out, OURS, KIT, cells=cells)

    # check the section and its place
    assert f"\n## Design\n\n{notes.rstrip()}\n\n## Layout\n" in text
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings[headings.index("## Area") + 1] == "## Design"
    assert headings[headings.index("## Design") + 1] == "## Layout"

    # check the sources of the generated line
    first = text.splitlines()[0]
    design = str(cells / "inv_2" / "design.md")
    assert design in first
    assert first.index("corvane_inv_2.cdl") < first.index(design) < first.index("lef/corvane_inv_2.lef")

    # leave the section out without notes
    (cells / "inv_2" / "design.md").unlink()
    plain = datasheet.build("inv_2", out, OURS, KIT, cells=cells)
    assert "## Design" not in plain and "design.md" not in plain
    print(f"design notes of {len(notes.splitlines())} lines placed between Area and Layout and listed as a source")


@pytest.mark.parametrize("notes, text", [
    ("# corvane_inv_2\n\nThe inverter has two fingers.\n", r"starts with the title line '# corvane_inv_2'"),
    ("\n\n#  Design of corvane_inv_2\n", r"starts with the title line '#  Design of corvane_inv_2'"),
    ("#\nThe inverter has two fingers.\n", r"starts with the title line '#'"),
    ("\n  \n", r"the design notes are empty"),
], ids=["title", "title after blank lines", "empty title", "empty"])
def test_design_notes_with_a_title_fail(out, tmp_path, notes, text):
    cells = with_design(tmp_path, notes)
    design = cells / "inv_2" / "design.md"
    with pytest.raises(DatasheetError, match=rf"^{re.escape(str(design))}: {text}"):
        datasheet.build("inv_2", out, OURS, KIT, cells=cells)
    print(f"refused design notes beginning {notes.strip().splitlines()[0] if notes.strip() else 'blank'!r}")


@pytest.fixture
def tie_cell(tmp_path):
    """Cells and LEF folders of the made-up corvane_tiehi."""
    cells = tmp_path / "source" / "tiehi"
    lef = tmp_path / "lef"
    cells.mkdir(parents=True)
    lef.mkdir()
    shutil.copy(CASES / "datasheet_tiehi.toml", cells / "corvane_tiehi.toml")
    shutil.copy(CASES / "datasheet_tiehi.cdl", cells / "corvane_tiehi.cdl")
    shutil.copy(CASES / "datasheet_tiehi.lef", lef / "corvane_tiehi.lef")
    return {"cells": cells.parent, "lef": lef}


def build_tie(out, tie_cell, drive=TIE_DRIVE, ours=TIE):
    """Datasheet of the made-up corvane_tiehi beside the kit's own sg13g2_tiehi."""
    return datasheet.build("tiehi", out, ours, datasheet.kit_libraries(), drive=drive, **tie_cell)


def test_tie_cell_has_drive_and_leakage(out, tie_cell):
    text = build_tie(out, tie_cell)
    headings = [line for line in text.splitlines() if line.startswith("#")]
    assert headings == ["# corvane_tiehi", "## Pins", "## Area", "## Layout", "## Drive and leakage",
                        "### Typical corner (tt, 1.20 V, 25 C)", "### Slow corner (ss, 1.08 V, 125 C)"]
    assert "`corvane_tiehi` holds `L_HI` at 1 (VDD). Its nearest kit cell is `sg13g2_tiehi`." in text

    # Ours: 45.0 pW (tt) and 17.5 pW (ss) from the cases. Kit: 58.0661 and 14.3388 pW from the kit's Liberty.
    tt, ss = corner_rows(text, "Leakage, cell")
    assert tt == ["Leakage, cell", "pW", "45.00", "58.07", "0.775"]
    assert ss == ["Leakage, cell", "pW", "17.50", "14.34", "1.220"]

    # resistances from the case report, with no kit figure
    tt, ss = corner_rows(text, "Output resistance to VDD, DC bench")
    assert tt == ["Output resistance to VDD, DC bench", "ohm", "2346", "not given", "not given"]
    assert ss[2:] == ["3187", "not given", "not given"]
    tt, ss = corner_rows(text, "Output resistance to VDD, AC simulation")
    assert (tt[2:], ss[2:]) == (["2345", "not given", "not given"], ["3191", "not given", "not given"])

    # check the wording and the sources
    assert ("The output resistance is the small-signal resistance from the output to its rail, measured by the "
            "bench on the netlist from `signoff extract`") in text
    assert "a second simulation that must agree with the DC figure to within 2 %." in text
    assert "gate current" not in text and "buf_1" not in text and "## Timing" not in text
    first = text.splitlines()[0]
    for source in ("datasheet_tiehi_tt.lib", "datasheet_tiehi_ss.lib", "datasheet_tie_drive.toml",
                   "sg13g2_stdcell_typ_1p20V_25C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib"):
        assert source in first, source
    assert not re.search(r"\|\s*0(\.0*)?\s*\|", text)
    print("tie cell: leakage ratios 0.775 (tt) and 1.220 (ss), resistance 2346 and 3187 ohm with no kit figure")


@pytest.mark.parametrize("ours, expected", [(45.0, "0.775"), (80.0, "1.378")], ids=["below kit", "above kit"])
def test_tie_leakage_ratio_is_ours_over_kit(out, tie_cell, tmp_path, ours, expected):
    path = tmp_path / "tiehi_tt.lib"
    path.write_text(TIE["tt_1p20V_25C"].read_text().replace("cell_leakage_power : 45.0;",
                                                                f"cell_leakage_power : {ours};"))
    text = build_tie(out, tie_cell, ours={**TIE, "tt_1p20V_25C": path})

    # against the kit's 58.0661 pW, kit over ours would give 1.290 and 0.726
    assert corner_rows(text, "Leakage, cell")[0][2:] == [f"{ours:.2f}", "58.07", expected]
    print(f"tie leakage {ours} pW against the kit's 58.07 pW, ratio {expected}")


def edited(tmp_path, old, new):
    """Copy of the case drive report with a piece of text changed wherever it appears."""
    text = TIE_DRIVE.read_text()
    assert old in text, old
    path = tmp_path / "tie_drive.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, text", [
    (None, None, r"no tie drive report, run `make ties` first"),
    ("corvane_tiehi.", "corvane_tielo.", r"no table \[corvane_tiehi\.tt_1p20V_25C\]"),
    ("[corvane_tiehi.ss_1p08V_125C]", "[corvane_tiehi.ff_1p32V_m40C]", r"no table \[corvane_tiehi\.ss_1p08V_125C\]"),
    ("resistance_ac_ohm = 3190.8\n", "", r"\[corvane_tiehi\.ss_1p08V_125C\] has no resistance_ac_ohm"),
    ("rail = \"VDD\"\n", "", r"\[corvane_tiehi\.tt_1p20V_25C\] has no rail"),
    ("resistance_ohm = 2345.6", "resistance_ohm = \"2345.6\"",
     r"resistance_ohm in \[corvane_tiehi\.tt_1p20V_25C\] is '2345\.6', not a number"),
    ("test_current_a = 1e-05", "test_current_a = nan",
     r"test_current_a in \[corvane_tiehi\.tt_1p20V_25C\] is nan, not a number"),
    ("rail = \"VDD\"", "rail = \"VSS\"",
     r"rail in \[corvane_tiehi\.tt_1p20V_25C\] is 'VSS', but L_HI = 1 ties to VDD"),
    ("resistance_ac_ohm = 2344.9", "resistance_ac_ohm = 2400.0",
     r"in \[corvane_tiehi\.tt_1p20V_25C\] the DC resistance of 2345\.6 ohm is more than 2 % from the AC "
     r"resistance of 2400 ohm"),
    ("resistance_ohm = 2345.6\nresistance_ac_ohm = 2344.9", "resistance_ohm = 0\nresistance_ac_ohm = 0",
     r"resistance_ohm in \[corvane_tiehi\.tt_1p20V_25C\] is 0, not a positive resistance"),
    ("rail = \"VDD\"", "rail = VDD", r"Invalid value"),
], ids=["missing file", "missing cell", "missing corner", "missing key", "missing rail", "not a number", "nan",
        "wrong rail", "AC disagrees", "zero", "garbled"])
def test_bad_tie_report_fails(out, tie_cell, tmp_path, request, old, new, text):
    path = tmp_path / "absent.toml" if old is None else edited(tmp_path, old, new)
    with pytest.raises(DatasheetError, match=rf"^{re.escape(str(path))}: {text}"):
        build_tie(out, tie_cell, drive=path)
    print(f"refused a tie report, case {request.node.callspec.id}")


@pytest.mark.parametrize("small_signal, accepted", [(2040.4, True), (2041.0, False)], ids=["inside", "past"])
def test_tie_resistances_agree_within_two_percent_of_the_ac_figure(out, tie_cell, tmp_path, small_signal, accepted):
    path = edited(tmp_path, "resistance_ohm = 2345.6\nresistance_ac_ohm = 2344.9",
                  f"resistance_ohm = 2000.0\nresistance_ac_ohm = {small_signal}")

    # 2 % of the AC figure is 40.81 and 40.82 ohm, against 40.4 and 41.0 ohm apart. 2 % of the DC figure
    # (40 ohm) would refuse both.
    if accepted:
        text = build_tie(out, tie_cell, drive=path)
        assert corner_rows(text, "Output resistance to VDD, AC simulation")[0][2] == "2040"
    else:
        with pytest.raises(DatasheetError, match=r"DC resistance of 2000 ohm is more than 2 % from the AC "
                                                 r"resistance of 2041 ohm"):
            build_tie(out, tie_cell, drive=path)
    print(f"DC 2000 ohm against AC {small_signal} ohm {'accepted' if accepted else 'refused'}")


def test_tie_low_needs_the_ground_rail(out, tie_cell, tmp_path):
    toml = tie_cell["cells"] / "tiehi" / "corvane_tiehi.toml"
    toml.write_text(toml.read_text().replace('{L_HI = "1"}', '{L_HI = "0"}'))
    with pytest.raises(DatasheetError, match=r"rail in \[corvane_tiehi\.tt_1p20V_25C\] is 'VDD', "
                                             r"but L_HI = 0 ties to VSS"):
        build_tie(out, tie_cell)

    # give both corners the ground rail
    text = build_tie(out, tie_cell, drive=edited(tmp_path, 'rail = "VDD"', 'rail = "VSS"'))
    assert "`corvane_tiehi` holds `L_HI` at 0 (VSS)." in text
    assert corner_rows(text, "Output resistance to VSS, DC bench")[0][2] == "2346"
    print("a function of 0 refused with VDD and accepted with VSS")


def test_drive_option_reaches_build(out, tmp_path, monkeypatch):
    calls = []

    def recorded(name, folder, ours, command=None, drive=None):
        calls.append((name, command, drive))
        return "text\n"

    monkeypatch.setattr(datasheet, "build", recorded)
    report = tmp_path / "drive.toml"
    datasheet.main(["--out", str(out), "--drive", str(report), "tiehi"])
    datasheet.main(["--out", str(out), "tiehi"])
    assert calls[0][2] == report and calls[0][1].endswith(f"--drive {report} tiehi")
    assert calls[1][2] == Path("doc/cells/tie_drive.toml") and "--drive" not in calls[1][1]
    print("--drive passed to build and named in the command only when not the default")


def kit_with_a_second_state(tmp_path, factor, first):
    """The kit case with its A to Y timing group repeated under a when, every value times factor."""
    text = (CASES / "tables_kit_case.lib").read_text()
    start = text.index("      timing () {")
    end = text.index("      internal_power () {")
    group = text[start:end]
    number = re.compile(r"-?\d+\.\d+(?:[eE][-+]?\d+)?")

    def scaled(match):
        return re.sub(r'"[^"]*"', lambda row: number.sub(lambda value: f"{float(value.group()) * factor:.6g}",
                                                          row.group()), match.group())

    other = re.sub(r"values \( \\\n(?:\s*\"[^\"]*\",? \\\n)+\s*\);", scaled, group)
    other = other.replace('related_pin : "A";', 'related_pin : "A";\n        when : "!A";')
    assert other != group
    both = other + group if first else group + other
    path = tmp_path / "kit_two_states.lib"
    path.write_text(text[:start] + both + text[end:])
    return {corner.name: path for corner in datasheet.CORNERS}


@pytest.mark.parametrize("factor, first, expected", [
    (1.2, True, ["0.6999", "0.443"]), (1.2, False, ["0.6999", "0.443"]),
    (0.8, True, ["0.5833", "0.532"]), (0.8, False, ["0.5833", "0.532"]),
], ids=["greater first", "greater second", "lesser first", "lesser second"])
def test_kit_arc_split_by_state_gives_its_greatest(out, tmp_path, factor, first, expected):
    kit = kit_with_a_second_state(tmp_path, factor, first)
    text = datasheet.build("inv_2", out, OURS, kit)

    # the case's 0.58325 ns rise delay, or 1.2 times it from the second group
    assert row(text, "Delay rise, A to Y")[3:] == expected
    print(f"kit groups of 0.58325 and {0.58325 * factor:.5f} ns, the {'first' if first else 'second'} "
          f"written first: kit figure {expected[0]} ns")


def test_every_table_reads_each_group(tmp_path):
    kit = tables.read(kit_with_a_second_state(tmp_path, 1.2, False)["tt_1p20V_25C"])
    found = tables.every_table(kit, "sg13g2_inv_2", "Y", "A", "cell_rise")
    assert len(found) == 2
    assert tables.at(found[0], 0.3294, 0.1296) == pytest.approx(0.58325, abs=1e-6)
    assert tables.at(found[1], 0.3294, 0.1296) == pytest.approx(0.6999, abs=1e-6)
    with pytest.raises(TablesError, match="timing group for A to Y in cell sg13g2_inv_2 appears 2 times"):
        tables.table(kit, "sg13g2_inv_2", "Y", "A", "cell_rise")
    with pytest.raises(TablesError, match="no cell_rise table for B to Y in cell sg13g2_inv_2"):
        tables.every_table(kit, "sg13g2_inv_2", "Y", "B", "cell_rise")
    print("two timing groups of A to Y read apart, a single read refused, and a missing pin refused")
