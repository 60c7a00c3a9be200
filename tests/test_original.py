"""Tap originality against the kit's cells."""

import os
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
COMPARED = [(1, 0), (5, 0), (8, 0)]
BOUNDARY = (189, 4)
ORIENTATIONS = [db.Trans(rotation, mirror, 0, 0) for mirror in (False, True) for rotation in range(4)]


def layers(layout, cell, trans=db.Trans()):
    """Activ, GatPoly and Metal1 of a cell, turned and moved so its boundary starts at the origin."""
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*BOUNDARY))).transformed(trans).bbox()
    shift = db.Trans(-boundary.left, -boundary.bottom)
    return [db.Region(cell.begin_shapes_rec(layout.layer(*key))).merged().transformed(trans).transformed(shift)
            for key in COMPARED]


def equal_somehow(ours, kit):
    """True if any orientation of the kit cell gives the same three layers."""
    for trans in ORIENTATIONS:
        if all((a ^ b).is_empty() for a, b in zip(ours, kit(trans))):
            return True
    return False


@pytest.fixture(scope="module")
def kit():
    if not KIT_GDS.is_file():
        pytest.fail(f"no kit GDS at {KIT_GDS}")
    layout = db.Layout()
    layout.read(str(KIT_GDS))
    return layout


def test_tap_differs_from_every_kit_cell(kit):
    # signoff's original check leaves out cells with no device, so the tap is compared here
    gds = ROOT / "build/gds/corvane_tap.gds"
    assert gds.is_file(), "run make first"
    layout = db.Layout()
    layout.read(str(gds))
    ours = layers(layout, layout.top_cells()[0])
    compared = 0
    for cell in kit.each_cell():
        if db.Region(cell.begin_shapes_rec(kit.layer(*BOUNDARY))).is_empty():
            continue
        assert not equal_somehow(ours, lambda trans: layers(kit, cell, trans)), cell.name
        compared += 1
    assert compared > 50
    print(f"corvane_tap differs from {compared} kit cells in Activ, GatPoly and Metal1")


def test_comparison_finds_a_turned_copy(kit):
    cell = kit.cell("sg13g2_fill_2")
    turned = layers(kit, cell, db.Trans(db.Trans.M90))
    assert equal_somehow(turned, lambda trans: layers(kit, cell, trans))
    print("a mirrored sg13g2_fill_2 is found equal to itself")


def test_comparison_sees_one_grid_step(kit):
    cell = kit.cell("sg13g2_fill_2")
    moved = layers(kit, cell)
    moved[2] = moved[2].moved(0, 5)
    assert not equal_somehow(moved, lambda trans: layers(kit, cell, trans))
    print("Metal1 moved by 5 nm is seen as different")
