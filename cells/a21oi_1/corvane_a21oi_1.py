#!/usr/bin/env python3
"""corvane_a21oi_1 layout."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from corvane.draw import Cell, COLUMN, CONT, M1_END, POLY_ENCLOSURE, SD_HALF, STRAP_HALF, VIA_REACH  # noqa: E402
from corvane.template import RULE, pin_window  # noqa: E402

WIDTH = 2.88
PITCH = 0.51
# A2, A1 and B1 from the left; the PMOS row has plain ends, so A2's gate starts 0.70 from the edge
GATES = {"A2": 0.765, "A1": 1.275, "B1": 1.785}
# Y rises 0.435 um right of the B1 strap, not at M1.b, because Y swings against B1 and the
# coupling counts twice in B1's input capacitance
Y_STRAP = (2.30, 2.46)
# Metal2 track that each pin strap is widened to over the pin window
TRACKS = {"A2": 0.72, "A1": 1.20, "B1": 1.68, "Y": 2.64}


def build(path=None):
    cell = Cell("corvane_a21oi_1", WIDTH)
    t = cell.template
    cell.frame()
    half = CONT / 2
    n_metal, p_metal = cell.metal_span("nmos"), cell.metal_span("pmos")
    first = GATES["A2"] - COLUMN
    columns = [round(first + k * PITCH, 3) for k in range(4)]
    edge = half + RULE["Cnt.c"]

    # draw one diffusion strip a row, gates at the contacted pitch
    for row in ("nmos", "pmos"):
        cell.activ(row, columns[0] - edge, columns[-1] + edge)
        for x in GATES.values():
            cell.gate(row, x)

    # NMOS: VSS, A2, stack node, A1, Y, B1, VSS; both rail sources butted
    cell.butt("nmos", columns[0])
    cell.butt("nmos", columns[3])
    cell.contacts(columns[0], *n_metal)
    cell.contacts(columns[2], *n_metal)
    y_bar = (n_metal[1] - 2 * STRAP_HALF, n_metal[1])
    low_source_top = y_bar[0] - RULE["M1.b"]
    cell.contacts(columns[3], n_metal[0], low_source_top - M1_END)
    cell.m1(columns[0] - SD_HALF, 0, columns[0] + SD_HALF, n_metal[1])
    cell.m1(columns[3] - STRAP_HALF, 0, columns[3] + STRAP_HALF, low_source_top)

    # PMOS: PULLUP, A2, VDD, A1, PULLUP, B1, Y, with no rail source at either end
    p_bar = (p_metal[0], p_metal[0] + 2 * STRAP_HALF)
    vdd_bottom = p_bar[1] + RULE["M1.b"]
    for x in (columns[0], columns[2], columns[3]):
        cell.contacts(x, *p_metal)
    cell.contacts(columns[1], vdd_bottom + M1_END, p_metal[1])
    cell.m1(columns[1] - SD_HALF, vdd_bottom, columns[1] + SD_HALF, t.height)

    # join both PULLUP columns under the VDD contacts
    cell.m1(columns[0] - SD_HALF, p_metal[0], columns[0] + SD_HALF, p_metal[1])
    cell.m1(columns[2] - SD_HALF, p_metal[0], columns[2] + SD_HALF, p_metal[1])
    cell.m1(columns[0] - SD_HALF, p_bar[0], columns[2] + SD_HALF, p_bar[1])

    # contact every gate straight above and below its finger
    n_pad = sum(t.n_gate_cont) / 2
    p_pad = sum(t.p_gate_cont) / 2
    landing = half + POLY_ENCLOSURE
    for x in GATES.values():
        cell.gate_contact(x, n_pad, (x - landing, t.nmos[1] + RULE["Gat.d"],
                                     x + landing, t.n_gate_cont[1] + POLY_ENCLOSURE))
        cell.gate_contact(x, p_pad, (x - landing, t.p_gate_cont[0] - POLY_ENCLOSURE,
                                     x + landing, t.pmos[0] - RULE["Gat.d"]))

    # input straps from pad to pad, each widened over the pin window to its Metal2 track
    window = pin_window(t)
    for pin, x in GATES.items():
        low, high = t.n_gate_cont[0] - M1_END, t.p_gate_cont[1] + M1_END
        cell.pin(pin, x - STRAP_HALF, low, x + STRAP_HALF, high)
        track = TRACKS[pin]
        cell.pin(pin, min(track - VIA_REACH, x - STRAP_HALF), window[0],
                 max(track + VIA_REACH, x + STRAP_HALF), window[1])

    # Y: NMOS drain along the top of the row past B1, up to the PMOS drain on the right
    cell.pin("Y", columns[2] - SD_HALF, n_metal[0], columns[2] + SD_HALF, n_metal[1])
    cell.pin("Y", columns[2] - SD_HALF, y_bar[0], Y_STRAP[1], y_bar[1])
    cell.pin("Y", Y_STRAP[0], y_bar[0], Y_STRAP[1], p_metal[1])
    cell.pin("Y", columns[3] - half, p_metal[0], Y_STRAP[1], p_metal[1])
    cell.pin("Y", Y_STRAP[0], window[0], TRACKS["Y"] + VIA_REACH, window[1])

    return cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else None)
