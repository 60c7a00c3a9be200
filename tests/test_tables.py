"""Liberty table tests."""

import re
from pathlib import Path

import pytest

from conftest import in_picoseconds
from corvane import tables
from corvane.tables import Table, TablesError

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "tables_case.lib"
DENSE = CASES / "tables_dense_case.lib"

# Geometric indices of ratio 1.5 for drive 2, with 0.3294 ns at position 6 and 0.1296 pF at position 7
SLEWS = [0.0289185, 0.0433778, 0.0650667, 0.0976, 0.1464, 0.2196, 0.3294, 0.4941, 0.74115, 1.11173, 1.66759]
LOADS = [0.00758519, 0.0113778, 0.0170667, 0.0256, 0.0384, 0.0576, 0.0864, 0.1296, 0.1944, 0.2916, 0.4374]


@pytest.fixture(scope="module")
def library():
    return tables.read(CASE)


@pytest.fixture(scope="module")
def cell_rise(library):
    return tables.table(library, "corvane_inv_2", "Y", "A", "cell_rise")


def grid(slews, loads):
    return Table(slews, loads, [[0.0] * len(loads) for _ in slews])


def test_grid_points(cell_rise):
    assert tables.at(cell_rise, 0.3294, 0.1296) == pytest.approx(0.31013, rel=1e-12)
    assert tables.at(cell_rise, 0.0186, 0.001) == pytest.approx(0.0233829, rel=1e-12)
    assert tables.at(cell_rise, 2.5074, 0.6) == pytest.approx(2.03274, rel=1e-12)
    print("grid points read back, first and last corners included")


def test_between_points(cell_rise):
    # A quarter of the way from 0.3294 to 0.6408 ns, three quarters from 0.1296 to 0.216 pF:
    # 0.75 * 0.25 * 0.31013 + 0.25 * 0.25 * 0.409626 + 0.75 * 0.75 * 0.443898 + 0.25 * 0.75 * 0.555501
    assert tables.at(cell_rise, 0.40725, 0.1944) == pytest.approx(0.4376000625, rel=1e-9)

    # On the 0.1296 pF column: 0.75 * 0.31013 + 0.25 * 0.409626
    assert tables.at(cell_rise, 0.40725, 0.1296) == pytest.approx(0.335004, rel=1e-9)
    print("bilinear values match the hand calculation")


@pytest.mark.parametrize("slew, load, axis", [
    (0.0185, 0.1296, "slew"), (2.5075, 0.1296, "slew"),
    (0.3294, 0.00099, "load"), (0.3294, 0.6001, "load"),
], ids=["slew low", "slew high", "load low", "load high"])
def test_point_past_the_grid_fails(cell_rise, slew, load, axis):
    with pytest.raises(TablesError, match=f"{axis} .* outside"):
        tables.at(cell_rise, slew, load)
    print(f"refused {axis} just past the grid: slew {slew}, load {load}")


def test_stated_point(cell_rise):
    assert tables.stated_point(cell_rise, 2, 1e-9, 1e-12) == (0.3294, 0.1296)
    print("stated point of the drive-2 case is 0.3294 ns and 0.1296 pF")


def printed(values, factor):
    """Index values scaled, as Liberty prints them."""
    return [float(f"{value * factor:.6g}") for value in values]


@pytest.mark.parametrize("drive, time_unit, capacitance_unit, slews, loads, position", [
    (2, 1e-9, 1e-12, SLEWS, LOADS, 7),
    (2, 1e-12, 1e-15, printed(SLEWS, 1e3), printed(LOADS, 1e3), 7),
    (1, 1e-9, 1e-12, SLEWS, printed(LOADS, 0.5), 7),
    (3, 1e-9, 1e-12, SLEWS, [0.001, 0.002, 0.004] + printed(LOADS, 1.5), 10),
], ids=["ns pF", "ps fF", "drive 1", "drive 3 with points before"])
def test_stated_point_found_by_value(drive, time_unit, capacitance_unit, slews, loads, position):
    slew, load = tables.stated_point(grid(slews, loads), drive, time_unit, capacitance_unit)
    print(f"drive {drive}: slew {slew:g}, load {load:g} at position {position} of {len(loads)}, "
          f"where the fourth is {loads[3]:g}")
    assert slew == slews[6] and load == loads[position]
    assert slew * time_unit / 1e-9 == pytest.approx(0.3294, rel=0, abs=1e-9)
    assert load * capacitance_unit / 1e-12 == pytest.approx(0.0648 * drive, rel=0, abs=1e-9)


def test_stated_point_allows_six_digit_rounding():
    loads = LOADS[:7] + [0.129601] + LOADS[8:]
    assert tables.stated_point(grid(SLEWS, loads), 2, 1e-9, 1e-12) == (0.3294, 0.129601)
    loads[7] = 0.1297
    with pytest.raises(TablesError, match="stated load"):
        tables.stated_point(grid(SLEWS, loads), 2, 1e-9, 1e-12)
    print("0.129601 pF taken for 0.1296 pF, 0.1297 pF refused")


@pytest.mark.parametrize("slews, loads, drive, time_unit, text", [
    (SLEWS[:6] + [0.33] + SLEWS[7:], LOADS, 2, 1e-9,
     r"stated slew 0\.3294 ns, 0\.3294 in the library's unit, is not in index_1 \(0\.0289185, .*0\.33, "),
    (SLEWS, LOADS[:7] + [0.13] + LOADS[8:], 2, 1e-9,
     r"stated load of 2 x 0\.0648 pF, 0\.1296 in the library's unit, is not in index_2 \(0\.00758519, .*0\.13, "),
    (SLEWS, LOADS, 1, 1e-9, r"stated load of 1 x 0\.0648 pF, 0\.0648 in the library's unit, is not in index_2"),
    (SLEWS, LOADS, 2, 1e-12, r"stated slew 0\.3294 ns, 329\.4 in the library's unit, is not in index_1"),
], ids=["slew absent", "load absent", "wrong drive", "wrong time unit"])
def test_stated_point_absent_fails(slews, loads, drive, time_unit, text):
    with pytest.raises(TablesError, match=text):
        tables.stated_point(grid(slews, loads), drive, time_unit, 1e-12)
    print(f"refused: {text.replace(chr(92), '')}")


def test_stated_point_of_a_library(library):
    dense = tables.read(DENSE)
    cell_rise, point = tables.stated(dense, "corvane_inv_2", "Y", "A", "cell_rise", 2)
    assert (cell_rise.index_1, cell_rise.index_2) == (SLEWS, LOADS)
    assert point == (0.3294, 0.1296)

    # 0.025 + 0.30 s + 2.4 c + 0.6 s c at 0.3294 ns and 0.1296 pF, against 0.19032 ns at the fourth load
    assert tables.at(cell_rise, *point) == pytest.approx(0.460474, rel=0, abs=1e-6)

    # name the library and the table when the point is absent
    with pytest.raises(TablesError, match=r"tables_case\.lib: cell_fall table for A to Y in cell corvane_inv_2: "
                                          r"stated load of 1 x 0\.0648 pF"):
        tables.stated(library, "corvane_inv_2", "Y", "A", "cell_fall", 1)
    print("dense library stated at 0.3294 ns and 0.1296 pF, 0.460474 ns")


def test_picosecond_library_reads_the_same(library, tmp_path):
    picoseconds = tables.read(in_picoseconds(CASE, tmp_path / "case_ps.lib"))
    assert tables.units(picoseconds)["time"] == 1e-12
    for kind in tables.TIMING + tables.POWER:
        found = {}
        for name, source in (("ns", library), ("ps", picoseconds)):
            unit = tables.units(source)["time"]
            table, (slew, load) = tables.stated(source, "corvane_inv_2", "Y", "A", kind, 2)
            assert slew * unit / 1e-9 == pytest.approx(tables.STATED_SLEW, rel=1e-9, abs=0), f"{kind} in {name}"
            assert load == pytest.approx(0.1296, rel=1e-9, abs=0)
            value = tables.at(table, slew, load)
            found[name] = value * unit / 1e-9 if kind in tables.TIMING else value
        print(f"{kind} at the stated point: {found['ns']:.6g} from ns, {found['ps']:.6g} from ps")
        assert found["ps"] == pytest.approx(found["ns"], rel=1e-6, abs=0)


def test_femtofarad_library_reads_the_same(library, tmp_path):
    def thousand(match):
        return ", ".join(f"{float(value) * 1000:.6g}" for value in match.group(1).split(","))

    text = re.sub(r'(?<=index_2 \(")([^"]*)', thousand, CASE.read_text()).replace("(1,pf)", "(1,ff)")
    path = tmp_path / "case_ff.lib"
    path.write_text(text)
    femtofarads = tables.read(path)
    assert tables.units(femtofarads)["capacitance"] == 1e-15
    for kind in tables.TIMING + tables.POWER:
        table, (slew, load) = tables.stated(femtofarads, "corvane_inv_2", "Y", "A", kind, 2)
        reference, point = tables.stated(library, "corvane_inv_2", "Y", "A", kind, 2)
        assert (slew, load) == (0.3294, 129.6)
        assert tables.at(table, slew, load) == tables.at(reference, *point)
    print("stated load of the fF library is 129.6 fF, with the same values")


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
