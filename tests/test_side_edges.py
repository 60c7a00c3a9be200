"""Wide Metal1 at the side edges of the built cells."""

from pathlib import Path

import klayout.db as db
import pytest

from corvane.draw import LAYERS
from tests.test_platform import CELLS

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"

# M1.e: 0.22 um beside a line wider than 0.30 um, over a parallel run of more than 1.0 um. A
# neighbour's Metal1 may reach the shared edge, and the kit's deck as signoff runs it gave no marker
# for two wide straps facing each other, so the cells are held to the rule on their own side.
WIDE = 0.30
SPACE = 0.22
RUN = 1.0


def long_wide_runs(path):
    """[(x1, y1, x2, y2)] in um: each part of a wide Metal1 line that runs more than RUN within SPACE of a side edge."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path}: no such GDS")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["prBoundary"])))
    metal = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).merged()
    if boundary.is_empty() or metal.is_empty():
        raise ValueError(f"{path}: no prBoundary or no Metal1 in {top.name}")

    # keep what is wider than WIDE, as the kit's deck does: shrink by half of it, then grow back
    half = round(WIDE / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)
    edge = boundary.bbox()
    space = round(SPACE / layout.dbu)
    bands = db.Region()
    bands.insert(db.Box(edge.left, edge.bottom - space, edge.left + space, edge.top + space))
    bands.insert(db.Box(edge.right - space, edge.bottom - space, edge.right, edge.top + space))
    runs = []
    for part in (wide & bands).each():
        box = part.bbox().to_dtype(layout.dbu)
        if box.height() > RUN + 1e-6:
            runs.append((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
    return sorted(runs)


def strap_cell(path, *straps, width=1.92):
    """A GDS of one row cell frame with Metal1 straps (x1, y1, x2, y2) in um, drawn in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("nokit_cell")
    top.shapes(layout.layer(*LAYERS["prBoundary"])).insert(db.DBox(0, 0, width, 5.46))
    for strap in straps:
        top.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(*strap))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("cell", CELLS)
def test_wide_metal1_at_a_side_edge_runs_at_most_1um(cell):
    runs = long_wide_runs(GDS / f"corvane_{cell}.gds")
    print(f"corvane_{cell}: {len(runs)} wide Metal1 runs over {RUN} um within {SPACE} um of a side edge {runs}")
    assert runs == []


@pytest.mark.parametrize("strap, found", [
    ((0.095, 1.72, 0.58, 3.36), True),  # a strap widened over the whole middle channel
    ((0.095, 2.12, 0.58, 2.92), False),  # the same over the pin window only
    ((0.095, 2.00, 0.58, 3.005), True),  # a run 5 nm over 1.0 um
    ((0.095, 2.00, 0.58, 3.00), False),  # a run of 1.0 um
    ((0.215, 1.72, 0.70, 3.36), True),  # 5 nm inside the 0.22 um band
    ((0.22, 1.72, 0.70, 3.36), False),  # on the band's edge
    ((0.095, 1.72, 0.40, 3.36), True),  # 0.305 um wide
    ((0.095, 1.72, 0.395, 3.36), False),  # 0.30 um wide
    ((1.34, 1.72, 1.825, 3.36), True),  # at the right edge, from the left
    ((1.435, 1.72, 1.92, 3.36), True),  # at the right edge, touching it
], ids=["channel", "window", "run over", "run at", "band inside", "band edge",
        "wide", "not wide", "right edge", "right touching"])
def test_long_wide_run_cases(tmp_path, strap, found):
    runs = long_wide_runs(strap_cell(tmp_path / "nokit_cell.gds", strap))
    print(f"strap {strap}: runs {runs}")
    assert bool(runs) == found


def test_two_runs_come_in_order(tmp_path):
    # both edges at once, drawn right first and then left first, give the same sorted list
    for straps in ([(1.435, 1.72, 1.92, 3.36), (0.095, 1.60, 0.58, 3.36)],
                   [(0.095, 1.60, 0.58, 3.36), (1.435, 1.72, 1.92, 3.36)]):
        runs = long_wide_runs(strap_cell(tmp_path / "nokit_cell.gds", *straps))
        print(f"drawn {straps}: runs {runs}")
        assert runs == [(0.095, 1.6, 0.22, 3.36), (1.7, 1.72, 1.92, 3.36)]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no such GDS"):
        long_wide_runs(tmp_path / "absent.gds")
    print("a missing GDS refused")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a GDS stream")
    with pytest.raises(RuntimeError):
        long_wide_runs(path)
    print("a garbled GDS refused")


def test_cell_without_boundary_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("nokit_cell")
    top.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0.095, 1.72, 0.58, 3.36))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(ValueError, match="no prBoundary or no Metal1"):
        long_wide_runs(tmp_path / "bare.gds")
    print("a cell without prBoundary refused")
