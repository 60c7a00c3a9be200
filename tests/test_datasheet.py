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


@pytest.fixture
def out(tmp_path):
    """Output folder holding a picture of each cell."""
    folder = tmp_path / "cells"
    folder.mkdir()
    for name in ("inv_2", "tap"):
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
