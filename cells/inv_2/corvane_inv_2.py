#!/usr/bin/env python3
"""corvane_inv_2 layout."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from corvane.draw import Cell, M1_END, CONT, GATE_LENGTH, POLY_ENCLOSURE, SD_HALF, VIA_REACH  # noqa: E402
from corvane.template import RULE, SD_METAL_INSET, pin_window  # noqa: E402

WIDTH = 1.92
CENTRE = 0.96
FINGERS = 2
FINGER_PITCH = 0.51


def build(path=None):
    cell = Cell("corvane_inv_2", WIDTH)
    t = cell.template
    cell.frame()

    # place the transistors, one finger as high as the template's device row
    n_y = sum(t.nmos) / 2
    p_y = sum(t.pmos) / 2
    n_width = round(FINGERS * (t.nmos[1] - t.nmos[0]), 3)
    p_width = round(FINGERS * (t.pmos[1] - t.pmos[0]), 3)
    cell.place([
        ("sg13_lv_nmos", n_width, GATE_LENGTH, FINGERS, CENTRE, n_y),
        ("sg13_lv_pmos", p_width, GATE_LENGTH, FINGERS, CENTRE, p_y),
    ])
    n_metal = (t.nmos[0] + SD_METAL_INSET, t.nmos[1] - SD_METAL_INSET)
    p_metal = (t.pmos[0] + SD_METAL_INSET, t.pmos[1] - SD_METAL_INSET)

    # butt both sources of each row against the side columns
    sources = (CENTRE - FINGER_PITCH, CENTRE + FINGER_PITCH)
    for row in ("nmos", "pmos"):
        for x in sources:
            cell.butt(row, x)

    # tie the sources to their rails
    for x in sources:
        cell.m1(x - SD_HALF, 0, x + SD_HALF, n_metal[1])
        cell.m1(x - SD_HALF, p_metal[0], x + SD_HALF, t.height)

    # join each pair of gate fingers with a GatPoly bar, contacted above the left source
    # The drain strap takes the middle column, so the input pad sits over the left source strap.
    half = CONT / 2
    gate_x = sources[0]
    bar = (gate_x - half - POLY_ENCLOSURE, CENTRE + FINGER_PITCH / 2 + GATE_LENGTH / 2)
    n_cont = sum(t.n_gate_cont) / 2
    p_cont = sum(t.p_gate_cont) / 2
    cell.gate_contact(gate_x, n_cont, (bar[0], t.nmos[1] + RULE["Gat.d"],
                                       bar[1], t.n_gate_cont[1] + POLY_ENCLOSURE))
    cell.gate_contact(gate_x, p_cont, (bar[0], t.p_gate_cont[0] - POLY_ENCLOSURE,
                                       bar[1], t.pmos[0] - RULE["Gat.d"]))

    # input strap from pad to pad, widened over the pin window to the next Metal2 track on the left
    window = pin_window(t)
    tracks = t.m2_tracks(WIDTH)
    a_track = max(x for x in tracks if x < gate_x - SD_HALF)
    cell.pin("A", gate_x - SD_HALF, n_cont - half - M1_END, gate_x + SD_HALF, p_cont + half + M1_END)
    cell.pin("A", a_track - VIA_REACH, window[0], gate_x - SD_HALF, window[1])

    # output strap joining both drains, widened over the pin window to the next Metal2 track on the right
    y_track = min(x for x in tracks if x > CENTRE + SD_HALF)
    cell.pin("Y", CENTRE - SD_HALF, n_metal[0], CENTRE + SD_HALF, p_metal[1])
    cell.pin("Y", CENTRE + SD_HALF, window[0], y_track + VIA_REACH, window[1])

    return cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else None)
