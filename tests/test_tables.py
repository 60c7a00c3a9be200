"""Liberty table tests."""

from pathlib import Path

import pytest

from conftest import in_picoseconds
from corvane import tables
from corvane.tables import Table, TablesError

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "tables_case.lib"


@pytest.fixture(scope="module")
def library():
    return tables.read(CASE)


@pytest.fixture(scope="module")
def cell_rise(library):
    return tables.table(library, "corvane_inv_2", "Y", "A", "cell_rise")


def test_grid_points(cell_rise):
    assert tables.at(cell_rise, 0.3294, 0.0648) == pytest.approx(0.31013, rel=1e-12)
    assert tables.at(cell_rise, 0.0186, 0.001) == pytest.approx(0.0233829, rel=1e-12)
    assert tables.at(cell_rise, 2.5074, 0.3) == pytest.approx(2.03274, rel=1e-12)
    print("grid points read back, first and last corners included")


def test_between_points(cell_rise):
    # A quarter of the way from 0.3294 to 0.6408 ns, three quarters from 0.0648 to 0.108 pF:
    # 0.75 * 0.25 * 0.31013 + 0.25 * 0.25 * 0.409626 + 0.75 * 0.75 * 0.443898 + 0.25 * 0.75 * 0.555501
    assert tables.at(cell_rise, 0.40725, 0.0972) == pytest.approx(0.4376000625, rel=1e-9)

    # On the 0.0648 pF column: 0.75 * 0.31013 + 0.25 * 0.409626
    assert tables.at(cell_rise, 0.40725, 0.0648) == pytest.approx(0.335004, rel=1e-9)
    print("bilinear values match the hand calculation")


@pytest.mark.parametrize("slew, load, axis", [
    (0.0185, 0.0648, "slew"), (2.5075, 0.0648, "slew"),
    (0.3294, 0.00099, "load"), (0.3294, 0.3001, "load"),
], ids=["slew low", "slew high", "load low", "load high"])
def test_point_past_the_grid_fails(cell_rise, slew, load, axis):
    with pytest.raises(TablesError, match=f"{axis} .* outside"):
        tables.at(cell_rise, slew, load)
    print(f"refused {axis} just past the grid: slew {slew}, load {load}")


def test_stated_point(library, cell_rise):
    assert tables.stated_point(cell_rise) == (0.3294, 0.0648)
    assert tables.stated_point(cell_rise, time_unit=1e-12) == (pytest.approx(329.4), 0.0648)
    short = Table([0.1, 0.2], [0.01, 0.02, 0.03], [[1, 2, 3], [4, 5, 6]])
    with pytest.raises(TablesError, match="3 load indices"):
        tables.stated_point(short)
    print("stated point is 0.3294 ns and the fourth load index")


def test_picosecond_library_reads_the_same(library, tmp_path):
    picoseconds = tables.read(in_picoseconds(CASE, tmp_path / "case_ps.lib"))
    assert tables.units(picoseconds)["time"] == 1e-12
    for kind in tables.TIMING + tables.POWER:
        found = {}
        for name, source in (("ns", library), ("ps", picoseconds)):
            unit = tables.units(source)["time"]
            table = tables.table(source, "corvane_inv_2", "Y", "A", kind)
            slew, load = tables.stated_point(table, unit)
            assert slew * unit / 1e-9 == pytest.approx(tables.STATED_SLEW, rel=1e-9, abs=0), f"{kind} in {name}"
            assert load == pytest.approx(0.0648, rel=1e-9, abs=0)
            value = tables.at(table, slew, load)
            found[name] = value * unit / 1e-9 if kind in tables.TIMING else value
        print(f"{kind} at the stated point: {found['ns']:.6g} from ns, {found['ps']:.6g} from ps")
        assert found["ps"] == pytest.approx(found["ns"], rel=1e-6, abs=0)


@pytest.mark.parametrize("values", [
    [[0.2, 1.5], [0.9, 3.0]],
    [[3.0, 0.9], [1.5, 0.2]],
], ids=["least first", "greatest first"])
def test_table_range(values):
    assert tables.table_range(Table([0.1, 0.2], [0.01, 0.02], values)) == (0.2, 3.0)
    print(f"range of {values} is 0.2 to 3.0")


def test_units(library, tmp_path):
    assert tables.units(library) == {"time": 1e-9, "capacitance": 1e-12, "voltage": 1.0, "leakage": 1e-12}

    # read other prefixes
    text = CASE.read_text().replace('"1pW"', '"1nW"').replace("(1,pf)", "(1,ff)").replace('"1ns"', '"1ps"')
    other = tmp_path / "other.lib"
    other.write_text(text)
    assert tables.units(tables.read(other)) == {"time": 1e-12, "capacitance": 1e-15, "voltage": 1.0,
                                                "leakage": 1e-9}
    print("units read from the header, with their prefixes")


@pytest.mark.parametrize("old, new, text", [
    ('time_unit : "1ns";', 'time_unit : "1 fortnight";', "cannot read time_unit"),
    ('leakage_power_unit : "1pW";', "", "no leakage_power_unit"),
], ids=["garbled", "missing"])
def test_bad_unit_fails(tmp_path, old, new, text):
    path = tmp_path / "unit.lib"
    path.write_text(CASE.read_text().replace(old, new))
    with pytest.raises(TablesError, match=text):
        tables.units(tables.read(path))
    print(f"refused: {text}")


def test_missing_file_fails(tmp_path):
    with pytest.raises(TablesError, match="no such Liberty file"):
        tables.read(tmp_path / "absent.lib")
    print("refused a missing file")


def test_garbled_file_fails():
    with pytest.raises(TablesError, match="not a readable Liberty file"):
        tables.read(CASES / "tables_cut_off.lib")
    library = tables.read(CASES / "tables_bad_number.lib")
    with pytest.raises(TablesError, match="bad number in '0.09, fast'"):
        tables.table(library, "corvane_inv_2", "Y", "A", "cell_rise")
    print("refused a cut-off file and a word in a table")


@pytest.mark.parametrize("cell, output, related, kind, text", [
    ("corvane_nand2_1", "Y", "A", "cell_rise", "no cell corvane_nand2_1"),
    ("corvane_tap", "Y", "A", "cell_rise", "no pin Y in cell corvane_tap"),
    ("corvane_inv_2", "Y", "B", "cell_fall", "no timing group for B to Y"),
    ("corvane_inv_2", "Y", "B", "rise_power", "no internal_power group for B to Y"),
], ids=["cell", "pin", "timing", "internal_power"])
def test_missing_group_is_named(library, cell, output, related, kind, text):
    with pytest.raises(TablesError, match=text):
        tables.table(library, cell, output, related, kind)
    print(f"refused: {text}")


def test_missing_table_is_named(library, tmp_path):
    path = tmp_path / "no_fall_power.lib"
    path.write_text(CASE.read_text().replace("fall_power (energy_7x7)", "fall_energy (energy_7x7)"))
    with pytest.raises(TablesError, match="no fall_power table for A to Y in cell corvane_inv_2"):
        tables.table(tables.read(path), "corvane_inv_2", "Y", "A", "fall_power")
    print("refused a missing fall_power table")


def test_arcs(library):
    assert tables.arcs(library, "corvane_inv_2") == [("Y", "A")]
    assert tables.arcs(library, "corvane_tap") == []
    print("arcs: inverter A to Y, tap none")
