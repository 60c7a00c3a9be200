# Latch-up rules

Every Corvane cell places its NMOS inside a P+ ring tied to `VSS` and its PMOS inside an N+ ring
tied to `VDD`. The kit's DRC deck checks latch-up only as tie distances. `rules/latchup.drc`
checks the rings themselves and runs beside the kit's deck, which signoff's `drc` check runs.

## Running the deck

`make latchup` runs the deck in KLayout on every cell GDS under `build/gds`. The row template's
numbers reach it as `-rd` options, which `python -m corvane.template rd` writes into
`build/latchup/template.rd`. For each cell the deck prints one line per rule with its marker
count, split by the part of the rule that found them, and writes the markers to
`build/latchup/CELL.lyrdb` for KLayout's marker browser. The target ends with a line such as
`latchup: 6 of 6 cells pass LU1 to LU6`. Any marker fails it, and so does a missing, empty or
unreadable GDS, or a number that is missing or not numeric.

You can run the deck on a layout of your own:

```
klayout -b -r rules/latchup.drc -rd input=CELL.gds [-rd topcell=NAME] [-rd report=FILE.lyrdb] \
    $(python -m corvane.template rd)
```

Without `topcell` the deck takes the only top cell, and a file with two top cells fails. The cell
must be a row cell, whose `prBoundary` runs from the origin to the template height.

The deck uses these numbers:

| number | value (um) | where it comes from | rules |
|---|---|---|---|
| `ring_width` | 0.30 | `tech/template.toml`, Cnt.a + 2 Cnt.c | LU1, LU2 |
| `n_to_p_min` | 2.64 | `tech/template.toml`, the least NMOS to PMOS Activ distance of the template | LU3 |
| `ring_reach` | 6.00 | the kit's rule LU.d, in `corvane/template.py` | LU6 |
| `height`, `nwell_*`, `psd_*` | the template's | `tech/template.toml` | LU4, and the row-cell check |

The row template guide (`doc/template.md`) gives the rule behind each template value.

## How the deck classes Activ

The deck first splits Activ into N+ and P+ exactly as the kit's deck derives `NAct` and `PAct`.
Activ under nSD (7/0) is N+, even where pSD covers it too. Activ under neither pSD nor nSD block
(7/21) is N+ as well, and all other Activ is P+. NWell then sorts each implant into tie or
junction.

| class | drawn as | in a sound cell |
|---|---|---|
| P+ tie | P+ Activ outside NWell | the ring around the NMOS |
| N+ tie | N+ Activ in NWell | the ring around the PMOS |
| N+ junction | N+ Activ outside NWell | NMOS sources and drains, diodes |
| P+ junction | P+ Activ in NWell | PMOS sources and drains, diodes |

nSD drawn over part of a P+ ring therefore narrows or cuts it in every rule, as it does in the
kit's view of the layout. Neither the kit's DRC nor LVS reports it. `signoff run
signoff/corvane.toml --only drc,lvs` passed a copy of the project with the fault
`lu1_nsd_over_p_ring` applied, whose nSD turns 0.04 um of each P+ side column N+. A ring joined to a signal net,
such as a butted drain strapped to the output or a ring Cont under an input strap, needs no rule
here. signoff's `lvs` reports the signal shorted to the substrate's net, which a probe outside the
project found on four such layouts (not run in this project).

A ring is closed when its tie Activ has a hole that is still there after the tie is shrunk by
1 nm, so a ring that meets itself only at a corner point is open. Tie Activ that lies in the hole
and is not joined to the ring after the same shrink is an island. This is how a drain or a finger
drawn with the tie implant shows up. A butted source, whose Activ runs into the ring and is split
from it only by the pSD edge, stays joined to the ring and is not an island.

## Rails and ties

A rail is the Metal1 shape that carries the rail's label (text on Metal1, 8/25) and runs along the
whole bottom edge of the cell (`VSS`) or its whole top edge (`VDD`). A label on a stray piece of
Metal1 ties nothing.

A ring is tied when it holds a Cont that lies wholly inside the tie Activ and wholly under the
rail. For this test the rail is found on Metal1 shrunk by 1 nm, so Metal1 that meets the rail only
at a corner point ties nothing. A ring is on the wrong rail when any Cont overlaps both its tie
Activ and Metal1 that reaches the other rail, even at a corner point, because a partial Cont still
joins them.

## Rules

| rule | requirement | parts in the report |
|---|---|---|
| LU1 | Every N+ junction lies in a closed P+ ring tied to `VSS`. A band of `ring_width` around the ring's hole is all tie Activ, no P+ tie Cont touches the `VDD` rail, and no P+ island lies in the hole. | open, untied, narrow, on VDD, island |
| LU2 | Every P+ junction lies in a closed N+ ring tied to `VDD`, with the same width rule. No N+ tie Cont touches the `VSS` rail, and no N+ island lies in the hole. | open, untied, narrow, on VSS, island |
| LU3 | N+ and P+ junctions are at least `n_to_p_min` apart. | near, touching |
| LU4 | NWell is exactly the template's box. The pSD frame is fully drawn, and other pSD lies only in the PMOS window or the NMOS window. | nwell, frame open, psd outside |
| LU5 | No GatPoly lies over tie Activ. | over ring |
| LU6 | Every point of tie Activ lies within `ring_reach` (6.00 um) of a Cont that ties its ring, along a path inside the tie Activ. | P+ ring, N+ ring |

## Ring reach

The kit's LU.d and LU.d1 ask for the same 6 um of tie Activ beyond a Cont, but they pass over
abutted ties. They cannot see that a middle ring segment, which carries no Cont, is fed only
through the side columns. LU6 measures that reach in each cell, butted or not.

The deck takes the Cont that LU1 and LU2 count as ties and finds, for every point of tie Activ, the
shortest path inside the tie Activ from the nearest edge of such a Cont. A point whose path is
longer than 6.00 um is marked. Tie Activ with no tied Cont, such as an untied ring or an island
without one, is marked whole.

The measure errs only towards marking. It never passes a point beyond the limit, and it can mark a
point at most about 2 nm inside it, because every disk of reach is drawn with 360 vertices 1 nm
inside the true circle. The deck cuts the tie into convex pieces and runs each path through their
corners. A path is exact when it bends and passes between pieces only at such corners, as it does
to the farthest point of each template ring. Elsewhere a path can come out a little long, but not
short. A path does not pass through a point where two parts of the tie meet only at a corner, as
in LU1.

A cell whose rings are tied only through the band Cont can be at most 14 sites wide. The row
template guide (`doc/template.md`, section Ring reach) gives the reach of each ring by cell width,
and the ring ties that a wider cell must carry.

## What the deck does not check

The deck takes one row cell. It does not run on a block yet. LU6 links every pair of corners of a
convex piece, and it has not been run on a layout of a block's size (row `release:block:latchup`
of `signoff/pending`).

A ring tied to its rail through Metal2 is reported as untied, because the rule asks for the joint
on Metal1.

LU4 allows pSD anywhere in the NMOS window, which the tap fills, and it does not require the PMOS
window. A PMOS drain left outside pSD is an N+ island under LU2, and a gate over N+ Activ fails
LU5.

The deck takes NWell alone as the well. The kit's deck also counts PWell block (46/21) as well
area when it classes ties, and LU4 does not check that layer, so PWell block drawn in a cell is
not seen by any rule here.

## Tests

`tests/test_latchup.py` runs the deck on edited cells and on frame-only cells, each in a folder
of its own and all in parallel. It reads `build/gds/corvane_inv_2.gds` and
`build/gds/corvane_tap.gds`, and it draws `plain_inv_2` once from the device cache, so run
`make cells` first. Each case names the rule parts that must report markers, and a case with none
must pass.

### Edited cells

`tests/cases/latchup_cases.py` holds 78 cases, each an edit of one cell.

| made from | cases |
|---|---|
| `corvane_tap` | 1 (`tap_cont_partly_on_tie`) |
| `corvane_inv_2` as drawn, with both sources butted | 11 (`inv_2_*`) |
| `plain_inv_2` (`tests/cases/plain_inv_2.py`), the 5-site inverter as `corvane_inv_2` was drawn before its sources were butted | 66 |

The cases fall into four groups. The last column gives how an earlier deck fared on each group,
which is the evidence that those cases catch faults in the deck.

| group | cases | origin | result on the older deck |
|---|---|---|---|
| limit cases (`lu1_real_cell` to `lu5_poly_across_ring`) | 24 | cases that sit just past or just inside a limit of each rule | none recorded |
| probe cases (`probe_*`) | 23 | a probe of the deck as first committed (1b980f9) | On 1b980f9 the deck passed 10 that must fail, failed one sound layout (`probe_p_stub_on_column`, a P+ stub on the side column) and reported too few rules on two more. |
| partial Cont, corner-point Metal1 and tie-implant cases | 20 | a later probe (design review S4) | On the deck of 4cdde1c, 12 of the 13 that must fail passed, and the other (`lu2_finger_in_nsd`, a PMOS finger drawn with nSD) failed LU5 alone. |
| butted `corvane_inv_2` (`inv_2_*`) | 3 | the butted-tie landing (e5c565e) | none recorded |
| nSD and nSD block on `corvane_inv_2` (`inv_2_nsd_*`) | 8 | design review R24 | On the deck of eee909e, which did not read nSD, all four that must fail passed. |

The 10 probe cases that the first deck passed include a Cont beside the ring, a stray `VSS` label,
a P+ ring also tied to `VDD`, an ungated P+ diode near the NMOS, rings joined by Activ and a ring
closed at a corner point.

The 20 later cases cover three classes of fault: a Cont only partly on the tie or partly under a
rail, a tie Cont on Metal1 that meets the rail only at a corner point, and a drain or finger drawn
with the tie implant. Seven of them are sound layouts that must pass, among them butted sources on
both rings. The design review (`doc/design_review.rst`, row S4) lists the cases of this group by
name.

The cases on the butted cell are these.

| case | edit | must report |
|---|---|---|
| `inv_2_generator_psd_kept` | the generator's PMOS pSD put back | LU2 narrow, LU3 near, LU4 psd outside |
| `inv_2_butt_cut` | 5 nm of Activ cut between a source and its side column, which leaves the butting Activ under the pSD column as an untied P+ island | LU1 island, LU6 P+ ring |
| `inv_2_one_n_band_cont` | a single N+ band Cont kept | none |
| `inv_2_nsd_into_band` | nSD over the P+ band's inner 5 nm, from x 0.60 to 1.30 um | LU1 narrow |
| `inv_2_nsd_beside_band` | the same nSD moved up to the band's inner edge | none |
| `inv_2_nsd_around_nmos_into_columns` | nSD over the NMOS rows, 5 nm past each butted strip into the side columns | LU1 narrow |
| `inv_2_nsd_around_nmos_to_columns` | the same nSD ending on the side columns' inner edges | none |
| `inv_2_nsd_over_n_band` | nSD over the whole N+ band | none |
| `inv_2_nsd_over_pmos_drain` | nSD over the PMOS drain, with pSD kept | LU2 island, LU6 N+ ring |
| `inv_2_nsd_block_into_n_band` | nSD block over the N+ band's inner 5 nm | LU2 narrow |
| `inv_2_nsd_block_below_n_band` | the same nSD block ending on the band's inner edge | none |

The nSD over the NMOS rows spans only their height (0.48 to 1.22 um), because N+ column Activ
above 1.22 um would also lie nearer than `n_to_p_min` to the PMOS and fail LU3.

Eighteen cases also fail LU6: every case that leaves a ring without a tied Cont, and every
island that holds none. `lu2_finger_in_nsd` does not, because its source Cont are strapped to
`VDD`.

### Frames

Twelve frame-only cells in `tests/cases/latchup_frames.py`, drawn with `corvane.draw`, test LU6
on its own. Every other rule must pass on them, except LU4 on the pSD of the two tails.

| cell | drawing | LU6 markers |
|---|---|---|
| `frame_14`, `frame_15`, `frame_18`, `frame_19` | plain frame of 14, 15, 18 and 19 sites | none, N+ ring, N+ ring, both rings |
| `butted_14`, `butted_40` | frame of 14 and 40 sites with an NMOS and a PMOS source butted to each side column | none, both rings |
| `strapped_cont_15`, `bare_cont_15` | 15-site frame with a Cont on the N+ middle segment at mid-cell, strapped to `VDD` on Metal1 or left bare | none, N+ ring |
| `p_stub_inside`, `p_stub_beyond` | 14-site frame with a P+ stub from the side column whose far end lies 5.5 nm inside or 4.5 nm beyond the limit | none, P+ ring |
| `p_tail_edge`, `p_tail_corner` | 14-site frame with P+ Activ beyond the band's end, joined along 5 nm or only at a corner point | none, P+ ring |

### Deck faults

Each frame test and each test of `ring_reach` was run against deck faults planted by hand, and
each failed on at least one of them. These faults are not among the `[[fault]]` entries of
`signoff/corvane.toml`.

- the limit set to 1.00, 5.99, 6.01, 7.00 or 14.00 um
- disks of 16 vertices
- a path allowed through a corner point
- any Cont on the tie taken as a tie
- only Cont under the rail taken as ties
- pieces joined only at their own corners
- `ring_reach` not read
- LU6 never marking, or not printed

The nSD cases were run by hand against four faults in the deck's classing of Activ, and each fault
failed at least one of them: nSD ignored where pSD is drawn (3 cases failed), nSD block not read
(1), Activ polygons that merely touch nSD taken as N+ whole (6), and nSD grown by 5 nm (4).

### Inputs and options

The built `corvane_inv_2` and `corvane_tap` must pass. The deck must fail on a missing, empty,
garbled or cut-short GDS, on a missing or non-numeric number (`ring_width`, `n_to_p_min` and
`ring_reach`), on an unknown top cell, on two top cells when `topcell` is not given, and on a cell
that is not a row cell.

### Layout faults in signoff

Eight `[[fault]]` entries in `signoff/corvane.toml` plant a layout fault in `corvane_inv_2`, and
signoff's `faults` check requires `make latchup` to report the named rule on each.

| fault | rule | layout fault |
|---|---|---|
| `lu1_untied_p_ring` | LU1 | every P+ band Cont under the `VSS` rail removed |
| `lu2_open_n_ring` | LU2 | the N+ ring's side column drawn on the left edge only |
| `lu3_pmos_low` | LU3 | the PMOS placed 0.01 um low, 2.63 um from the NMOS Activ |
| `lu4_nwell_flush` | LU4 | NWell drawn flush with the cell's side edges |
| `lu5_poly_across_ring` | LU5 | the NMOS gate bar run up to the top of the P+ middle segment |
| `lu6_inv_2_fifteen_sites` | LU6 | the cell drawn 15 sites wide with its devices in the middle, which every other rule passes |
| `lu6_n_band_cont_removed` | LU6 | the N+ band Cont removed, which LU2 reports as well |
| `lu1_nsd_over_p_ring` | LU1 | nSD drawn around the NMOS, 0.07 um past its Activ, so 0.04 um of each P+ side column turns N+, which LU3 reports as well |
