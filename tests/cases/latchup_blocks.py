"""Placed blocks of row cells for the latch-up rules in block mode."""

import random
import sys
from pathlib import Path

import klayout.db as db

from tests.cases import latchup_cases as cases
from tests.cases.latchup_frames import plain

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build/gds"
TOP = "corvane_block"

# database units (nm)
HEIGHT = 5460
SITE = 480
RAIL = 440
CORE = (10 * SITE, HEIGHT)
MARGIN = 4800
LOGIC = ["corvane_inv_2", "corvane_buf_8", "corvane_a21oi_1", "corvane_tiehi", "corvane_tielo"]
TAP = "corvane_tap"

# kit layers above Metal1, as the ORFS layer map writes them
METAL2, VIA1 = (10, 0), (19, 0)
METAL3, VIA2 = (30, 0), (29, 0)
METAL4, VIA3 = (50, 0), (49, 0)
METAL5, VIA4 = (67, 0), (66, 0)
METAL3_TEXT = (30, 25)
VIA = 190
VIA_SPACE = 220
STRAP = 1600
STRAP_PITCH = 20160


class Gap:
    def __init__(self, sites):
        self.sites = sites


class Mark:
    def __init__(self, key):
        self.key = key


class Block:
    """A top cell with row cells placed on the template's rows, as ORFS writes a block."""

    def __init__(self, rows, sites, name=TOP):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.rows = rows
        self.sites = sites
        self.masters = {}
        self.count = 0
        self.vias = {}

    # masters

    def master(self, name):
        """The cell `name` from its built GDS, read once."""
        if name not in self.masters:
            path = GDS / f"{name}.gds"
            if not path.is_file():
                raise FileNotFoundError(f"{path} is missing: run make cells first")
            source = db.Layout()
            source.read(str(path))
            self.adopt(source.top_cell(), name)
        return self.masters[name]

    def adopt(self, source, name):
        """Copy a cell of another layout in as master `name`."""
        cell = self.layout.create_cell(name)
        cell.copy_tree(source)
        width = cell.dbbox_per_layer(self.layout.layer(*cases.BOUNDARY))
        self.masters[name] = (cell, round(width.width() * 1000))
        return self.masters[name]

    def variant(self, source, name, edit):
        """A copy of master `source` named `name`, changed by a latch-up case edit."""
        copy = db.Layout()
        copy.dbu = 0.001
        top = copy.create_cell(name)
        top.copy_tree(self.master(source)[0])
        edit(copy, top)
        return self.adopt(top, name)[0]

    def frame(self, sites, name, *edits):
        """A frame-only row cell of `sites` sites, changed by any latch-up case edits."""
        cell = plain(sites)(name)
        for edit in edits:
            edit(cell.layout, cell.top)
        return self.adopt(cell.top, name)[0]

    # placement

    def origin(self, row, site):
        return CORE[0] + site * SITE, CORE[1] + row * HEIGHT

    def place(self, name, row, site, mirror=False, flipped=None):
        """Place a master on `row` from `site`; odd rows are flipped (MX), as ORFS places them."""
        cell, width = self.master(name)
        x, y = self.origin(row, site)
        flipped = row % 2 == 1 if flipped is None else flipped
        code = {(False, False): db.Trans.R0, (False, True): db.Trans.M90,
                (True, False): db.Trans.M0, (True, True): db.Trans.R180}[(flipped, mirror)]
        trans = db.Trans(code, x + (width if mirror else 0), y + (HEIGHT if flipped else 0))
        self.count += 1
        instance = self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        instance.set_property(1, f"{'TAP_' if name == TAP else 'u'}{self.count}")
        return instance

    def lay(self, row, items, site=0, last=None, flipped=None):
        """Lay out a row from `site`, then fill it with taps up to `last` (the row's end).

        An item is a master's name, (name, True) for a mirrored (MY) one, a number of taps, Gap(n)
        for n empty sites or Mark(key) to note the site reached. Returns {key: site} and the
        placed instances by site.
        """
        marks = {}
        placed = {}
        for item in items:
            if isinstance(item, Mark):
                marks[item.key] = site
            elif isinstance(item, Gap):
                site += item.sites
            elif isinstance(item, int):
                for _ in range(item):
                    placed[site] = self.place(TAP, row, site, flipped=flipped)
                    site += 1
            else:
                name, mirror = item if isinstance(item, tuple) else (item, False)
                placed[site] = self.place(name, row, site, mirror, flipped)
                site += self.master(name)[1] // SITE
        while site < (self.sites if last is None else last):
            placed[site] = self.place(TAP, row, site, flipped=flipped)
            site += 1
        return marks, placed

    # power grid and routing, on layers the latch-up rules do not read except Metal1

    def box(self, key, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layout.layer(*key)).insert(db.Box(x1, y1, x2, y2))

    def follow_pins(self, cuts=()):
        """Metal1 over every rail of the core, 0.44 um wide, less each (rail, x1, y1, x2, y2) of `cuts`.

        The cut corners are in nm from the core's left edge and from the rail's centre line.
        """
        x0, y0 = CORE
        right = x0 + self.sites * SITE
        for rail in range(self.rows + 1):
            y = y0 + rail * HEIGHT
            pin = db.Region(db.Box(x0, y - RAIL // 2, right, y + RAIL // 2))
            for line, x1, y1, x2, y2 in cuts:
                if line == rail:
                    pin -= db.Region(db.Box(x0 + x1, y + y1, x0 + x2, y + y2))
            self.top.shapes(self.layout.layer(*cases.METAL1)).insert(pin)

    def via(self, lower, cut, upper, width):
        """A via cell of one level, named as KLayout's DEF reader names it."""
        key = (cut, width)
        if key not in self.vias:
            cell = self.layout.create_cell(f"VIA_{cut[0]}_{width}")
            self.box(lower, -width // 2, -RAIL // 2, width // 2, RAIL // 2, cell)
            self.box(upper, -width // 2, -RAIL // 2, width // 2, RAIL // 2, cell)
            step = VIA + VIA_SPACE
            for x in range(-width // 2 + 100, width // 2 - VIA - 99, step):
                self.box(cut, x, -VIA // 2, x + VIA, VIA // 2, cell)
            self.vias[key] = cell
        return self.vias[key]

    def power_grid(self):
        """Metal4 straps, VSS and VDD in turn, with a Via1 to Via3 stack on every rail they cross."""
        x0, y0 = CORE
        top = y0 + self.rows * HEIGHT
        stack = [self.via(cases.METAL1, VIA1, METAL2, STRAP), self.via(METAL2, VIA2, METAL3, STRAP),
                 self.via(METAL3, VIA3, METAL4, STRAP)]
        for k, x in enumerate(range(x0 + STRAP, x0 + self.sites * SITE - STRAP, STRAP_PITCH // 2)):
            self.box(METAL4, x - STRAP // 2, y0 - RAIL, x + STRAP // 2, top + RAIL)
            for rail in range(k % 2, self.rows + 1, 2):
                for cell in stack:
                    self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y0 + rail * HEIGHT)))

    def routing(self, wires, seed=1):
        """Random signal wires on Metal2 to Metal5 with vias between them, and a Metal3 pin label."""
        generator = random.Random(seed)
        x0, y0 = CORE
        width, height = self.sites * SITE, self.rows * HEIGHT
        layers = [(METAL2, True), (METAL3, False), (METAL4, True), (METAL5, False)]
        cuts = [VIA1, VIA2, VIA3, VIA4]
        for _ in range(wires):
            level = generator.randrange(4)
            key, vertical = layers[level]
            track = generator.randrange(0, (width if vertical else height) // SITE) * SITE + SITE // 2
            start = generator.randrange(0, width if not vertical else height)
            length = generator.randrange(2000, 20000)
            if vertical:
                x, y = x0 + track, y0 + start
                self.box(key, x - 100, y, x + 100, min(y + length, y0 + height))
            else:
                x, y = x0 + start, y0 + track
                self.box(key, x, y - 100, min(x + length, x0 + width), y + 100)
            self.box(cuts[level], x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        self.top.shapes(self.layout.layer(*METAL3_TEXT)).insert(db.Text("A", db.Trans(x0, y0 + SITE)))

    def die(self):
        """The die area on prBoundary, as the ORFS layer map writes DIEAREA."""
        x0, y0 = CORE
        self.box(cases.BOUNDARY, x0 - MARGIN, y0 - MARGIN,
                 x0 + self.sites * SITE + MARGIN, y0 + self.rows * HEIGHT + MARGIN)

    def finish(self, cuts=(), wires=0):
        self.follow_pins(cuts)
        self.power_grid()
        if wires:
            self.routing(wires)
        self.die()

    def write(self, path):
        self.layout.write(str(path))
        return Path(path)


# small block that must pass


def small(path):
    """Four rows of real cells, the second and the top one flipped, taps in every gap."""
    block = Block(4, 40)
    block.lay(0, [1, "corvane_inv_2", "corvane_buf_8", 1, ("corvane_a21oi_1", True), "corvane_tiehi", 2,
                  "corvane_inv_2", ("corvane_tielo", True), "corvane_inv_2"])
    block.lay(1, [1, ("corvane_buf_8", True), "corvane_inv_2", 3, "corvane_tielo", "corvane_a21oi_1",
                  ("corvane_inv_2", True), 1, "corvane_tiehi", "corvane_inv_2"])
    block.lay(2, [1, "corvane_a21oi_1", ("corvane_inv_2", True), "corvane_buf_8", 1, "corvane_tiehi",
                  "corvane_tielo", ("corvane_a21oi_1", True), 1, "corvane_inv_2"])
    block.lay(3, [2, "corvane_tiehi", ("corvane_buf_8", True), 2, "corvane_a21oi_1", "corvane_inv_2",
                  ("corvane_tielo", True), "corvane_inv_2"])
    block.finish(wires=200)
    return block.write(path)


# realistic block for the run time


def large(path, rows=14, cells=250, seed=5):
    """About `cells` real cells in `rows` rows, a third of them mirrored, with 0 to 3 taps between them."""
    generator = random.Random(seed)
    plans = []
    for row in range(rows):
        items = [1]
        for _ in range(cells // rows + (1 if row < cells % rows else 0)):
            items += [generator.choice([0, 0, 1, 2, 3]), (generator.choice(LOGIC), generator.random() < 0.3)]
        plans.append([item for item in items if item != 0])
    block = Block(rows, 0)
    longest = max(sum(item if isinstance(item, int) else block.master(item[0])[1] // SITE for item in items)
                  for items in plans)
    block.sites = longest + 2
    for row, items in enumerate(plans):
        block.lay(row, items)
    block.finish(wires=3000)
    print(f"large block: {block.count} instances, {block.sites} sites by {rows} rows")
    return block.write(path)


# planted faults, several to a block

# The rule parts that must report markers in each fault's window of the fault block (none: no
# marker may lie there). Every marker of the block must lie in a window that expects it.
FAULTS = {
    "lu6_one_cell_bare": {},
    "lu6_two_cells_bare": {"LU6": {"P+ ring"}},
    "lu6_stub_inside": {},
    "lu6_stub_beyond": {"LU6": {"P+ ring"}},
    "lu6_tied_stub_inside": {},
    "lu6_tied_stub_beyond": {"LU6": {"P+ ring"}},
    "vss_rail_neck": {},
    "gap_one_site": {"LU4": {"row gap"}},
    "gap_two_sites_nwell": {"LU4": {"row gap", "nwell"}},
    "psd_column_from_neighbour": {},
    "lu3_near_across_cells": {"LU3": {"near"}},
    "lu3_apart_across_cells": {},
    "n_middle_tie_rail": {},
    "n_middle_tie_island": {"LU6": {"N+ ring"}},
    "n_middle_tie_corner": {"LU6": {"N+ ring"}},
    "nwell_up_in_flipped_row": {"LU4": {"nwell"}},
    "psd_column_narrow_at_row_end": {"LU4": {"frame open"}},
    "vdd_rail_cut": {"LU2": {"untied"}, "LU6": {"N+ ring"}},
}
PLACEMENTS = ["off_row_grid", "off_site_grid", "scaled", "turned", "mixed_flips", "half_row_up",
              "rows_not_flipped", "overlap", "not_a_row_cell", "odd_width"]

P_BAND_CONTS = cases.keep_conts_where(lambda box: box.center().y != 0)
# a P+ stub from the left side column, and the reach to its far end from the left neighbour's
# second-last band Cont, which passes the neighbour's ring corner and the stub's corner:
#   |(-0.64, 0.08) - (-0.15, 0.15)| + |(-0.15, 0.15) - (0.15, 0.80)| + |(0.15, 0.80) - (end, 1.00)|
#   end 4.930: 5.99505 um, end 4.940: 6.00504 um
STUB_INSIDE = 4930
STUB_BEYOND = 4940
# a P+ stub from the left side column with a Cont of its own, strapped to VSS, 0.30 to 0.46 from the
# cell edge, and the straight reach along the stub to its far end: |(end, 0.80) - (0.46, 0.82)|
#   end 6.455: 5.99503 um, end 6.465: 6.00503 um
TIED_STUB_INSIDE = 6455
TIED_STUB_BEYOND = 6465
# N+ diode in one frame, P+ diode in the frame to its right, corner to corner 1.584 by 2.112 (2.640 um)
# or by 2.107 (2.636 um); x from the shared edge
N_DIODE = (-1092, 1000, -792, 1300)
P_DIODE_APART = (792, 3412, 1092, 3712)
P_DIODE_NEAR = (792, 3407, 1092, 3707)
# Metal1 from a Cont at mid-cell on the N+ middle segment: a strap to VDD, an island that carries a
# VDD label, and a strap that meets its upper part only at the corner point (x + 130, 4500)
MIDDLE_CONT_Y = 2610


def middle_cont(strap):
    def edit(layout, cell):
        width = cell.dbbox_per_layer(layout.layer(*cases.BOUNDARY)).width()
        x = round(width * 500)
        cell.shapes(layout.layer(*cases.CONT)).insert(db.Box(x - 80, MIDDLE_CONT_Y - 80, x + 80, MIDDLE_CONT_Y + 80))
        metal = cell.shapes(layout.layer(*cases.METAL1))
        if strap == "rail":
            metal.insert(db.Box(x - 130, 2480, x + 130, HEIGHT))
        elif strap == "island":
            metal.insert(db.Box(x - 130, 2480, x + 130, 4500))
            cell.shapes(layout.layer(*cases.TEXT)).insert(db.Text("VDD", db.Trans(x, 3500)))
        else:
            metal.insert(db.Box(x - 130, 2480, x + 130, 4500))
            metal.insert(db.Box(x + 130, 4500, x + 390, HEIGHT))
    return edit


def window(block, row, site1, y1, site2, y2):
    """Window in um from site1 to site2 of a row, y in nm from the row's VSS edge."""
    x1, bottom = block.origin(row, site1)
    x2 = block.origin(row, site2)[0]
    if row % 2 == 1:
        y1, y2 = HEIGHT - y2, HEIGHT - y1
    return (x1 / 1000, (bottom + y1) / 1000, x2 / 1000, (bottom + y2) / 1000)


def faults(path):
    """Five rows of real cells and frames with the planted FAULTS; return each fault's window in um."""
    block = Block(5, 160)
    found = {}
    width_6 = 6 * SITE

    # masters changed for the faults
    block.variant("corvane_buf_8", "corvane_buf_8_bare", P_BAND_CONTS)
    block.variant("corvane_inv_2", "corvane_inv_2_no_left_column", cases.cut(cases.PSD, -180, -180, 180, 2010))
    block.variant("corvane_inv_2", "corvane_inv_2_rail_cut", cases.cut(cases.METAL1, 0, 5000, 5, 5700))
    block.variant("corvane_inv_2", "corvane_inv_2_rail_neck", cases.both(cases.cut(cases.METAL1, 300, -220, 400, -5),
                                                                         cases.cut(cases.METAL1, 300, 5, 400, 220)))
    block.frame(6, "frame_6")
    block.frame(6, "frame_6_short", cases.keep_conts_where(lambda box: not (box.center().y == 0 and box.left > 2500)))
    block.frame(6, "frame_6_nwell_up", cases.cut(cases.NWELL, -390, 2220, width_6 + 390, 2225))
    block.frame(6, "frame_6_column_narrow", cases.cut(cases.PSD, width_6 + 175, -180, width_6 + 180, 2010))
    for key, end in (("inside", STUB_INSIDE), ("beyond", STUB_BEYOND)):
        block.frame(14, f"frame_14_stub_{key}", P_BAND_CONTS, cases.add(cases.ACTIV, 150, 800, end, 1000),
                    cases.add(cases.PSD, 150, 770, end + 30, 1030))
    for key, end in (("inside", TIED_STUB_INSIDE), ("beyond", TIED_STUB_BEYOND)):
        block.frame(14, f"frame_14_tied_stub_{key}", cases.add(cases.ACTIV, 150, 800, end, 1000),
                    cases.add(cases.PSD, 150, 770, end + 30, 1030), cases.add(cases.CONT, 300, 820, 460, 980),
                    cases.add(cases.METAL1, 250, 0, 510, 1030))
    for key, diode in (("near", P_DIODE_NEAR), ("apart", P_DIODE_APART)):
        block.frame(8, f"frame_8_n_diode_{key}", cases.add(cases.ACTIV, 8 * SITE + N_DIODE[0], N_DIODE[1],
                                                           8 * SITE + N_DIODE[2], N_DIODE[3]))
        block.frame(8, f"frame_8_p_diode_{key}", cases.add(cases.ACTIV, *diode))
    for strap in ("rail", "island", "corner"):
        block.frame(15, f"frame_15_{strap}", middle_cont(strap))

    # row 0: P+ band Cont removed in butted real cells, the P+ stub past a frame edge, and the VSS rail
    # narrowed to 10 nm about its centre line
    marks, _ = block.lay(0, [
        1, "corvane_inv_2", "corvane_inv_2", Mark("one"), "corvane_buf_8_bare", Mark("one end"), "corvane_inv_2",
        4, "corvane_inv_2", Mark("two"), "corvane_buf_8_bare", "corvane_buf_8_bare", Mark("two end"),
        "corvane_inv_2", 2, "frame_6", "frame_6_short", Mark("inside"), "frame_14_stub_inside", "frame_6",
        "frame_6_short", Mark("beyond"), "frame_14_stub_beyond", "frame_6", 2, Mark("neck"),
        "corvane_inv_2_rail_neck"])
    found["lu6_one_cell_bare"] = window(block, 0, marks["one"] - 4, -300, marks["one end"] + 4, 2100)
    found["lu6_two_cells_bare"] = window(block, 0, marks["two"] - 4, -300, marks["two end"] + 4, 2100)
    for key, end in (("inside", STUB_INSIDE), ("beyond", STUB_BEYOND)):
        x, y = block.origin(0, marks[key])
        found[f"lu6_stub_{key}"] = ((x + end - 300) / 1000, (y + 700) / 1000,
                                    (x + end + 100) / 1000, (y + 1100) / 1000)
    x = marks["neck"] * SITE
    necks = [(0, x + 300, low, x + 400, high) for low, high in ((-RAIL, -5), (5, RAIL))]
    found["vss_rail_neck"] = window(block, 0, marks["neck"], -300, marks["neck"] + 4, 2100)

    # row 1, flipped: an empty site, two empty sites under drawn NWell, a pSD column left to the neighbour
    marks, _ = block.lay(1, [
        2, "corvane_inv_2", Mark("one"), Gap(1), "corvane_inv_2", 19, "corvane_inv_2", Mark("two"), Gap(2),
        "corvane_inv_2", 20, "corvane_inv_2", Mark("column"), "corvane_inv_2_no_left_column",
        ("corvane_inv_2", True)])
    found["gap_one_site"] = window(block, 1, marks["one"], 0, marks["one"] + 1, HEIGHT)
    block.box(cases.NWELL, *[round(v * 1000) for v in window(block, 1, marks["two"], 2220, marks["two"] + 2, 5850)])
    found["gap_two_sites_nwell"] = window(block, 1, marks["two"], 0, marks["two"] + 2, HEIGHT)
    found["psd_column_from_neighbour"] = window(block, 1, marks["column"] - 1, -300, marks["column"] + 1, 2100)

    # row 2: N+ and P+ diodes in abutting frames, Cont on the N+ middle segment of 15-site frames, and
    # P+ stubs with a tie of their own
    marks, _ = block.lay(2, [
        2, "frame_8_n_diode_near", Mark("near"), "frame_8_p_diode_near", 12, "frame_8_n_diode_apart",
        Mark("apart"), "frame_8_p_diode_apart", 4, "frame_6", Mark("rail"), "frame_15_rail", "frame_6",
        Mark("island"), "frame_15_island", "frame_6", Mark("corner"), "frame_15_corner", "frame_6",
        Mark("tied inside"), "frame_14_tied_stub_inside", "frame_6", Mark("tied beyond"),
        "frame_14_tied_stub_beyond", "frame_6"])
    for key in ("near", "apart"):
        found[f"lu3_{key}_across_cells"] = window(block, 2, marks[key] - 4, 900, marks[key] + 4, 3800)
    for strap in ("rail", "island", "corner"):
        found[f"n_middle_tie_{strap}"] = window(block, 2, marks[strap], 2300, marks[strap] + 15, 3000)
    for key, end in (("inside", TIED_STUB_INSIDE), ("beyond", TIED_STUB_BEYOND)):
        x, y = block.origin(2, marks[f"tied {key}"])
        found[f"lu6_tied_stub_{key}"] = ((x + end - 300) / 1000, (y + 700) / 1000, (x + end + 100) / 1000,
                                         (y + 1100) / 1000)

    # row 3, flipped: NWell 5 nm short in one frame, and a pSD column 5 nm narrow at the row's end
    marks, _ = block.lay(3, [10, "corvane_inv_2", Mark("nwell"), "frame_6_nwell_up", "corvane_inv_2"],
                         last=block.sites - 6)
    block.lay(3, ["frame_6_column_narrow"], site=block.sites - 6)
    found["nwell_up_in_flipped_row"] = window(block, 3, marks["nwell"], 2100, marks["nwell"] + 6, 2300)
    found["psd_column_narrow_at_row_end"] = window(block, 3, block.sites, -300, block.sites + 1, 2100)

    # row 4: its VDD rail cut across by 5 nm at a cell's left edge, in the cell and in the follow-pin
    marks, _ = block.lay(4, [50, "corvane_inv_2", Mark("cut"), "corvane_inv_2_rail_cut", "corvane_buf_8",
                             "corvane_inv_2"])
    cut = (marks["cut"] * SITE, -RAIL, marks["cut"] * SITE + 5, RAIL)
    found["vdd_rail_cut"] = window(block, 4, 0, 2000, block.sites, 5900)

    block.finish(cuts=[(5, *cut)] + necks, wires=300)
    block.write(path)
    if set(found) != set(FAULTS):
        raise ValueError(f"fault windows {sorted(found)} do not match FAULTS")
    return found


def placement_faults(path):
    """Rows with placements off the grid; return {fault: text that the deck must print}."""
    block = Block(5, 60)
    found = {}

    def at(instance, site, row, orientation, dx=0, dy=0):
        x, y = block.origin(row, site)
        return f"({instance.property(1)}) at x {(x + dx) / 1000:.3f} y {(y + dy) / 1000:.3f} {orientation}"

    # row 0: one cell 5 nm up, one 5 nm right, and one at twice its size
    _, row = block.lay(0, ["corvane_inv_2", "corvane_inv_2", "corvane_buf_8", "corvane_inv_2", "corvane_inv_2"])
    row[4].transform(db.Trans(0, 5))
    found["off_row_grid"] = at(row[4], 4, 0, "R0", dy=5) + " is off the row grid"
    row[8].transform(db.Trans(5, 0))
    found["off_site_grid"] = at(row[8], 8, 0, "R0", dx=5) + " is off the 0.480 um site grid"
    row[21].cplx_trans = db.ICplxTrans(2.0, 0, False, *block.origin(0, 21))
    found["scaled"] = at(row[21], 21, 0, "R0") + " is scaled"

    # row 1, flipped: one cell turned by 90 degrees, and one left unflipped
    _, row = block.lay(1, [1, "corvane_inv_2", "corvane_inv_2", "corvane_tiehi", "corvane_inv_2"])
    x, y = block.origin(1, 1)
    row[1].trans = db.Trans(db.Trans.R90, x + HEIGHT, y)
    found["turned"] = at(row[1], 1, 1, "R90") + " is turned"
    row[5].trans = db.Trans(*block.origin(1, 5))
    found["mixed_flips"] = f"row at y {y / 1000:.3f} holds flipped and unflipped cells"

    # row 2: the whole row half a row up
    _, row = block.lay(2, ["corvane_a21oi_1", "corvane_inv_2", "corvane_tielo"])
    for instance in row.values():
        instance.transform(db.Trans(0, HEIGHT // 2))
    found["half_row_up"] = at(row[0], 0, 2, "R0", dy=HEIGHT // 2) + " is off the row grid"

    # rows 3 and 4 both unflipped, and in row 4 an overlap, a cell of the kit's height and one off the site width
    block.lay(3, [], flipped=False)
    y = block.origin(3, 0)[1]
    found["rows_not_flipped"] = (f"rows at y {y / 1000:.3f} and {(y + HEIGHT) / 1000:.3f} "
                                 "are not flipped about their shared rail")
    kit_height = block.frame(4, "kit_height_cell")
    kit_height.shapes(block.layout.layer(*cases.BOUNDARY)).clear()
    kit_height.shapes(block.layout.layer(*cases.BOUNDARY)).insert(db.Box(0, 0, 4 * SITE, 3780))
    odd_width = block.frame(4, "odd_width_cell")
    odd_width.shapes(block.layout.layer(*cases.BOUNDARY)).clear()
    odd_width.shapes(block.layout.layer(*cases.BOUNDARY)).insert(db.Box(0, 0, 4 * SITE - 5, HEIGHT))
    _, row = block.lay(4, ["corvane_inv_2", "corvane_inv_2", 40, "kit_height_cell", "odd_width_cell"])
    overlap = block.place("corvane_inv_2", 4, 2)
    found["overlap"] = at(overlap, 2, 4, "R0") + " overlaps"
    found["not_a_row_cell"] = at(row[48], 48, 4, "R0") + " is not a row cell"
    found["odd_width"] = at(row[52], 52, 4, "R0") + " is not a whole number of 0.480 um sites wide"
    block.finish()
    block.write(path)
    if set(found) != set(PLACEMENTS):
        raise ValueError(f"placement faults {sorted(found)} do not match PLACEMENTS")
    return found


def no_row_cell(path):
    """The power grid, routing and die area of a block, with no cell placed."""
    block = Block(2, 20)
    block.finish(wires=20)
    return block.write(path)


if __name__ == "__main__":
    sys.exit(0 if large(sys.argv[1]) else 1)
