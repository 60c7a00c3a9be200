"""Tap originality against the kit's cells."""

import os
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
TAP_GDS = ROOT / "build/gds/corvane_tap.gds"
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
COMPARED = [(1, 0), (5, 0), (8, 0)]
METAL1 = (8, 0)
BOUNDARY = (189, 4)
ORIENTATIONS = [db.Trans(rotation, mirror, 0, 0) for mirror in (False, True) for rotation in range(4)]
KIT_HEIGHT = 3.78
TAP_HEIGHT = 5.46


class LayoutError(Exception):
    pass


def read_layout(path):
    """Layout of a GDS file, or LayoutError if the file is missing or cannot be read."""
    if not path.is_file():
        raise LayoutError(f"{path} is missing: run make first")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}") from None
    return layout


def read_cell(path):
    """Layout and top cell of a one-cell GDS with a prBoundary."""
    layout = read_layout(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path} holds {len(tops)} top cells, expected one")
    if boundary(layout, tops[0]).empty():
        raise LayoutError(f"{path} has no prBoundary")
    return layout, tops[0]


def boundary(layout, cell):
    return db.Region(cell.begin_shapes_rec(layout.layer(*BOUNDARY))).bbox()


def layers(layout, cell, trans=db.Trans()):
    """Activ, GatPoly and Metal1 of a cell, turned and moved so its boundary starts at the origin."""
    turned = db.Region(cell.begin_shapes_rec(layout.layer(*BOUNDARY))).transformed(trans).bbox()
    shift = db.Trans(-turned.left, -turned.bottom)
    return [db.Region(cell.begin_shapes_rec(layout.layer(*key))).merged().transformed(trans).transformed(shift)
            for key in COMPARED]


def equal_somehow(ours, kit):
    """True if any orientation of the kit cell gives the same three layers."""
    for trans in ORIENTATIONS:
        if all((a ^ b).is_empty() for a, b in zip(ours, kit(trans))):
            return True
    return False


def kit_cells(kit):
    return [cell for cell in kit.each_cell() if not boundary(kit, cell).empty()]


def junk(path):
    path.write_bytes(b"not a layout\n\x07\xff")


def cut_short(path):
    layout = db.Layout()
    cell = layout.create_cell("corvane_tap")
    cell.shapes(layout.layer(*BOUNDARY)).insert(db.Box(0, 0, 480, 5460))
    layout.write(str(path))
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])


@pytest.fixture(scope="module")
def kit():
    return read_layout(KIT_GDS)


def test_tap_differs_from_every_kit_cell(kit):
    layout, tap = read_cell(TAP_GDS)
    ours = layers(layout, tap)
    cells = kit_cells(kit)
    for number, cell in enumerate(cells, 1):
        assert not equal_somehow(ours, lambda trans: layers(kit, cell, trans)), f"corvane_tap equals {cell.name}"
        if number % 20 == 0:
            print(f"compared {number} of {len(cells)} kit cells")
    assert len(cells) > 50
    print(f"corvane_tap differs from all {len(cells)} kit cells in Activ, GatPoly and Metal1")


def test_heights_keep_the_tap_apart(kit):
    # The comparison above cannot find a match on this template. Every kit cell is 3.78 um high
    # with its rails centred on the top and bottom boundary edges, so its Metal1 spans the height
    # plus one rail width, and a whole number of sites across. The tap's Metal1 is 5.90 um high
    # and one site wide, and no turn or mirror of a kit cell gives that size.
    layout, tap = read_cell(TAP_GDS)
    height = boundary(layout, tap).to_dtype(layout.dbu).height()
    extent = db.Region(tap.begin_shapes_rec(layout.layer(*METAL1))).bbox().to_dtype(layout.dbu)
    assert height == pytest.approx(TAP_HEIGHT)
    print(f"corvane_tap: prBoundary {height:.2f} um high, Metal1 {extent.width():.2f} x {extent.height():.2f} um")

    # Check every kit cell's height and Metal1 size in both turns
    heights = set()
    for cell in kit_cells(kit):
        kit_height = boundary(kit, cell).to_dtype(kit.dbu).height()
        kit_extent = db.Region(cell.begin_shapes_rec(kit.layer(*METAL1))).bbox().to_dtype(kit.dbu)
        assert kit_height == pytest.approx(KIT_HEIGHT), f"{cell.name} is {kit_height} um high"
        sizes = {(kit_extent.width(), kit_extent.height()), (kit_extent.height(), kit_extent.width())}
        assert all(size != pytest.approx((extent.width(), extent.height())) for size in sizes), cell.name
        heights.add(round(kit_height, 3))
    print(f"every kit cell is {sorted(heights)} um high, so none can match a {TAP_HEIGHT} um tap")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(LayoutError, match="is missing") as caught:
        read_cell(tmp_path / "corvane_tap.gds")
    print(f"refused: {caught.value}")


@pytest.mark.parametrize("spoil", [junk, cut_short], ids=["junk bytes", "cut short"])
def test_garbled_layout_fails(tmp_path, spoil):
    path = tmp_path / "corvane_tap.gds"
    spoil(path)
    with pytest.raises(LayoutError, match="cannot be read") as caught:
        read_cell(path)
    print(f"refused: {caught.value}")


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
