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


def test_pin_of_two_shapes_has_one_label():
    cell = Cell("nokit_cell", 1.92)
    cell.pin("A", 0.32, 1.33, 0.58, 3.75)
    cell.pin("A", 0.095, 1.72, 0.32, 3.36)
    labels = texts(cell.layout)
    print(f"pin shapes {boxes(cell.layout, cell.top, 'Metal1.pin')}, labels {labels}")
    assert boxes(cell.layout, cell.top, "Metal1.pin") == [(95, 1720, 320, 3360), (320, 1330, 580, 3750)]
    assert labels == [("nokit_cell", 8, 25, "A", 450, 2540)]


# butted sources

@pytest.mark.parametrize("row, source_x, expected", [
    ("nmos", 0.45, (150, 480, 300, 1220)),
    ("pmos", 0.45, (150, 3860, 300, 4980)),
    ("nmos", 1.47, (1620, 480, 1770, 1220)),
    ("pmos", 1.47, (1620, 3860, 1770, 4980)),
], ids=["nmos left", "pmos left", "nmos right", "pmos right"])
def test_butt_fills_to_the_column(row, source_x, expected):
    cell = Cell("nokit_cell", 1.92)
    cell.butt(row, source_x)
    activ = boxes(cell.layout, cell.top, "Activ")
    print(f"{row} source at {source_x}: Activ {activ}")
    assert activ == [expected]
    assert cell.butted


@pytest.mark.parametrize("source_x, expected", [
    (0.35, (150, 480, 200, 1220)),
    (1.57, (1720, 480, 1770, 1220)),
], ids=["left", "right"])
def test_butt_on_the_least_end(source_x, expected):
    # Cont 0.09 inside the pSD column edge at 0.18, gate edge 0.54 from the cell edge
    cell = Cell("nokit_cell", 1.92)
    cell.butt("nmos", source_x)
    assert boxes(cell.layout, cell.top, "Activ") == [expected]
    print(f"source at {source_x} butted on the least end")


@pytest.mark.parametrize("source_x", [0.345, 1.575], ids=["left", "right"])
def test_butt_past_the_least_end_fails(source_x):
    cell = Cell("nokit_cell", 1.92)
    with pytest.raises(DrawError, match="below ends.butted"):
        cell.butt("nmos", source_x)
    assert not cell.butted
    print(f"source at {source_x} refused")


def test_butt_unknown_row_fails():
    cell = Cell("nokit_cell", 1.92)
    with pytest.raises(DrawError, match="no device row 'ring'"):
        cell.butt("ring", 0.45)
    print("row 'ring' refused")


def fake_devices(cell):
    """Two device cells, each with one pSD box, without running the generator."""
    psd = cell.index["pSD"]
    for key in ("sg13_lv_pmos_w2240_l130_nf2", "sg13_lv_nmos_w1480_l130_nf2"):
        device = cell.layout.create_cell(key)
        device.shapes(psd).insert(db.Box(-840, -860, 840, 860))
        cell.devices[key] = device
        cell.top.insert(db.CellInstArray(device.cell_index(), db.Trans(960, 4420)))


def psd_by_cell(path):
    layout = read_gds(path)
    index = layout.layer(*draw.LAYERS["pSD"])
    return {cell.name: cell.shapes(index).size() for cell in layout.each_cell() if cell.name != "nokit_cell"}


def test_butted_cell_drops_pmos_psd(tmp_path):
    cell = Cell("nokit_cell", 1.92)
    fake_devices(cell)
    cell.butt("nmos", 0.45)
    found = psd_by_cell(cell.write(tmp_path / "nokit_cell.gds"))
    print(f"pSD shapes by device cell: {found}")
    assert found == {"sg13_lv_pmos_w2240_l130_nf2": 0, "sg13_lv_nmos_w1480_l130_nf2": 1}


def test_plain_cell_keeps_pmos_psd(tmp_path):
    cell = Cell("nokit_cell", 1.92)
    fake_devices(cell)
    found = psd_by_cell(cell.write(tmp_path / "nokit_cell.gds"))
    print(f"pSD shapes by device cell: {found}")
    assert found == {"sg13_lv_pmos_w2240_l130_nf2": 1, "sg13_lv_nmos_w1480_l130_nf2": 1}


# transistors drawn on the row

@pytest.mark.parametrize("low, high, centres", [
    (0.55, 1.15, [680, 1020]),
    (3.93, 4.91, [4080, 4420, 4760]),
    (4.32, 4.91, [4445, 4785]),
    (0.55, 0.76, [655]),
    (0.55, 1.045, [800]),
    (0.55, 1.05, [630, 970]),
], ids=["NMOS row", "PMOS row", "PMOS top part", "one Cont", "just under two", "just two"])
def test_contacts_fill_the_span(low, high, centres):
    cell = Cell("nokit_cell", 2.40)
    cell.contacts(0.48, low, high)
    found = boxes(cell.layout, cell.top, "Cont")
    assert [(bottom + top) // 2 for _, bottom, _, top in found] == centres
    assert all((left, right) == (400, 560) and top - bottom == 160 for left, bottom, right, top in found)
    assert all(bottom >= round(low * 1000) and top <= round(high * 1000) for _, bottom, _, top in found)
    print(f"Cont between {low} and {high} at y {centres} nm")


def test_contacts_without_room_fail():
    cell = Cell("nokit_cell", 2.40)
    with pytest.raises(DrawError, match="no room for a Cont between y 0.55 and 0.705"):
        cell.contacts(0.48, 0.55, 0.705)
    assert cell.top.shapes(cell.index["Cont"]).is_empty()
    print("a span 5 nm short of one Cont refused")


@pytest.mark.parametrize("row, expected", [
    ("nmos", (415, 300, 545, 1400)),
    ("pmos", (415, 3680, 545, 5160)),
])
def test_gate_crosses_its_row_with_end_caps(row, expected):
    cell = Cell("nokit_cell", 2.40)
    cell.gate(row, 0.48)
    cell.activ(row, 0.20, 0.80)
    assert boxes(cell.layout, cell.top, "GatPoly") == [expected]
    low, high = getattr(cell.template, row)
    assert boxes(cell.layout, cell.top, "Activ") == [(200, round(low * 1000), 800, round(high * 1000))]
    print(f"{row} gate {expected} nm with 0.18 um end caps over its Activ")


@pytest.mark.parametrize("call", ["activ", "gate", "metal_span"])
def test_unknown_row_fails_everywhere(call):
    cell = Cell("nokit_cell", 2.40)
    arguments = {"activ": ("well", 0.2, 0.8), "gate": ("well", 0.48), "metal_span": ("well",)}[call]
    with pytest.raises(DrawError, match="no device row 'well'"):
        getattr(cell, call)(*arguments)
    print(f"{call} refused the row 'well'")


def test_metal_span_stops_inside_the_row():
    cell = Cell("nokit_cell", 2.40)
    assert cell.metal_span("nmos") == pytest.approx((0.55, 1.15), abs=1e-9)
    assert cell.metal_span("pmos") == pytest.approx((3.93, 4.91), abs=1e-9)
    print("source and drain Metal1 0.07 um inside both rows")
