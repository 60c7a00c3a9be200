#!/usr/bin/env python3
"""plain_inv_2 layout, corvane_inv_2 as drawn on 5 sites for the latch-up cases."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from corvane.draw import Cell, M1_END, CONT, POLY_ENCLOSURE  # noqa: E402
from corvane.template import RULE, SD_METAL_INSET  # noqa: E402

WIDTH = 2.40
CENTRE = 1.20
FINGERS = 2
FINGER_PITCH = 0.51
SD_HALF = 0.13
POLY_BAR = (0.57, 1.52)
GATE_X = 0.72


def build(path=None):
    cell = Cell("plain_inv_2", WIDTH)
    t = cell.template
    cell.frame()

    # place the transistors, one finger as high as the template's device row
    n_y = sum(t.nmos) / 2
    p_y = sum(t.pmos) / 2
    n_width = round(FINGERS * (t.nmos[1] - t.nmos[0]), 3)
    p_width = round(FINGERS * (t.pmos[1] - t.pmos[0]), 3)
    cell.place([
        ("sg13_lv_nmos", n_width, 0.13, FINGERS, CENTRE, n_y),
        ("sg13_lv_pmos", p_width, 0.13, FINGERS, CENTRE, p_y),
    ])
    n_metal = (t.nmos[0] + SD_METAL_INSET, t.nmos[1] - SD_METAL_INSET)
    p_metal = (t.pmos[0] + SD_METAL_INSET, t.pmos[1] - SD_METAL_INSET)

    # join each pair of gate fingers with a GatPoly bar and contact it
    # The bar runs down to Gat.d from the Activ, so it meets the finger ends for any pad height.
    half = CONT / 2
    n_cont = sum(t.n_gate_cont) / 2
    p_cont = sum(t.p_gate_cont) / 2
    cell.gate_contact(GATE_X, n_cont, (POLY_BAR[0], t.nmos[1] + RULE["Gat.d"],
                                       POLY_BAR[1], t.n_gate_cont[1] + POLY_ENCLOSURE))
    cell.gate_contact(GATE_X, p_cont, (POLY_BAR[0], t.p_gate_cont[0] - POLY_ENCLOSURE,
                                       POLY_BAR[1], t.pmos[0] - RULE["Gat.d"]))

    # tie both sources to their rails
    for x in (CENTRE - FINGER_PITCH, CENTRE + FINGER_PITCH):
        cell.m1(x - SD_HALF, 0, x + SD_HALF, n_metal[1])
        cell.m1(x - SD_HALF, p_metal[0], x + SD_HALF, t.height)

    # input strap from gate pad to gate pad
    cell.pin("A", GATE_X - SD_HALF, n_cont - half - M1_END, GATE_X + SD_HALF, p_cont + half + M1_END)

    # output strap joining both drains
    cell.pin("Y", CENTRE - SD_HALF, n_metal[0], CENTRE + SD_HALF, p_metal[1])

    return cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else None)
