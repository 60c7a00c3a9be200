"""Layout helpers for Corvane row cells."""

import os
import tempfile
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
M1_WIDTH = 0.16
POLY_ENCLOSURE = 0.07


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
        """A Metal1 pin: wire, pin shape and one label at its centre."""
        t = self.template
        self.m1(x1, y1, x2, y2)
        self.box("Metal1.pin", x1, y1, x2, y2)
        centre = db.Trans(t.dbu((x1 + x2) / 2), t.dbu((y1 + y2) / 2))
        self.top.shapes(self.index["Metal1.text"]).insert(db.Text(net, centre))
        self.pins.setdefault(net, []).append((x1, y1, x2, y2))

    def gate_contact(self, x, y, poly_box):
        """Cont on a GatPoly bar with its Metal1 pad; poly_box must enclose it."""
        self.box("GatPoly", *poly_box)
        self.cont(x, y)

    # devices

    def device(self, kind, w, l, nf, x, y, run_dir=None):
        """Place a generated transistor centred on (x, y)."""
        request = device_cache.Device(kind, w, l, nf)
        run_dir = run_dir or ROOT / "build" / "run" / self.name / "devices"
        path = device_cache.generate([request], run_dir)[request]
        if request.key not in self.devices:
            source = db.Layout()
            source.read(str(path))
            tops = source.top_cells()
            if len(tops) != 1:
                raise DrawError(f"{path}: expected one top cell")
            cell = self.layout.create_cell(request.key)
            cell.copy_tree(tops[0])
            self.devices[request.key] = cell
        cell = self.devices[request.key]
        t = self.template
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(t.dbu(x), t.dbu(y))))
        return cell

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
        path = Path(path or GDS_DIR / f"{self.name}.gds")
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f".{self.name}.", suffix=".gds", dir=path.parent)
        os.close(handle)
        try:
            self.layout.write(temporary)
            os.replace(temporary, path)
        finally:
            if os.path.exists(temporary):
                os.unlink(temporary)
        print(f"wrote {path}")
        return path
