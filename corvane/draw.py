"""Layout helpers for Corvane row cells."""

from pathlib import Path

import klayout.db as db

from corvane import devices as device_cache
from corvane import template as template_module

ROOT = Path(__file__).resolve().parent.parent
GDS_DIR = ROOT / "build" / "gds"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

CONT = 0.16
CONT_SPACE = 0.18
CONT_ENCLOSURE = 0.07
M1_END = 0.05
POLY_ENCLOSURE = 0.07
GATE_LENGTH = 0.13
GATE_END = 0.18  # Gat.c, GatPoly past Activ
# centre of a source or drain Cont column from its gate's centre (half gate, Cnt.f, half Cont)
COLUMN = GATE_LENGTH / 2 + template_module.RULE["Cnt.f"] + CONT / 2
STRAP_HALF = CONT / 2  # half of a Metal1 strap as wide as its Cont
SD_HALF = 0.13  # half of the generator's source and drain Metal1
# Metal1 reaches this far past a Via1 centre on a landing side (V1.c1 0.05 beyond the 0.19 cut)
VIA_REACH = 0.145


class DrawError(RuntimeError):
    pass


class Cell:
    """One row cell: a klayout.db layout with its top cell and the template."""

    def __init__(self, name, width, template=None):
        self.template = template or template_module.load()
        self.name = name
        self.width = width
        if width <= 0 or abs(self.template.sites(width) * self.template.site_width - width) > 1e-6:
            raise DrawError(f"{name}: width {width} is not a whole number of sites")
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.devices = {}
        self.pins = {}
        self.butted = False

    # basic shapes

    def box(self, layer, x1, y1, x2, y2):
        t = self.template
        corners = [t.dbu(v) for v in (x1, y1, x2, y2)]
        if corners[2] <= corners[0] or corners[3] <= corners[1]:
            raise DrawError(f"{self.name}: empty {layer} box {x1, y1, x2, y2}")
        if any(abs(v / t.grid - round(v / t.grid)) > 1e-6 for v in (x1, y1, x2, y2)):
            raise DrawError(f"{self.name}: {layer} box {x1, y1, x2, y2} is off the {t.grid} um grid")
        self.top.shapes(self.index[layer]).insert(db.Box(*corners))

    def cont(self, x, y):
        """One Cont centred on (x, y)."""
        half = CONT / 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def m1(self, x1, y1, x2, y2):
        self.box("Metal1", x1, y1, x2, y2)

    def pin(self, net, x1, y1, x2, y2):
        """A Metal1 pin: wire and pin shape, labelled at the centre of the net's first shape."""
        t = self.template
        self.m1(x1, y1, x2, y2)
        self.box("Metal1.pin", x1, y1, x2, y2)
        if net not in self.pins:
            centre = db.Trans(t.dbu((x1 + x2) / 2), t.dbu((y1 + y2) / 2))
            self.top.shapes(self.index["Metal1.text"]).insert(db.Text(net, centre))
        self.pins.setdefault(net, []).append((x1, y1, x2, y2))

    def gate_contact(self, x, y, poly_box):
        """GatPoly bar with one Cont; the caller draws the Metal1 over it."""
        self.box("GatPoly", *poly_box)
        self.cont(x, y)

    # transistors drawn on the row

    def activ(self, row, x1, x2):
        """Device Activ across the template's row from x1 to x2."""
        low, high = self._row(row)
        self.box("Activ", x1, low, x2, high)

    def gate(self, row, x, low=None, high=None):
        """One GatPoly finger centred on x, from the end cap below the row to the end cap above it."""
        row_low, row_high = self._row(row)
        half = GATE_LENGTH / 2
        self.box("GatPoly", x - half, row_low - GATE_END if low is None else low,
                 x + half, row_high + GATE_END if high is None else high)

    def contacts(self, x, y1, y2):
        """A column of Cont centred on x, as many as fit between y1 and y2 at the least pitch."""
        pitch = CONT + CONT_SPACE
        count = int((y2 - y1 - CONT) / pitch + 1e-6) + 1
        if y2 - y1 < CONT - 1e-6:
            raise DrawError(f"{self.name}: no room for a Cont between y {y1} and {y2}")
        grid = self.template.grid
        centre = (y1 + y2) / 2
        for at in range(count):
            y = round((centre + (at - (count - 1) / 2) * pitch) / grid) * grid
            self.cont(x, round(y, 3))

    def metal_span(self, row):
        """Source and drain Metal1 of a full contact column, as Magic's generator draws it."""
        low, high = self._row(row)
        return (low + template_module.SD_METAL_INSET, high - template_module.SD_METAL_INSET)

    def _row(self, row):
        if row not in ("nmos", "pmos"):
            raise DrawError(f"{self.name}: no device row '{row}'")
        return getattr(self.template, row)

    # devices

    def place(self, placements, run_dir=None):
        """Place transistors, given as (kind, W, L, nf, x, y) centred on (x, y).

        Every device the cell needs is generated by one Magic process in the cell's run folder.
        """
        requests = [device_cache.Device(kind, w, l, nf) for kind, w, l, nf, _, _ in placements]
        run_dir = run_dir or ROOT / "build" / "run" / self.name / "devices"
        paths = device_cache.generate(requests, run_dir)
        t = self.template
        cells = []
        for request, (*_, x, y) in zip(requests, placements):
            if request.key not in self.devices:
                source = db.Layout()
                source.read(str(paths[request]))
                tops = source.top_cells()
                if len(tops) != 1:
                    raise DrawError(f"{paths[request]}: expected one top cell")
                cell = self.layout.create_cell(request.key)
                cell.copy_tree(tops[0])
                self.devices[request.key] = cell
            cell = self.devices[request.key]
            self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(t.dbu(x), t.dbu(y))))
            cells.append(cell)
        return cells

    def device(self, kind, w, l, nf, x, y, run_dir=None):
        """Place one transistor centred on (x, y)."""
        return self.place([(kind, w, l, nf, x, y)], run_dir)[0]

    def butt(self, row, source_x):
        """Join the outer rail source whose Cont is centred on source_x to the nearer side column.

        Source and ring become one Activ, split only by the edge of the pSD frame or window.
        """
        t = self.template
        low, high = self._row(row)
        left = source_x < self.width / 2
        end = (source_x if left else self.width - source_x) + CONT / 2 + template_module.RULE["Cnt.f"]
        if end < t.butted_end - template_module.EPS:
            raise DrawError(f"{self.name}: butted {row} source at x {source_x} puts its gate {end:.3f} um "
                            f"from the cell edge, below ends.butted ({t.butted_end})")

        # fill from the column's inner edge to the source Activ
        reach = CONT / 2 + CONT_ENCLOSURE
        column = t.ring_width / 2
        if left:
            self.box("Activ", column, low, source_x - reach, high)
        else:
            self.box("Activ", source_x + reach, low, self.width - column, high)
        self.butted = True

    def drop_pmos_psd(self):
        """Remove the generator's own pSD from every PMOS of the cell.

        It reaches past the device Activ into the N+ side column, where a neighbour's pSD then
        breaks pSD.b in abutment. The template's PMOS window covers the devices instead.
        """
        psd = self.index["pSD"]
        for key, cell in self.devices.items():
            if "_pmos_" in key:
                cell.shapes(psd).clear()

    # template frame

    def rails(self):
        t = self.template
        half = t.rail_width / 2
        self.box("Metal1", 0, -half, self.width, half)
        self.box("Metal1", 0, t.height - half, self.width, t.height + half)
        self.pins.setdefault("VSS", []).append((0, -half, self.width, half))
        self.pins.setdefault("VDD", []).append((0, t.height - half, self.width, t.height + half))
        self._rail_label("VSS", 0)
        self._rail_label("VDD", t.height)

    def _rail_label(self, net, y):
        t = self.template
        half = t.rail_width / 2
        self.box("Metal1.pin", 0, y - half, self.width, y + half)
        self.top.shapes(self.index["Metal1.text"]).insert(
            db.Text(net, db.Trans(t.dbu(self.width / 2), t.dbu(y))))

    def rings(self):
        """Both guard rings with the band Cont, one per site on the shared grid."""
        t = self.template
        half = t.ring_width / 2
        for x in (0, self.width):
            self.box("Activ", x - half, t.p_band[0], x + half, t.p_middle[1])
            self.box("Activ", x - half, t.n_middle[0], x + half, t.n_band[1])
        for span in (t.p_band, t.p_middle, t.n_middle, t.n_band):
            self.box("Activ", -half, span[0], self.width + half, span[1])
        for x in t.band_contacts(self.width):
            self.cont(x, 0)
            self.cont(x, t.height)

    def wells(self):
        t = self.template
        self.box("NWell", -t.nwell_side, t.nwell_bottom, self.width + t.nwell_side, t.nwell_top)

    def implants(self):
        """The pSD frame around the NMOS window and the pSD window over the PMOS."""
        t = self.template
        column = t.psd_column
        self.box("pSD", -column, t.psd_band[0], self.width + column, t.psd_band[1])
        self.box("pSD", -column, t.psd_middle[0], self.width + column, t.psd_middle[1])
        for x in (0, self.width):
            self.box("pSD", x - column, t.psd_band[0], x + column, t.psd_middle[1])
        inset = t.psd_window_inset
        self.box("pSD", inset, t.psd_window[0], self.width - inset, t.psd_window[1])

    def boundary(self):
        self.box("prBoundary", 0, 0, self.width, self.template.height)

    def frame(self):
        self.rails()
        self.rings()
        self.wells()
        self.implants()
        self.boundary()

    # output

    def write(self, path=None):
        """Write the GDS under a temporary name, then rename it into place."""
        if self.butted:
            self.drop_pmos_psd()
        path = device_cache.write_gds(self.layout, path or GDS_DIR / f"{self.name}.gds")
        print(f"wrote {path}")
        return path
