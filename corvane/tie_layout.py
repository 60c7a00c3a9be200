"""Tie cell layout shared by corvane_tiehi and corvane_tielo."""

from corvane.draw import Cell, COLUMN, CONT, GATE_LENGTH, M1_END, POLY_ENCLOSURE, STRAP_HALF, VIA_REACH
from corvane.template import RULE, pin_window

WIDTH = 1.44
# NMOS drain on the left plain end, PMOS drain on the right plain end, each gate 0.70 from that edge
NMOS_GATE = 0.765
PMOS_GATE = 0.675
RAIL_HALF = 0.13
PINS = {"low": "L_LO", "high": "L_HI"}


def build(name, pin, path=None):
    """Draw the cross-coupled tie pair; pin names the output net, 'low' (NMOS drain) or 'high' (PMOS drain)."""
    if pin not in PINS:
        raise ValueError(f"{name}: pin must be 'low' or 'high', not {pin!r}")
    cell = Cell(name, WIDTH)
    t = cell.template
    cell.frame()
    half = CONT / 2
    n_metal, p_metal = cell.metal_span("nmos"), cell.metal_span("pmos")
    n_drain, n_source = NMOS_GATE - COLUMN, NMOS_GATE + COLUMN
    p_source, p_drain = PMOS_GATE - COLUMN, PMOS_GATE + COLUMN

    # draw both transistors, each source butted to its side column
    cell.activ("nmos", n_drain - half - RULE["Cnt.c"], n_source + half + RULE["Cnt.c"])
    cell.activ("pmos", p_source - half - RULE["Cnt.c"], p_drain + half + RULE["Cnt.c"])
    cell.gate("nmos", NMOS_GATE)
    cell.gate("pmos", PMOS_GATE)
    cell.butt("nmos", n_source)
    cell.butt("pmos", p_source)
    for x, row in ((n_drain, "nmos"), (n_source, "nmos"), (p_source, "pmos"), (p_drain, "pmos")):
        cell.contacts(x, *cell.metal_span(row))

    # tie the sources to their rails
    cell.m1(n_source - RAIL_HALF, 0, n_source + RAIL_HALF, n_metal[1])
    cell.m1(p_source - RAIL_HALF, p_metal[0], p_source + RAIL_HALF, t.height)

    # contact each gate above the other device's source, so the two cross straps never meet
    n_pad = sum(t.n_gate_cont) / 2
    p_pad = sum(t.p_gate_cont) / 2
    cell.gate_contact(n_source, n_pad, (NMOS_GATE - GATE_LENGTH / 2, t.nmos[1] + RULE["Gat.d"],
                                        n_source + half + POLY_ENCLOSURE, t.n_gate_cont[1] + POLY_ENCLOSURE))
    cell.gate_contact(p_source, p_pad, (p_source - half - POLY_ENCLOSURE, t.p_gate_cont[0] - POLY_ENCLOSURE,
                                        PMOS_GATE + GATE_LENGTH / 2, t.pmos[0] - RULE["Gat.d"]))

    # NMOS drain up to the PMOS gate, PMOS drain down to the NMOS gate
    low_net = [(n_drain - STRAP_HALF, n_metal[0], n_drain + STRAP_HALF, t.p_gate_cont[1] + M1_END),
               (p_source - half, t.p_gate_cont[0] - M1_END, n_drain + STRAP_HALF, t.p_gate_cont[1] + M1_END)]
    high_net = [(p_drain - STRAP_HALF, t.n_gate_cont[0] - M1_END, p_drain + STRAP_HALF, p_metal[1]),
                (p_drain - STRAP_HALF, t.n_gate_cont[0] - M1_END, n_source + half, t.n_gate_cont[1] + M1_END)]

    # widen the output over the pin window to the nearest Metal2 track outside the other strap
    window = pin_window(t)
    tracks = t.m2_tracks(WIDTH)
    if pin == "low":
        track = max(x for x in tracks if x < n_drain - STRAP_HALF)
        low_net.append((track - VIA_REACH, window[0], n_drain + STRAP_HALF, window[1]))
        pin_shapes, other = low_net, high_net
    else:
        track = min(x for x in tracks if x > p_drain + STRAP_HALF)
        high_net.append((p_drain - STRAP_HALF, window[0], track + VIA_REACH, window[1]))
        pin_shapes, other = high_net, low_net
    for box in pin_shapes:
        cell.pin(PINS[pin], *box)
    for box in other:
        cell.m1(*box)
    return cell.write(path)
