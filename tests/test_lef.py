"""LEF writer tests."""

import re
from pathlib import Path

import klayout.db as db
import pytest

from corvane import lef, template
from corvane.cells import CellError
from corvane.lef import LefError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
INV_2 = ROOT / "build" / "gds" / "corvane_inv_2.gds"
INV_2_CDL = ROOT / "cells" / "inv_2" / "corvane_inv_2.cdl"
TEMPLATE = template.load()


@pytest.fixture
def inv_2():
    if not INV_2.is_file():
        pytest.fail(f"{INV_2.relative_to(ROOT)} is missing: run make first")
    return INV_2


def antenna_areas(text):
    """{net: {keyword: value}} of the antenna areas in each PIN block of a MACRO."""
    found = {}
    for net, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\n", text, re.MULTILINE | re.DOTALL):
        keywords = r"^    (ANTENNAGATEAREA|ANTENNADIFFAREA) (\S+)"
        found[net] = dict(re.findall(keywords, body, re.MULTILINE))
    return found


def variant(source, folder, change):
    """Copy of a GDS with one change made to its top cell."""
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    path = folder / "variant.gds"
    layout.write(str(path))
    return path


def move_label(net, x=None, y=None):
    """Move a Metal1 label to (x, y) um, or delete it without a position."""
    def change(layout, top):
        shapes = top.shapes(layout.layer(*lef.LAYER["Metal1.text"]))
        label = [shape for shape in shapes.each() if shape.text.string == net]
        assert len(label) == 1, f"expected one {net} label"
        shapes.erase(label[0])
        if x is not None:
            shapes.insert(db.DText(net, db.DTrans(x, y)))
    return change


def add_label(net, x, y):
    def change(layout, top):
        top.shapes(layout.layer(*lef.LAYER["Metal1.text"])).insert(db.DText(net, db.DTrans(x, y)))
    return change


def set_boundary(x1, y1, x2, y2):
    def change(layout, top):
        shapes = top.shapes(layout.layer(*lef.LAYER["prBoundary"]))
        shapes.clear()
        shapes.insert(db.DBox(x1, y1, x2, y2))
    return change


def add_boundary(x1, y1, x2, y2):
    def change(layout, top):
        top.shapes(layout.layer(*lef.LAYER["prBoundary"])).insert(db.DBox(x1, y1, x2, y2))
    return change


def add_top(name):
    def change(layout, top):
        spare = layout.create_cell(name)
        spare.shapes(layout.layer(*lef.LAYER["Metal1"])).insert(db.DBox(0, 0, 0.16, 0.16))
    return change


def add_metal(x1, y1, x2, y2):
    def change(layout, top):
        top.shapes(layout.layer(*lef.LAYER["Metal1"])).insert(db.DBox(x1, y1, x2, y2))
    return change


def label_in_child(layout, top):
    # Place the A label in its own cell, instanced over the middle of the A wire
    move_label("A")(layout, top)
    child = layout.create_cell("nokit_label")
    child.shapes(layout.layer(*lef.LAYER["Metal1.text"])).insert(db.Text("A", db.Trans(0, 0)))
    top.insert(db.CellInstArray(child.cell_index(), db.Trans(450, 2540)))


def test_inv_2_antenna_areas(inv_2):
    found = antenna_areas(lef.abstract(inv_2, INV_2_CDL, TEMPLATE))
    print(f"antenna areas {found}")

    # Compare the A gate area with W times L of both devices
    gate = (1.48 + 2.24) * 0.13
    assert found["A"].get("ANTENNAGATEAREA") == f"{gate:.4f}" == "0.4836"
    assert "ANTENNAGATEAREA" not in found["Y"]

    # Compare the Y drain area with finger W times the 0.38 um drain between the gates
    drain = (0.74 + 1.12) * (0.51 - 0.13)
    assert found["Y"].get("ANTENNADIFFAREA") == f"{drain:.4f}"
    assert "ANTENNADIFFAREA" not in found["A"]
    print(f"A gate area {gate:.4f} um2 (W times L) and Y drain area {drain:.4f} um2 (W times drain width) match the LEF")


def test_bad_schematic_fails(inv_2):
    with pytest.raises(CellError, match=r"no \.SUBCKT corvane_inv_2 with a \*\.PININFO line"):
        lef.abstract(inv_2, CASES / "no_pininfo.cdl", TEMPLATE)
    print("refused a schematic without PININFO")


@pytest.mark.parametrize("change, rule", [
    pytest.param(move_label("A", 2.10, 2.52), "label A is not on a Metal1 pin shape",
                 id="label off its wire"),
    pytest.param(move_label("Y"), "labelled nets ['A', 'VDD', 'VSS'] differ from the schematic's ports",
                 id="label missing"),
    pytest.param(add_label("Y", 0.45, 3.00), "share one wire", id="two nets on one wire"),
    pytest.param(set_boundary(0, 0, 2.405, 5.46), "is not a whole number of sites", id="width 2.405"),
    pytest.param(set_boundary(0, 0, 2.395, 5.46), "is not a whole number of sites", id="width 2.395"),
    pytest.param(set_boundary(0, 0, 2.40, 5.465), "is not the template's 5.46", id="height 5.465"),
    pytest.param(set_boundary(0, 0, 2.40, 5.455), "is not the template's 5.46", id="height 5.455"),
    pytest.param(set_boundary(0.005, 0, 2.405, 5.46), "must start at the origin", id="off origin"),
    pytest.param(add_boundary(0, 0, 2.88, 5.46), "expected one prBoundary box", id="two boundaries"),
    pytest.param(add_top("nokit_cell"), "expected one top cell, found 2", id="two top cells"),
])
def test_bad_layout_fails(inv_2, tmp_path, change, rule):
    path = variant(inv_2, tmp_path, change)
    with pytest.raises(LefError) as caught:
        lef.abstract(path, INV_2_CDL, TEMPLATE)
    assert rule in str(caught.value)
    print(f"refused: {caught.value}")


def test_missing_gds_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    with pytest.raises(LefError, match="no such layout"):
        lef.main(["--out", str(tmp_path), "nokit_cell"])
    assert not any(tmp_path.iterdir())
    print("refused without build/gds/corvane_nokit_cell.gds, nothing written")


def test_boundary_on_the_grid_passes(inv_2, tmp_path):
    path = variant(inv_2, tmp_path, set_boundary(0, 0, 2.40, 5.46))
    text = lef.abstract(path, INV_2_CDL, TEMPLATE)
    assert "  SIZE 2.4 BY 5.46 ;\n" in text
    print("redrawn 2.40 x 5.46 prBoundary passes")


def test_loose_metal_goes_to_obs(inv_2, tmp_path):
    path = variant(inv_2, tmp_path, add_metal(2.02, 2.30, 2.18, 2.70))
    text = lef.abstract(path, INV_2_CDL, TEMPLATE)
    assert "  OBS\n    LAYER Metal1 ;\n        RECT 2.02 2.3 2.18 2.7 ;\n  END\n" in text
    print("unlabelled Metal1 written as OBS")


def test_label_in_child_cell(inv_2, tmp_path):
    path = variant(inv_2, tmp_path, label_in_child)
    assert lef.abstract(path, INV_2_CDL, TEMPLATE) == lef.abstract(inv_2, INV_2_CDL, TEMPLATE)
    print("A label placed through a child cell gives the same MACRO")
