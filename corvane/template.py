"""Row template loader."""

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "tech" / "template.toml"

# SG13G2 layout rules used by the template (um)
RULE = {
    "Act.b": 0.21,
    "Cnt.a": 0.16,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "Cnt.g1": 0.09,
    "Cnt.g2": 0.09,
    "Gat.b": 0.18,
    "Gat.d": 0.07,
    "LU.d": 6.00,
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,
    "NW.e": 0.24,
    "NW.f": 0.24,
    "pSD.a": 0.31,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.e": 0.30,
    "pSD.f": 0.30,
    "pSD.i": 0.30,
    "pSD.j": 0.30,
}

KIT_HEIGHT = 3.78
EPS = 1e-6

# Magic's generator draws source and drain Metal1 this far inside the Activ ends
SD_METAL_INSET = 0.07


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    height: float
    site_name: str
    site_width: float
    grid: float
    rail_width: float
    ring_width: float
    ring_sides: str
    n_to_p_min: float
    m1_pitch: float
    m2_pitch: float
    m2_offset: float
    pin_tracks: tuple
    p_band: tuple
    p_middle: tuple
    n_middle: tuple
    n_band: tuple
    cont_offset: float
    nwell_bottom: float
    nwell_top: float
    nwell_side: float
    psd_band: tuple
    psd_column: float
    psd_middle: tuple
    psd_window_inset: float
    psd_window: tuple
    nmos: tuple
    pmos: tuple
    n_gate_cont: tuple
    p_gate_cont: tuple
    butted_end: float
    plain_end: float

    def dbu(self, value):
        """um to database units (1 nm)."""
        return int(round(value * 1000))

    def sites(self, width):
        return int(round(width / self.site_width))

    def band_contacts(self, width):
        """x centres of the band Cont, one per site."""
        return [self.cont_offset + k * self.site_width for k in range(self.sites(width))]

    def m2_tracks(self, width):
        return [self.m2_offset + k * self.m2_pitch for k in range(self.sites(width))]


KEYS = {
    "": {"height", "site_name", "site_width", "grid", "rail_width", "ring_width", "ring_sides",
         "n_to_p_min", "tracks", "ring", "nwell", "psd", "devices", "ends"},
    "tracks": {"m1_pitch", "m2_pitch", "m2_offset", "pins"},
    "ring": {"p_band", "p_middle", "n_middle", "n_band", "cont_offset"},
    "nwell": {"bottom", "top", "side"},
    "psd": {"band", "column", "middle", "window_inset", "window"},
    "devices": {"nmos", "pmos", "n_gate_cont", "p_gate_cont"},
    "ends": {"butted", "plain"},
}


def _unknown_keys(data, where):
    """Names in the file that the template does not define, so a misspelt key never loads silently."""
    found = []
    for table, known in KEYS.items():
        values = data if not table else data.get(table)
        if not isinstance(values, dict):
            continue
        for key in values:
            if key not in known:
                found.append(f"{table}.{key}" if table else key)
    if found:
        raise TemplateError(f"{where}: unknown key {', '.join(sorted(found))}")


def _number(data, key, where):
    if key not in data:
        raise TemplateError(f"{where}: missing value '{key}'")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TemplateError(f"{where}: '{key}' is not a number")
    if not math.isfinite(value) or value <= 0:
        raise TemplateError(f"{where}: '{key}' must be a finite positive length")
    return float(value)


def _span(data, key, where):
    if key not in data:
        raise TemplateError(f"{where}: missing value '{key}'")
    value = data[key]
    if (not isinstance(value, list) or len(value) != 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
        raise TemplateError(f"{where}: '{key}' must be [low, high]")
    low, high = float(value[0]), float(value[1])
    if not (math.isfinite(low) and math.isfinite(high)):
        raise TemplateError(f"{where}: '{key}' is not finite")
    if high <= low:
        raise TemplateError(f"{where}: '{key}' is empty ({low} to {high})")
    return (low, high)


def _table(data, key, where):
    if key not in data or not isinstance(data[key], dict):
        raise TemplateError(f"{where}: missing table [{key}]")
    return data[key]


def _on_grid(value, grid):
    if grid <= 0 or not math.isfinite(value):
        return False
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


def _width(span):
    return span[1] - span[0]


def parse(text, where="template"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        raise TemplateError(f"{where}: unreadable TOML ({err})") from None
    _unknown_keys(data, where)

    tracks = _table(data, "tracks", where)
    ring = _table(data, "ring", where)
    nwell = _table(data, "nwell", where)
    psd = _table(data, "psd", where)
    devices = _table(data, "devices", where)
    ends = _table(data, "ends", where)

    for key in ("site_name", "ring_sides"):
        if key not in data or not isinstance(data[key], str):
            raise TemplateError(f"{where}: missing value '{key}'")
    if "pins" not in tracks or not isinstance(tracks["pins"], list) or not tracks["pins"]:
        raise TemplateError(f"{where}: missing value 'tracks.pins'")
    for pin in tracks["pins"]:
        if isinstance(pin, bool) or not isinstance(pin, (int, float)) or not math.isfinite(pin):
            raise TemplateError(f"{where}: 'tracks.pins' holds a non-number")

    tpl = Template(
        height=_number(data, "height", where),
        site_name=data["site_name"],
        site_width=_number(data, "site_width", where),
        grid=_number(data, "grid", where),
        rail_width=_number(data, "rail_width", where),
        ring_width=_number(data, "ring_width", where),
        ring_sides=data["ring_sides"],
        n_to_p_min=_number(data, "n_to_p_min", where),
        m1_pitch=_number(tracks, "m1_pitch", f"{where} [tracks]"),
        m2_pitch=_number(tracks, "m2_pitch", f"{where} [tracks]"),
        m2_offset=_number(tracks, "m2_offset", f"{where} [tracks]"),
        pin_tracks=tuple(float(p) for p in tracks["pins"]),
        p_band=_span(ring, "p_band", f"{where} [ring]"),
        p_middle=_span(ring, "p_middle", f"{where} [ring]"),
        n_middle=_span(ring, "n_middle", f"{where} [ring]"),
        n_band=_span(ring, "n_band", f"{where} [ring]"),
        cont_offset=_number(ring, "cont_offset", f"{where} [ring]"),
        nwell_bottom=_number(nwell, "bottom", f"{where} [nwell]"),
        nwell_top=_number(nwell, "top", f"{where} [nwell]"),
        nwell_side=_number(nwell, "side", f"{where} [nwell]"),
        psd_band=_span(psd, "band", f"{where} [psd]"),
        psd_column=_number(psd, "column", f"{where} [psd]"),
        psd_middle=_span(psd, "middle", f"{where} [psd]"),
        psd_window_inset=_number(psd, "window_inset", f"{where} [psd]"),
        psd_window=_span(psd, "window", f"{where} [psd]"),
        nmos=_span(devices, "nmos", f"{where} [devices]"),
        pmos=_span(devices, "pmos", f"{where} [devices]"),
        n_gate_cont=_span(devices, "n_gate_cont", f"{where} [devices]"),
        p_gate_cont=_span(devices, "p_gate_cont", f"{where} [devices]"),
        butted_end=_number(ends, "butted", f"{where} [ends]"),
        plain_end=_number(ends, "plain", f"{where} [ends]"),
    )
    check(tpl)
    return tpl


def load(path=DEFAULT):
    path = Path(path)
    if not path.is_file():
        raise TemplateError(f"{path}: no such template")
    return parse(path.read_text(), str(path))


def check(t):
    """Raise TemplateError naming every template value that breaks its limit."""
    problems = []

    def need(ok, text):
        if not ok:
            problems.append(text)

    # grid and pitch
    need(t.site_name == "CorvaneSite", "site_name must be CorvaneSite")
    need(abs(t.grid - 0.005) < EPS, "grid must be the kit's 0.005 um")
    need(abs(t.m1_pitch - 0.42) < EPS, "Metal1 track pitch must be 0.42 um")
    need(abs(t.site_width - 0.48) < EPS, "site width must be 0.48 um")
    need(t.height > KIT_HEIGHT + EPS, f"height {t.height} must be above the kit's {KIT_HEIGHT}")
    need(_on_grid(t.height, t.m1_pitch), f"height {t.height} is not a multiple of {t.m1_pitch}")
    values = [t.height, t.m2_pitch, t.m2_offset, t.rail_width, t.ring_width, t.n_to_p_min, t.cont_offset,
              t.nwell_bottom, t.nwell_top, t.nwell_side, t.psd_column, t.psd_window_inset,
              *t.pin_tracks, *t.p_band, *t.p_middle, *t.n_middle, *t.n_band, *t.psd_band,
              *t.psd_middle, *t.psd_window, *t.nmos, *t.pmos, *t.n_gate_cont, *t.p_gate_cont,
              t.butted_end, t.plain_end]
    need(all(_on_grid(v, t.grid) for v in values), "a value is off the 0.005 um grid")
    need(abs(t.m2_pitch - t.site_width) < EPS, "Metal2 track pitch must be the site width (one track per site)")
    need(abs(t.m2_offset - t.site_width / 2) < EPS, "Metal2 tracks must sit at the site centres")
    need(t.ring_sides == "shared", "ring_sides must be 'shared' (side columns centred on the cell edges)")

    # rings
    least_ring = RULE["Cnt.a"] + 2 * RULE["Cnt.c"]
    need(t.ring_width >= least_ring - EPS, f"ring_width below Cnt.a + 2 Cnt.c ({least_ring:.2f})")
    for name in ("p_band", "p_middle", "n_middle", "n_band"):
        need(abs(_width(getattr(t, name)) - t.ring_width) < EPS, f"ring.{name} is not ring_width wide")
    need(abs(t.p_band[0] + t.p_band[1]) < EPS, "ring.p_band must be centred on the bottom edge")
    need(abs(t.n_band[0] + t.n_band[1] - 2 * t.height) < EPS, "ring.n_band must be centred on the top edge")
    need(abs(t.cont_offset - t.site_width / 2) < EPS, "band Cont must sit at the site centres")

    # rails
    need(t.rail_width >= RULE["Cnt.a"] - EPS, "rail_width below Cnt.a: the band Cont is not covered")
    need(t.rail_width / 2 + RULE["M1.b"] <= t.nmos[0] + SD_METAL_INSET + EPS,
         "rail_width leaves no M1.b space to the NMOS Metal1")
    need(t.height - t.rail_width / 2 - RULE["M1.b"] >= t.pmos[1] - SD_METAL_INSET - EPS,
         "rail_width leaves no M1.b space to the PMOS Metal1")

    # NMOS side of the stack
    need(t.psd_band[0] <= t.p_band[0] - RULE["pSD.c1"] + EPS and
         t.psd_band[1] >= t.p_band[1] + RULE["pSD.c1"] - EPS, "psd.band breaks pSD.c1 on the P+ band")
    need(t.nmos[0] >= t.psd_band[1] + RULE["pSD.j"] - EPS, "devices.nmos too near the pSD band (pSD.j)")
    # the row below is flipped about y = 0, so its NMOS sits as far under the band as ours above
    need(-t.psd_band[0] <= t.nmos[0] - RULE["pSD.j"] + EPS,
         "psd.band too near the flipped row's NMOS (pSD.j)")
    # the gate strap ends M1.c1 past its Cont
    need(t.n_gate_cont[0] - RULE["M1.c1"] >= t.nmos[1] - SD_METAL_INSET + RULE["M1.b"] - EPS,
         "devices.n_gate_cont: gate strap end too near the source and drain Metal1 (M1.b)")
    need(t.n_gate_cont[0] >= t.nmos[1] + RULE["Cnt.e"] - EPS, "devices.n_gate_cont breaks Cnt.e")
    need(abs(_width(t.n_gate_cont) - RULE["Cnt.a"]) < EPS, "devices.n_gate_cont must be one Cont high")
    need(t.p_middle[0] >= t.n_gate_cont[1] + RULE["Cnt.d"] + RULE["Gat.d"] - EPS,
         "ring.p_middle too near the NMOS gate head (Cnt.d + Gat.d)")
    need(t.psd_middle[0] >= t.nmos[1] + RULE["pSD.j"] - EPS, "psd.middle too near the NMOS gate (pSD.j)")
    need(t.psd_middle[0] <= t.p_middle[0] - RULE["pSD.c1"] + EPS and
         t.psd_middle[1] >= t.p_middle[1] + RULE["pSD.c1"] - EPS, "psd.middle breaks pSD.c1")
    need(_width(t.psd_middle) >= RULE["pSD.a"] - EPS, "psd.middle below pSD.a")
    need(t.psd_middle[1] <= t.n_middle[0] - RULE["pSD.d1"] + EPS, "psd.middle too near the N+ ring (pSD.d1)")
    need(t.psd_column >= t.ring_width / 2 + RULE["pSD.c1"] - EPS, "psd.column breaks pSD.c1 on the side columns")
    need(t.psd_window_inset >= t.psd_column - EPS, "psd.window_inset overlaps the edge columns")
    need(t.psd_window_inset >= t.ring_width / 2 + RULE["pSD.d1"] - EPS, "psd.window_inset breaks pSD.d1")

    # well edge
    need(t.nwell_bottom >= t.p_middle[1] + RULE["NW.f"] - EPS, "nwell.bottom too near the P+ ring (NW.f)")
    need(t.n_middle[0] >= t.nwell_bottom + RULE["NW.e"] - EPS, "ring.n_middle not enclosed by NWell (NW.e)")
    need(t.nwell_top >= t.n_band[1] + RULE["NW.e"] - EPS, "nwell.top does not enclose the N+ band (NW.e)")
    # the row above is flipped about the top edge and brings its P+ ring with it
    need(t.nwell_top <= 2 * t.height - t.p_middle[1] - RULE["NW.f"] + EPS,
         "nwell.top too near the flipped row's P+ ring (NW.f)")
    need(t.nwell_side >= t.ring_width / 2 + RULE["NW.e"] - EPS, "nwell.side does not enclose the side columns (NW.e)")

    # PMOS side of the stack
    need(abs(_width(t.p_gate_cont) - RULE["Cnt.a"]) < EPS, "devices.p_gate_cont must be one Cont high")
    need(t.p_gate_cont[0] - RULE["Cnt.d"] >= t.n_middle[1] + RULE["Gat.d"] - EPS,
         "devices.p_gate_cont: gate head too near the N+ ring (Gat.d)")
    need(t.pmos[0] >= t.p_gate_cont[1] + RULE["Cnt.e"] - EPS, "devices.pmos breaks Cnt.e")
    need(t.pmos[0] + SD_METAL_INSET >= t.p_gate_cont[1] + RULE["M1.c1"] + RULE["M1.b"] - EPS,
         "devices.pmos: gate strap end too near the source and drain Metal1 (M1.b)")
    need(t.psd_window[0] >= t.n_middle[1] + RULE["pSD.d1"] - EPS, "psd.window too near the N+ ring (pSD.d1)")
    need(t.psd_window[0] <= t.pmos[0] - RULE["pSD.i"] + EPS, "psd.window does not enclose the PMOS gate (pSD.i)")
    need(t.psd_window[1] >= t.pmos[1] + RULE["pSD.i"] - EPS, "psd.window does not enclose the PMOS gate (pSD.i)")
    need(t.psd_window[1] <= t.n_band[0] - RULE["pSD.d1"] + EPS, "psd.window too near the N+ band (pSD.d1)")
    need(abs(t.n_to_p_min - (t.pmos[0] - t.nmos[1])) < EPS,
         "n_to_p_min must be the template's own NMOS-to-PMOS Activ distance")

    # row ends, from the cell edge to the nearest gate edge
    # The generator puts source and drain Cont exactly Cnt.f from the gate, so a source column
    # adds Cnt.a + Cnt.f to the Cont's own place.
    contact = RULE["Cnt.a"] + RULE["Cnt.f"]
    need(t.butted_end >= t.psd_column + RULE["Cnt.g1"] + contact - EPS,
         "ends.butted puts the NMOS source Cont too near the pSD column (Cnt.g1)")
    need(t.butted_end >= t.psd_window_inset + RULE["Cnt.g2"] + contact - EPS,
         "ends.butted puts the PMOS source Cont outside the pSD window (Cnt.g2)")
    need(t.butted_end >= t.psd_column + RULE["pSD.j"] - EPS, "ends.butted puts the NMOS gate too near the pSD column (pSD.j)")
    need(t.butted_end >= t.psd_window_inset + RULE["pSD.i"] - EPS,
         "ends.butted leaves the PMOS gate too little pSD window (pSD.i)")
    need(t.psd_column + t.ring_width / 2 >= RULE["pSD.e"] - EPS, "psd.column leaves the butted P+ tie too narrow (pSD.e)")
    need(t.psd_window_inset + t.ring_width / 2 >= RULE["pSD.f"] - EPS,
         "psd.window_inset leaves the butted N+ tie too narrow (pSD.f)")
    source = RULE["Cnt.c"] + contact
    need(t.plain_end >= t.ring_width / 2 + RULE["Act.b"] + source - EPS, "ends.plain puts the source Activ too near the side column (Act.b)")
    need(t.plain_end >= t.psd_window_inset + RULE["pSD.c"] + source - EPS,
         "ends.plain leaves the PMOS Activ too little pSD window (pSD.c)")
    need(t.plain_end >= t.psd_column + RULE["pSD.d"] + source - EPS, "ends.plain puts the NMOS Activ too near the pSD column (pSD.d)")

    # pin tracks in the middle channel
    low = t.n_gate_cont[1] + RULE["M1.b"] + RULE["M1.a"] / 2
    high = t.p_gate_cont[0] - RULE["M1.b"] - RULE["M1.a"] / 2
    for track in t.pin_tracks:
        need(_on_grid(track, t.m1_pitch), f"pin track {track} is off the Metal1 grid")
        need(low - EPS <= track <= high + EPS, f"pin track {track} is outside the middle channel ({low:.3f} to {high:.3f})")

    if problems:
        raise TemplateError("; ".join(problems))


def middle_channel(t):
    """Free Metal1 between the two gate-pad rows, as (low, high) wire edges."""
    return (t.n_gate_cont[1] + RULE["M1.b"], t.p_gate_cont[0] - RULE["M1.b"])


def pin_window(t, height=0.80):
    """Span of the channel over which a pin strap is widened to its Metal2 track, centred on the middle pin track.

    It stays under the 1.0 um parallel run of M1.e, so a widened strap keeps M1.b (0.18) from a neighbour,
    in the cell or across an abutment, instead of 0.22.
    """
    middle = t.pin_tracks[len(t.pin_tracks) // 2]
    return (round(middle - height / 2, 3), round(middle + height / 2, 3))


def channel_tracks(t, pitch=RULE["M1.a"] + RULE["M1.b"]):
    """How many minimum-pitch Metal1 wires fit in the middle channel."""
    low, high = middle_channel(t)
    return int(math.floor((high - low + RULE["M1.b"]) / pitch + EPS))


def latchup_values(t):
    """The template's numbers that rules/latchup.drc reads, by variable name."""
    return {
        "ring_width": t.ring_width,
        "n_to_p_min": t.n_to_p_min,
        "height": t.height,
        "nwell_bottom": t.nwell_bottom,
        "nwell_top": t.nwell_top,
        "nwell_side": t.nwell_side,
        "psd_band_low": t.psd_band[0],
        "psd_band_high": t.psd_band[1],
        "psd_column": t.psd_column,
        "psd_middle_low": t.psd_middle[0],
        "psd_middle_high": t.psd_middle[1],
        "psd_window_low": t.psd_window[0],
        "psd_window_high": t.psd_window[1],
        "psd_window_inset": t.psd_window_inset,
        "ring_reach": RULE["LU.d"],
        "site_width": t.site_width,
    }


def main(argv=None):
    """`python -m corvane.template rd [TEMPLATE]` prints the -rd options of rules/latchup.drc."""
    args = sys.argv[1:] if argv is None else argv
    if not args or args[0] != "rd" or len(args) > 2:
        print("usage: python -m corvane.template rd [TEMPLATE]", file=sys.stderr)
        return 2
    try:
        t = load(args[1]) if len(args) == 2 else load()
    except TemplateError as err:
        print(f"template: {err}", file=sys.stderr)
        return 1
    print(" ".join(f"-rd {key}={value!r}" for key, value in latchup_values(t).items()))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
