"""Cases for our latch-up rules (rules/latchup.drc), made from the real corvane_inv_2.

Each case edits a copy of build/gds/corvane_inv_2.gds with klayout.db and writes it to a GDS in
the test's own folder; no case GDS is committed. CASES maps a case name to its edit and to the
rule parts that must report markers (an empty dict: the case must pass). A case "past" a limit
sits one grid step (5 nm) beyond it; its partner "inside" sits on the limit or one step inside.
"""

import klayout.db as db

GRID = 5  # nm, the template's grid
WIDTH = 2400  # corvane_inv_2 in nm
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, cell, key):
    return db.Region(cell.shapes(layout.layer(*key)))


def replace(layout, cell, key, new):
    shapes = cell.shapes(layout.layer(*key))
    shapes.clear()
    shapes.insert(new)


def box(x1, y1, x2, y2):
    """A region of one box, corners in nm."""
    return db.Region(db.Box(x1, y1, x2, y2))


def cut(key, x1, y1, x2, y2):
    def edit(layout, cell):
        replace(layout, cell, key, region(layout, cell, key) - box(x1, y1, x2, y2))
    return edit


def add(key, x1, y1, x2, y2):
    """Insert one box as a shape of its own, not merged with what is there."""
    def edit(layout, cell):
        cell.shapes(layout.layer(*key)).insert(db.Box(x1, y1, x2, y2))
    return edit


def keep_conts(y, count):
    """Keep only the first `count` band Cont centred on y (nm) and remove the others."""
    def edit(layout, cell):
        shapes = cell.shapes(layout.layer(*CONT))
        band = sorted((s for s in shapes.each() if s.box.center().y == y), key=lambda s: s.box.left)
        if not band:
            raise ValueError(f"no band Cont at y = {y} nm")
        for shape in band[count:]:
            shapes.erase(shape)
    return edit


def move_device(prefix, dy):
    def edit(layout, cell):
        moved = 0
        for inst in cell.each_inst():
            if inst.cell.name.startswith(prefix):
                inst.transform(db.Trans(0, dy))
                moved += 1
        if moved != 1:
            raise ValueError(f"{moved} instances of {prefix}, expected one")
    return edit


def both(*edits):
    def edit(layout, cell):
        for one in edits:
            one(layout, cell)
    return edit


def unchanged(layout, cell):
    pass


# P+ ring: band -150..150, middle segment 1680..1980, side columns -150..150 and 2250..2550
# N+ ring: middle segment 2460..2760, band 5310..5610
P_MIDDLE = (1680, 1980)
N_MIDDLE = (2460, 2760)
GAP_X = 300
CASES = {
    # LU1
    "lu1_real_cell": (unchanged, {}),
    "lu1_ring_narrow": (cut(ACTIV, 150, P_MIDDLE[0], WIDTH - 150, P_MIDDLE[0] + GRID), {"LU1": {"narrow"}}),
    "lu1_ring_gap": (cut(ACTIV, GAP_X, P_MIDDLE[0], GAP_X + GRID, P_MIDDLE[1]), {"LU1": {"open"}}),
    "lu1_gap_bridged": (both(cut(ACTIV, GAP_X, P_MIDDLE[0], GAP_X + GRID, P_MIDDLE[1]),
                             add(ACTIV, GAP_X - 100, P_MIDDLE[0], GAP_X + 105, P_MIDDLE[1])), {}),
    "lu1_untied": (keep_conts(0, 0), {"LU1": {"untied"}}),
    "lu1_one_tie": (keep_conts(0, 1), {}),
    # LU2
    "lu2_ring_narrow": (cut(ACTIV, 150, N_MIDDLE[0], WIDTH - 150, N_MIDDLE[0] + GRID), {"LU2": {"narrow"}}),
    "lu2_ring_gap": (cut(ACTIV, GAP_X, N_MIDDLE[0], GAP_X + GRID, N_MIDDLE[1]), {"LU2": {"open"}}),
    "lu2_gap_bridged": (both(cut(ACTIV, GAP_X, N_MIDDLE[0], GAP_X + GRID, N_MIDDLE[1]),
                             add(ACTIV, GAP_X - 100, N_MIDDLE[0], GAP_X + 105, N_MIDDLE[1])), {}),
    "lu2_untied": (keep_conts(5460, 0), {"LU2": {"untied"}}),
    "lu2_one_tie": (keep_conts(5460, 1), {}),
    "lu2_psd_across_ring": (add(PSD, GAP_X, N_MIDDLE[0], GAP_X + GRID, N_MIDDLE[1]),
                            {"LU2": {"open"}, "LU4": {"psd outside"}}),
    # LU3: the template puts NMOS Activ (top 1220) and PMOS Activ (bottom 3860) exactly 2.64 apart
    "lu3_nmos_up": (move_device("sg13_lv_nmos", GRID), {"LU3": {"near"}}),
    "lu3_pmos_down": (move_device("sg13_lv_pmos", -GRID), {"LU3": {"near"}}),
    "lu3_nmos_down": (move_device("sg13_lv_nmos", -GRID), {}),
    # LU4
    "lu4_nwell_bottom_up": (cut(NWELL, -390, 2220, WIDTH + 390, 2220 + GRID), {"LU4": {"nwell"}}),
    "lu4_nwell_bottom_down": (add(NWELL, -390, 2220 - GRID, WIDTH + 390, 2220), {"LU4": {"nwell"}}),
    "lu4_nwell_side_in": (cut(NWELL, WIDTH + 390 - GRID, 2220, WIDTH + 390, 5850), {"LU4": {"nwell"}}),
    "lu4_psd_column_narrow": (cut(PSD, -180, -180, -180 + GRID, 2010), {"LU4": {"frame open"}}),
    "lu4_window_wide": (add(PSD, 180 - GRID, 2790, 180, 5280), {"LU4": {"psd outside"}}),
    "lu4_window_narrow": (cut(PSD, 180, 2790, 180 + GRID, 5280), {}),
    # LU5: the NMOS gate bar ends at 1610, below the P+ middle segment (1680)
    "lu5_poly_into_ring": (add(GATPOLY, 570, 1610, 1520, P_MIDDLE[0] + GRID), {"LU5": {"over ring"}}),
    "lu5_poly_to_ring_edge": (add(GATPOLY, 570, 1610, 1520, P_MIDDLE[0]), {}),
    "lu5_poly_across_ring": (add(GATPOLY, 570, 1610, 700, 2050), {"LU5": {"over ring"}}),
}


def make(name, source, path):
    """Write case `name`, made from the corvane_inv_2 GDS at `source`, to `path`."""
    edit, _ = CASES[name]
    layout, cell = read(source)
    edit(layout, cell)
    layout.write(str(path))
    return path


def expected(name):
    return CASES[name][1]
