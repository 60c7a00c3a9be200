"""Layout helper tests."""

import klayout.db as db
import pytest

from corvane import draw
from corvane.draw import Cell, DrawError


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def boxes(layout, cell, layer):
    index = layout.layer(*draw.LAYERS[layer])
    return sorted((shape.box.left, shape.box.bottom, shape.box.right, shape.box.top)
                  for shape in cell.shapes(index).each() if shape.is_box())


def texts(layout):
    """[(cell name, layer, datatype, string, x, y)] for every text in the layout."""
    found = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    point = shape.text.trans.disp
                    found.append((cell.name, info.layer, info.datatype, shape.text.string, point.x, point.y))
    return found


@pytest.mark.parametrize("width", [2.405, 0, -0.48])
def test_bad_width_fails(width):
    with pytest.raises(DrawError, match="not a whole number of sites"):
        Cell("nokit_cell", width)
    print(f"width {width} refused")


def test_whole_sites_pass():
    cell = Cell("nokit_cell", 2.40)
    assert cell.template.sites(cell.width) == 5
    print("width 2.40 accepted as five sites")


@pytest.mark.parametrize("corners, rule", [
    ((0.1234, 0, 0.50, 0.50), "off the 0.005 um grid"),
    ((0.1004, 0, 0.50, 0.50), "off the 0.005 um grid"),
    ((0.50, 0, 0.50, 0.50), "empty Metal1 box"),
    ((0.50, 0, 0.40, 0.50), "empty Metal1 box"),
    ((0, 0.50, 0.50, 0.50), "empty Metal1 box"),
], ids=["off grid", "under a nanometre off", "zero width", "reversed x", "zero height"])
def test_bad_box_fails(corners, rule):
    cell = Cell("nokit_cell", 2.40)
    with pytest.raises(DrawError, match=rule):
        cell.box("Metal1", *corners)
    assert cell.top.shapes(cell.index["Metal1"]).is_empty()
    print(f"box {corners} refused")


def test_frame(tmp_path):
    cell = Cell("nokit_cell", 2.40)
    t = cell.template
    cell.frame()
    layout = read_gds(cell.write(tmp_path / "nokit_cell.gds"))
    top = layout.top_cell()
    height = t.dbu(t.height)

    # Check the band Cont, one per site centre on both edges
    size = t.dbu(draw.CONT)
    conts = boxes(layout, top, "Cont")
    assert all(right - left == size and top_edge - bottom == size for left, bottom, right, top_edge in conts)
    centres = sorted(((left + right) // 2, (bottom + top_edge) // 2) for left, bottom, right, top_edge in conts)
    expected = sorted((240 + 480 * k, y) for k in range(5) for y in (0, height))
    print(f"band Cont centres {centres}")
    assert centres == expected

    # Check the side ring columns
    ring = t.dbu(t.ring_width)
    columns = [box for box in boxes(layout, top, "Activ") if box[2] - box[0] == ring]
    print(f"side columns {columns}")
    assert sorted({(left + right) // 2 for left, _, right, _ in columns}) == [0, 2400]
    assert len(columns) == 4

    # Check the NWell span
    nwell = boxes(layout, top, "NWell")
    assert [(bottom, top_edge) for _, bottom, _, top_edge in nwell] == [(t.dbu(t.nwell_bottom), t.dbu(t.nwell_top))]

    # Check that texts sit in the top cell only
    labels = texts(layout)
    assert {name for name, *_ in labels} == {"nokit_cell"}
    assert sorted(labels) == [("nokit_cell", 8, 25, "VDD", 1200, height), ("nokit_cell", 8, 25, "VSS", 1200, 0)]
    print(f"NWell {nwell}, texts {labels}")


def test_device_cell_holds_no_text(tmp_path):
    cell = Cell("nokit_cell", 2.40)
    t = cell.template
    cell.frame()
    cell.device("sg13_lv_nmos", 1.48, 0.13, 2, 1.20, sum(t.nmos) / 2, run_dir=tmp_path / "run")
    layout = read_gds(cell.write(tmp_path / "nokit_cell.gds"))
    assert layout.cells() == 2
    labels = texts(layout)
    print(f"{layout.cells()} cells, texts {labels}")
    assert {name for name, *_ in labels} == {"nokit_cell"}


def test_write_leaves_one_file(tmp_path):
    cell = Cell("nokit_cell", 2.40)
    cell.frame()
    out = tmp_path / "out"
    path = cell.write(out / "nokit_cell.gds")
    path = cell.write(out / "nokit_cell.gds")
    assert sorted(entry.name for entry in out.iterdir()) == ["nokit_cell.gds"]
    layout = read_gds(path)
    assert [top.name for top in layout.top_cells()] == ["nokit_cell"]
    print(f"{out} holds only {path.name}, one top cell")


def test_failed_write_leaves_no_file(tmp_path):
    cell = Cell("nokit_cell", 2.40)
    cell.frame()

    # Point the output at a folder so that the final rename fails
    (tmp_path / "nokit_cell.gds").mkdir()
    with pytest.raises(OSError):
        cell.write(tmp_path / "nokit_cell.gds")
    assert [entry.name for entry in tmp_path.iterdir()] == ["nokit_cell.gds"]
    print("failed rename left no temporary file")


def test_pin():
    cell = Cell("nokit_cell", 2.40)
    cell.pin("A", 0.59, 1.33, 0.85, 3.75)
    layout = cell.layout
    wire = boxes(layout, cell.top, "Metal1")
    shape = boxes(layout, cell.top, "Metal1.pin")
    labels = texts(layout)
    print(f"wire {wire}, pin shape {shape}, labels {labels}")
    assert wire == shape == [(590, 1330, 850, 3750)]
    assert labels == [("nokit_cell", 8, 25, "A", 720, 2540)]
    assert cell.pins == {"A": [(0.59, 1.33, 0.85, 3.75)]}
