#!/usr/bin/env python3
"""corvane_tap layout."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from corvane.draw import Cell, CONT, CONT_SPACE, CONT_ENCLOSURE, M1_END  # noqa: E402

WIDTH = 0.48


def column(low, high):
    """Cont centres stacked up from low, keeping Cnt.c to high."""
    pitch = CONT + CONT_SPACE
    centres = []
    y = low
    while y + CONT / 2 <= high - CONT_ENCLOSURE + 1e-9:
        centres.append(round(y, 3))
        y += pitch
    return centres


def build(path=None):
    cell = Cell("corvane_tap", WIDTH)
    t = cell.template
    half = t.ring_width / 2
    x = t.cont_offset

    # rails, well and outline as in every cell
    cell.rails()
    cell.wells()
    cell.boundary()

    # fill each ring area with solid tie Activ, because shared side columns one site apart leave a gap under Act.b
    cell.box("Activ", -half, t.p_band[0], WIDTH + half, t.p_middle[1])
    cell.box("Activ", -half, t.n_middle[0], WIDTH + half, t.n_band[1])
    column_psd = t.psd_column
    cell.box("pSD", -column_psd, t.psd_band[0], WIDTH + column_psd, t.psd_middle[1])

    # contact the P+ tie from the band up, and the N+ tie from the band down
    p_centres = column(0, t.p_middle[1])
    n_centres = [round(t.height - y, 3) for y in column(0, t.height - t.n_middle[0])]
    for y in p_centres + n_centres:
        cell.cont(x, y)

    # strap each column to its rail
    cell.m1(x - CONT / 2, 0, x + CONT / 2, max(p_centres) + CONT / 2 + M1_END)
    cell.m1(x - CONT / 2, min(n_centres) - CONT / 2 - M1_END, x + CONT / 2, t.height)

    return cell.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else None)
