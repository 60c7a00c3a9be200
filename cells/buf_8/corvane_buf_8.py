#!/usr/bin/env python3
"""corvane_buf_8 layout."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from corvane.draw import Cell, COLUMN, CONT, GATE_LENGTH, M1_END, POLY_ENCLOSURE, SD_HALF, VIA_REACH  # noqa: E402
from corvane.template import RULE, pin_window  # noqa: E402

WIDTH = 6.24
PITCH = 0.51
FIRST_GATES = (0.755, 1.265)
# The second stage's gate bar is contacted over the shared rail source, so that source is widened
# until the bar keeps Gat.b from the first stage's last finger.
BAR_CONT = FIRST_GATES[1] + GATE_LENGTH / 2 + RULE["Gat.b"] + POLY_ENCLOSURE + CONT / 2
SECOND_GATES = tuple(round(BAR_CONT + COLUMN + k * PITCH, 3) for k in range(8))
# X joins its drain straps over the middle of the channel
X_BAR = (2.31, 2.73)


def build(path=None):
    cell = Cell("corvane_buf_8", WIDTH)
    t = cell.template
    cell.frame()
    half = CONT / 2
    edge = half + RULE["Cnt.c"]
    metal = {row: cell.metal_span(row) for row in ("nmos", "pmos")}

    # columns: rail source, AB drain, shared rail source, then X and rail by turns
    source, drain = FIRST_GATES[0] - COLUMN, FIRST_GATES[0] + COLUMN
    second = [round(BAR_CONT + k * PITCH, 3) for k in range(9)]
    rails = [source, *second[0::2]]
    outputs = second[1::2]

    # draw both rows, every rail source contacted, both ends butted
    for row in ("nmos", "pmos"):
        cell.activ(row, source - edge, second[-1] + edge)
        for x in FIRST_GATES + SECOND_GATES:
            cell.gate(row, x)
        for x in [drain, *rails, *outputs]:
            cell.contacts(x, *metal[row])
        cell.butt(row, source)
        cell.butt(row, second[-1])

    # tie the sources to their rails
    for x in rails:
        cell.m1(x - SD_HALF, 0, x + SD_HALF, metal["nmos"][1])
        cell.m1(x - SD_HALF, metal["pmos"][0], x + SD_HALF, t.height)

    # gate bars: the first stage contacted over its outer source, the second over the shared source
    bars = {"nmos": (t.nmos[1] + RULE["Gat.d"], t.n_gate_cont[1] + POLY_ENCLOSURE),
            "pmos": (t.p_gate_cont[0] - POLY_ENCLOSURE, t.pmos[0] - RULE["Gat.d"])}
    pads = {"nmos": sum(t.n_gate_cont) / 2, "pmos": sum(t.p_gate_cont) / 2}
    landing = half + POLY_ENCLOSURE
    for row, (low, high) in bars.items():
        cell.gate_contact(source, pads[row], (source - landing, low, FIRST_GATES[1] + GATE_LENGTH / 2, high))
        cell.gate_contact(BAR_CONT, pads[row], (BAR_CONT - landing, low, SECOND_GATES[-1] + GATE_LENGTH / 2, high))

    # input strap from pad to pad, widened over the pin window to the Metal2 track on the left
    window = pin_window(t)
    a_track = max(x for x in t.m2_tracks(WIDTH) if x < source - SD_HALF)
    cell.pin("A", source - SD_HALF, t.n_gate_cont[0] - M1_END, source + SD_HALF, t.p_gate_cont[1] + M1_END)
    cell.pin("A", a_track - VIA_REACH, window[0], source + SD_HALF, window[1])

    # AB: both first-stage drains, and along each pad row to the second stage's bar contact
    cell.m1(drain - SD_HALF, metal["nmos"][0], drain + SD_HALF, metal["pmos"][1])
    for row in ("nmos", "pmos"):
        cont = t.n_gate_cont if row == "nmos" else t.p_gate_cont
        cell.m1(drain - SD_HALF, cont[0] - M1_END, BAR_CONT + SD_HALF, cont[1] + M1_END)

    # X: every second-stage drain from row to row, joined over the channel
    for x in outputs:
        cell.pin("X", x - SD_HALF, metal["nmos"][0], x + SD_HALF, metal["pmos"][1])
    cell.pin("X", outputs[0] - SD_HALF, X_BAR[0], outputs[-1] + SD_HALF, X_BAR[1])

    return cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else None)
