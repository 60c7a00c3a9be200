"""Latch-up rule cases made from plain_inv_2 and corvane_tap.

CASES maps each case to its edit and to the rule parts that must report markers (none: it must pass).
"""

import klayout.db as db

GRID = 5  # nm, the template's grid
WIDTH = 2400  # plain_inv_2 in nm
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PIN = (8, 2)
TEXT = (8, 25)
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


def keep_conts_where(keep):
    """Remove every Cont whose box fails `keep`."""
    def edit(layout, cell):
        shapes = cell.shapes(layout.layer(*CONT))
        for shape in list(shapes.each()):
            if not keep(shape.box):
                shapes.erase(shape)
    return edit


def label(key, net, x, y):
    def edit(layout, cell):
        cell.shapes(layout.layer(*key)).insert(db.Text(net, db.Trans(x, y)))
    return edit


def move_labels(key):
    """Move the rail labels from Metal1 text to another layer."""
    def edit(layout, cell):
        shapes = cell.shapes(layout.layer(*TEXT))
        rails = [s for s in shapes.each() if s.is_text() and s.text.string in ("VSS", "VDD")]
        for shape in rails:
            cell.shapes(layout.layer(*key)).insert(shape.text)
            shapes.erase(shape)
    return edit


def transform_all(trans):
    """Transform every shape and instance of the top cell."""
    def edit(layout, cell):
        for index in layout.layer_indexes():
            cell.shapes(index).transform(trans)
        for inst in cell.each_inst():
            inst.transform(trans)
    return edit


def rail_half_in_child(layout, cell):
    """Draw the left half of the VSS rail in a child cell."""
    child = layout.create_cell("vss_rail")
    replace(layout, cell, METAL1, region(layout, cell, METAL1) - box(0, -220, WIDTH // 2, 220))
    child.shapes(layout.layer(*METAL1)).insert(db.Box(0, -220, WIDTH // 2, 220))
    cell.insert(db.CellInstArray(child.cell_index(), db.Trans()))


def extra_device(prefix, dy):
    """Place a second copy of a device, dy below the first."""
    def edit(layout, cell):
        inst = next(i for i in cell.each_inst() if i.cell.name.startswith(prefix))
        cell.insert(db.CellInstArray(inst.cell_index, db.Trans(inst.trans.disp.x, inst.trans.disp.y + dy)))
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


def flatten(layout, cell):
    """Flatten the devices into the top cell, so that a cut reaches their own layers."""
    cell.flatten(True)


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
# NMOS and PMOS Activ run from x 540 to 1860 with the drain between the gates (1010..1390)
NMOS = (480, 1220)
PMOS = (3860, 4980)
DRAIN_X = (1010, 1390)
# strap and Cont right of the NMOS and PMOS, clear of the cell's own Metal1
STRAP_X = (2100, 2360)
CONT_X = (2150, 2310)
CASES = {
    # LU1
    "lu1_real_cell": (unchanged, {}),
    "lu1_ring_narrow": (cut(ACTIV, 150, P_MIDDLE[0], WIDTH - 150, P_MIDDLE[0] + GRID), {"LU1": {"narrow"}}),
    "lu1_ring_gap": (cut(ACTIV, GAP_X, P_MIDDLE[0], GAP_X + GRID, P_MIDDLE[1]), {"LU1": {"open"}}),
    "lu1_gap_bridged": (both(cut(ACTIV, GAP_X, P_MIDDLE[0], GAP_X + GRID, P_MIDDLE[1]),
                             add(ACTIV, GAP_X - 100, P_MIDDLE[0], GAP_X + 105, P_MIDDLE[1])), {}),
    "lu1_untied": (keep_conts(0, 0), {"LU1": {"untied"}, "LU6": {"P+ ring"}}),
    "lu1_one_tie": (keep_conts(0, 1), {}),
    # LU2
    "lu2_ring_narrow": (cut(ACTIV, 150, N_MIDDLE[0], WIDTH - 150, N_MIDDLE[0] + GRID), {"LU2": {"narrow"}}),
    "lu2_ring_gap": (cut(ACTIV, GAP_X, N_MIDDLE[0], GAP_X + GRID, N_MIDDLE[1]), {"LU2": {"open"}}),
    "lu2_gap_bridged": (both(cut(ACTIV, GAP_X, N_MIDDLE[0], GAP_X + GRID, N_MIDDLE[1]),
                             add(ACTIV, GAP_X - 100, N_MIDDLE[0], GAP_X + 105, N_MIDDLE[1])), {}),
    "lu2_untied": (keep_conts(5460, 0), {"LU2": {"untied"}, "LU6": {"N+ ring"}}),
    "lu2_one_tie": (keep_conts(5460, 1), {}),
    "lu2_psd_across_ring": (add(PSD, GAP_X, N_MIDDLE[0], GAP_X + GRID, N_MIDDLE[1]),
                            {"LU2": {"open"}, "LU3": {"near"}, "LU4": {"psd outside"}}),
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
    # from a probe of the deck: rings closed or tied by the wrong means
    "probe_metal_bridge": (both(cut(ACTIV, GAP_X, P_MIDDLE[0], GAP_X + GRID, P_MIDDLE[1]),
                                add(METAL1, 200, 1700, 405, 1960), add(CONT, 220, 1750, 380, 1910)),
                           {"LU1": {"open"}}),
    "probe_poly_bridge": (both(cut(ACTIV, GAP_X, P_MIDDLE[0], GAP_X + GRID, P_MIDDLE[1]),
                               add(GATPOLY, 200, 1680, 405, 1980)), {"LU1": {"open"}, "LU5": {"over ring"}}),
    "probe_corner_point": (both(cut(ACTIV, 2000, 1680, 2550, 1980), add(ACTIV, 2000, 1380, 2550, 1680),
                                add(PSD, 1970, 1350, 2220, 1650)), {"LU1": {"open"}}),
    "probe_cont_beside_ring": (both(keep_conts_where(lambda b: b.center().y != 0),
                                    add(METAL1, 1070, 100, 1330, 360), add(CONT, 1120, 150, 1280, 310)),
                               {"LU1": {"untied"}, "LU6": {"P+ ring"}}),
    "probe_stray_vss_label": (both(keep_conts_where(lambda b: b.center().y != 0),
                                   add(CONT, 2150, 1750, 2310, 1910), add(METAL1, 2080, 1680, 2380, 1980),
                                   label(TEXT, "VSS", 2230, 1830)), {"LU1": {"untied"}, "LU6": {"P+ ring"}}),
    "probe_split_rail_labelled": (both(cut(METAL1, 900, -220, 1100, 220), cut(PIN, 900, -220, 1100, 220),
                                       keep_conts_where(lambda b: not (b.center().y == 0 and b.left > 900)),
                                       label(TEXT, "VSS", 400, 0)), {"LU1": {"untied"}, "LU6": {"P+ ring"}}),
    "probe_split_rail_joined_on_metal2": (both(cut(METAL1, 900, -220, 1100, 220), cut(PIN, 900, -220, 1100, 220),
                                               keep_conts_where(lambda b: not (b.center().y == 0 and b.left > 900)),
                                               add((19, 0), 300, -95, 490, 95), add((19, 0), 1900, -95, 2090, 95),
                                               add((10, 0), 200, -150, 2190, 150)),
                                          {"LU1": {"untied"}, "LU6": {"P+ ring"}}),
    "probe_p_ring_also_on_vdd": (both(add(CONT, 2150, 1750, 2310, 1910), add(METAL1, 2100, 1700, 2360, 5460)),
                                 {"LU1": {"on VDD"}}),
    "probe_p_ring_only_on_vdd": (both(keep_conts_where(lambda b: b.center().y != 0),
                                      add(CONT, 2150, 1750, 2310, 1910), add(METAL1, 2100, 1700, 2360, 5460)),
                                 {"LU1": {"untied", "on VDD"}, "LU6": {"P+ ring"}}),
    "probe_rails_shorted": (add(METAL1, 2100, 0, 2360, 5460), {"LU1": {"on VDD"}, "LU2": {"on VSS"}}),
    "probe_labels_on_pin_layer": (move_labels(PIN),
                                  {"LU1": {"untied"}, "LU2": {"untied"}, "LU6": {"P+ ring", "N+ ring"}}),
    "probe_rail_half_in_child": (rail_half_in_child, {}),
    # from a probe of the deck: junctions outside the rings or too near
    "probe_p_diode_near_nmos": (both(add(ACTIV, 600, 2970, 1800, 3300), add(CONT, 1120, 3060, 1280, 3220)),
                                {"LU3": {"near"}}),
    "probe_n_diode_near_pmos": (add(ACTIV, 1600, 1300, 2040, 1470), {"LU3": {"near"}}),
    "probe_n_diffusion_between_rings": (add(ACTIV, 600, 2020, 1800, 2180), {"LU1": {"open"}, "LU3": {"near"}}),
    "probe_rings_joined": (add(ACTIV, -150, 1980, 150, 2460), {"LU1": {"open"}, "LU3": {"near"}}),
    "probe_nmos_outside_ring": (extra_device("sg13_lv_nmos", -1850), {"LU1": {"open"}}),
    "probe_psd_gap_in_band": (cut(PSD, 1000, -180, 1005, 180), {"LU1": {"open"}, "LU4": {"frame open"}}),
    "probe_nwell_pocket_in_nmos": (add(NWELL, 300, 300, 500, 500), {"LU4": {"nwell"}}),
    # from a probe of the deck: sound layouts that must pass
    "probe_p_stub_on_column": (both(add(ACTIV, 150, 600, 330, 800), add(PSD, 180, 540, 360, 860)), {}),
    "probe_p_stub_on_band": (both(add(ACTIV, 1000, 150, 1300, 260), add(PSD, 930, 150, 1370, 330)), {}),
    "probe_mirrored": (transform_all(db.Trans(db.Trans.M90, WIDTH, 0)), {}),
    "probe_upside_down": (transform_all(db.Trans(db.Trans.M0, 0, 5460)),
                          {"LU1": {"untied"}, "LU2": {"untied"}, "LU4": {"nwell", "frame open", "psd outside"},
                           "LU6": {"P+ ring", "N+ ring"}}),
    # Cont only partly on the tie or partly under the rail: one grid step of overlap joins the rails
    "lu1_cont_partly_under_vdd": (both(add(CONT, CONT_X[0], 1750, CONT_X[1], 1910),
                                       add(METAL1, STRAP_X[0], 1910 - GRID, STRAP_X[1], 5460)), {"LU1": {"on VDD"}}),
    "lu1_cont_beside_vdd": (both(add(CONT, CONT_X[0], 1750, CONT_X[1], 1910),
                                 add(METAL1, STRAP_X[0], 1910, STRAP_X[1], 5460)), {}),
    "lu1_cont_partly_on_ring": (both(add(CONT, CONT_X[0], P_MIDDLE[1] - GRID, CONT_X[1], P_MIDDLE[1] + 155),
                                     add(METAL1, STRAP_X[0], 1920, STRAP_X[1], 5460)), {"LU1": {"on VDD"}}),
    "lu1_cont_above_ring": (both(add(CONT, CONT_X[0], P_MIDDLE[1], CONT_X[1], P_MIDDLE[1] + 160),
                                 add(METAL1, STRAP_X[0], 1920, STRAP_X[1], 5460)), {}),
    "lu2_cont_partly_under_vss": (both(add(CONT, CONT_X[0], 2520, CONT_X[1], 2680),
                                       add(METAL1, STRAP_X[0], 0, STRAP_X[1], 2520 + GRID)), {"LU2": {"on VSS"}}),
    "lu2_cont_partly_on_ring": (both(add(CONT, CONT_X[0], N_MIDDLE[0] - 155, CONT_X[1], N_MIDDLE[0] + GRID),
                                     add(METAL1, STRAP_X[0], 0, STRAP_X[1], 2520)), {"LU2": {"on VSS"}}),
    # corvane_tap: a Cont one grid step onto the top of the P+ tie, under Metal1 run down from the N+ strap
    "tap_cont_partly_on_tie": (both(add(CONT, 160, 1980 - GRID, 320, 2135), add(METAL1, 160, 1975, 320, 2610)),
                               {"LU1": {"on VDD"}}),
    # Metal1 island meeting the strap from the rail only at a corner point, or along one grid step
    "lu1_tie_on_corner_island": (both(keep_conts(0, 0), add(METAL1, 1840, 0, STRAP_X[0], P_MIDDLE[0]),
                                      add(METAL1, STRAP_X[0], P_MIDDLE[0], STRAP_X[1], 1940),
                                      add(CONT, CONT_X[0], 1730, CONT_X[1], 1890)),
                                 {"LU1": {"untied"}, "LU6": {"P+ ring"}}),
    "lu1_tie_on_edge_island": (both(keep_conts(0, 0), add(METAL1, 1840, 0, STRAP_X[0], P_MIDDLE[0]),
                                    add(METAL1, STRAP_X[0] - GRID, P_MIDDLE[0], STRAP_X[1], 1940),
                                    add(CONT, CONT_X[0], 1730, CONT_X[1], 1890)), {}),
    "lu2_tie_on_corner_island": (both(keep_conts(5460, 0), add(METAL1, 1840, N_MIDDLE[1], STRAP_X[0], 5460),
                                      add(METAL1, STRAP_X[0], 2500, STRAP_X[1], N_MIDDLE[1]),
                                      add(CONT, CONT_X[0], 2550, CONT_X[1], 2710)),
                                 {"LU2": {"untied"}, "LU6": {"N+ ring"}}),
    # drain or finger drawn with the tie implant
    "lu1_drain_under_psd": (add(PSD, DRAIN_X[0], NMOS[0], DRAIN_X[1], NMOS[1]),
                            {"LU1": {"island"}, "LU6": {"P+ ring"}}),
    "lu2_drain_out_of_psd": (both(flatten, cut(PSD, DRAIN_X[0], PMOS[0], DRAIN_X[1], PMOS[1])),
                             {"LU2": {"island"}, "LU6": {"N+ ring"}}),
    "lu2_finger_in_nsd": (both(flatten, cut(PSD, 540, 3560, 1010, 5280), add(NSD, 540, 3560, 1010, 5280)),
                          {"LU2": {"island"}, "LU5": {"over ring"}}),
    "lu1_stub_off_column": (both(add(ACTIV, 150 + GRID, 600, 330, 800), add(PSD, 150, 540, 360, 860)),
                            {"LU1": {"island"}, "LU6": {"P+ ring"}}),
    "lu1_stub_on_column": (both(add(ACTIV, 150, 600, 330, 800), add(PSD, 150, 540, 360, 860)), {}),
    # outer sources butted to the side columns, split only by the pSD frame and window edge at x 180
    "lu1_butted_source": (add(ACTIV, 150, NMOS[0], 540, NMOS[1]), {}),
    "lu2_butted_source": (add(ACTIV, 150, PMOS[0], 540, PMOS[1]), {}),
    "lu1_butted_drain_under_psd": (both(add(ACTIV, 150, NMOS[0], 540, NMOS[1]),
                                        add(PSD, DRAIN_X[0], NMOS[0], DRAIN_X[1], NMOS[1])),
                                   {"LU1": {"island"}, "LU6": {"P+ ring"}}),
    # P+ Activ above the butted source, meeting the ring's P+ only at the corner (180, 1220) or along one grid step
    "lu1_butted_corner_island": (both(add(ACTIV, 150, NMOS[0], 540, NMOS[1]), add(ACTIV, 180, NMOS[1], 400, 1400),
                                      add(PSD, 180, NMOS[1], 400, 1400)), {"LU1": {"island"}, "LU6": {"P+ ring"}}),
    "lu1_butted_edge_stub": (both(add(ACTIV, 150, NMOS[0], 540, NMOS[1]), add(ACTIV, 180 - GRID, NMOS[1], 400, 1400),
                                  add(PSD, 180 - GRID, NMOS[1], 400, 1400)), {}),
    # corvane_inv_2 as drawn, both sources butted
    # The generator's PMOS pSD put back (x 120 to 1800 nm) turns 30 nm of each N+ side column into P+.
    "inv_2_generator_psd_kept": (add(PSD, 120, 3560, 1800, 5280),
                                 {"LU2": {"narrow"}, "LU3": {"near"}, "LU4": {"psd outside"}}),
    # A 5 nm cut beside the left column leaves the butting Activ under the pSD column as an untied P+ island.
    "inv_2_butt_cut": (cut(ACTIV, 150, NMOS[0], 150 + GRID, NMOS[1]), {"LU1": {"island"}, "LU6": {"P+ ring"}}),
    "inv_2_one_n_band_cont": (keep_conts(5460, 1), {}),
    # nSD makes Activ N+ even under pSD, as in the kit's deck. Band from y -150 to 150, NMOS N+ from x 180 to
    # 1740 between butted strips that reach the side columns at x 150 and 1770, PMOS drain from x 770 to 1150.
    "inv_2_nsd_into_band": (add(NSD, 600, 150 - GRID, 1300, 400), {"LU1": {"narrow"}}),
    "inv_2_nsd_beside_band": (add(NSD, 600, 150, 1300, 400), {}),
    # nSD around the NMOS rows only, because N+ column Activ above y 1220 would also fail LU3
    "inv_2_nsd_around_nmos_into_columns": (add(NSD, 150 - GRID, NMOS[0], 1770 + GRID, NMOS[1]), {"LU1": {"narrow"}}),
    "inv_2_nsd_around_nmos_to_columns": (add(NSD, 150, NMOS[0], 1770, NMOS[1]), {}),
    "inv_2_nsd_over_n_band": (add(NSD, -150, 5310, 2070, 5610), {}),
    "inv_2_nsd_over_pmos_drain": (add(NSD, 770, 3860, 1150, 4980), {"LU2": {"island"}, "LU6": {"N+ ring"}}),
    # nSD block keeps Activ outside pSD from being N+, so the N+ ring's inner edge turns P+
    "inv_2_nsd_block_into_n_band": (add(NSD_BLOCK, 600, 5310, 1300, 5310 + GRID), {"LU2": {"narrow"}}),
    "inv_2_nsd_block_below_n_band": (add(NSD_BLOCK, 600, 5060, 1300, 5310), {}),
}


ON_TAP = {"tap_cont_partly_on_tie"}
ON_INV_2 = {name for name in CASES if name.startswith("inv_2_")}


def source_cell(name):
    """The cell that case `name` is made from."""
    if name in ON_TAP:
        return "corvane_tap"
    return "corvane_inv_2" if name in ON_INV_2 else "plain_inv_2"


def make(name, source, path):
    """Write case `name`, made from the GDS of its cell at `source`, to `path`."""
    edit, _ = CASES[name]
    layout, cell = read(source)
    edit(layout, cell)
    layout.write(str(path))
    return path


def expected(name):
    return CASES[name][1]
