"""Cell description and schematic reader tests."""

from pathlib import Path

import pytest

from corvane import cells
from corvane.cells import CellError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def test_inv_2_schematic_pins():
    ports, directions = cells.pin_directions(ROOT / "cells" / "inv_2" / "corvane_inv_2.cdl", "corvane_inv_2")
    print(f"corvane_inv_2 ports {ports}, directions {directions}")
    assert ports == ["Y", "A", "VDD", "VSS"]
    assert directions == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}


@pytest.mark.parametrize("name, rule", [
    ("no_pininfo.cdl", "no .SUBCKT corvane_inv_2 with a *.PININFO line"),
    ("pininfo_not_port.cdl", "differs from the ports"),
    ("pininfo_unknown_kind.cdl", "unknown pin kind 'A:X'"),
], ids=["no PININFO", "pin not a port", "unknown kind"])
def test_bad_schematic_fails(name, rule):
    with pytest.raises(CellError) as caught:
        cells.pin_directions(CASES / name, "corvane_inv_2")
    assert rule in str(caught.value)
    print(f"{name}: {caught.value}")


def test_missing_schematic_fails(tmp_path):
    path = tmp_path / "corvane_inv_2.cdl"
    with pytest.raises(CellError, match="corvane_inv_2.cdl: no such schematic"):
        cells.pin_directions(path, "corvane_inv_2")
    print(f"refused {path.name}, which does not exist")


def test_other_cell_in_schematic_fails():
    path = ROOT / "cells" / "inv_2" / "corvane_inv_2.cdl"
    with pytest.raises(CellError, match="no .SUBCKT corvane_tap with a"):
        cells.pin_directions(path, "corvane_tap")
    print("refused corvane_tap in the schematic of corvane_inv_2")
