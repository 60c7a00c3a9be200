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
must be a row cell, whose `prBoundary` runs from the origin to the template height. With
`-rd block=1` the input is a placed block of row cells instead (see Running the deck on a block).

The deck uses these numbers:

| number | value (um) | where it comes from | rules |
|---|---|---|---|
| `ring_width` | 0.30 | `tech/template.toml`, Cnt.a + 2 Cnt.c | LU1, LU2 |
| `n_to_p_min` | 2.64 | `tech/template.toml`, the least NMOS to PMOS Activ distance of the template | LU3 |
| `ring_reach` | 6.00 | the kit's rule LU.d, in `corvane/template.py` | LU6 |
| `height`, `nwell_*`, `psd_*` | the template's | `tech/template.toml` | LU4, and the row-cell check |
| `site_width` | 0.48 | `tech/template.toml` | the placement check of a block |

The row template guide (`doc/template.md`) gives the rule behind each template value.

## Running the deck on a block

`make latchup` also runs the deck on the routed block that ORFS writes, with `-rd block=1`:

```
klayout -b -r rules/latchup.drc -rd block=1 -rd input=build/block/results/corvane/block/base/6_final.gds \
    -rd topcell=corvane_block -rd report=build/latchup/corvane_block.lyrdb $(cat build/latchup/template.rd)
```

In block mode every `prBoundary` (189/4) below the top cell is one placed row cell. The top cell's
own `prBoundary` is the die area, which the ORFS layer map writes to the same layer, and the deck
passes over it. The rules then run on the whole block, so they see what no single cell shows: rings
that merge across abutting cells and across the shared rail of two flipped rows, N+ and P+
junctions of neighbouring cells, and the NWell and pSD of all rows together. Vias, straps and
routing above Metal1 do not enter any rule.

Before any rule runs, the deck checks where each row cell is placed. A cell that breaks one of the
requirements below is printed on a `placement:` line with its master, ORFS instance name, lower
left corner and orientation, and the deck then stops with an error. A block with no row cell stops
it as well.

| requirement | printed as |
|---|---|
| the cell's `prBoundary` is one box from the origin to the row height | not a row cell |
| its width is a whole number of sites (`site_width`) | not a whole number of sites wide |
| it is not scaled, and it lies on the database grid | scaled or off the database grid |
| its orientation is R0, MX, MY or R180 | turned |
| its lower edge lies a whole number of rows (5.46 um) above y 0 | off the row grid |
| its left edge lies on the site grid that most cells of the block share | off the site grid |
| every cell of a row is flipped, or none is | holds flipped and unflipped cells |
| two rows that touch are flipped about their shared rail | not flipped about their shared rail |
| no two cells of a row overlap | overlaps |

The row grid starts at y 0 because the floorplan puts the core's lower edge on a multiple of the
row height. A block whose core starts elsewhere fails on every cell.

LU4 maps the template's NWell box, pSD frame, PMOS window and NMOS window of every cell into the
block through the cell's transformation, and compares the block's NWell and pSD with their union.
In block mode LU4 has a fourth part, `row gap`, which marks every gap between two cells of a row.
The platform fills each gap with `corvane_tap`, because a gap of one site breaks the kit's Act.b
and pSD.b and a gap of two sites breaks NW.b. An empty site is marked even where the NWell and pSD
of its neighbours still match the template, as they do across a single site.

The report of a block holds every marker flat, at its place in the block. A marker inside a row
cell is therefore not attached to a master that many instances share.

The deck took the CPU times below, as user plus system time of one KLayout run on an 8-core
host. Runs of the same layout varied by up to a factor of two on that host, so each figure is the
least of eight runs. KLayout takes 2.75 s of it to start with an empty script.

| layout | row cells | CPU (s) |
|---|---:|---:|
| `corvane_inv_2` | 1 | 3.02 |
| `corvane_buf_8` | 1 | 3.10 |
| `corvane_a21oi_1` | 1 | 2.87 |
| `corvane_tiehi` | 1 | 2.94 |
| `corvane_tielo` | 1 | 3.03 |
| `corvane_tap` | 1 | 2.96 |
| frame of 250 real cells in 14 rows, taps in every gap (`large` in `tests/cases/latchup_blocks.py`) | 962 | 7.60 |
| routed `corvane_block` as built in the work tree, 230 real cells and 941 taps in 13 rows | 1171 | 7.14 |

Before the tiles, LU6 alone took about 70 s of CPU time on the 250-cell frame, almost all of it in
drawing and subtracting disks along the bands and middle segments that run the length of a row.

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

In a block the rail of each rail line must cover the line along every row that shares it, from
the first cell of the row to the last. The follow-pins join the rails of the cells into one such
shape per line. Metal1 cut across anywhere along a row, in the cells' rail and in the follow-pin,
leaves the whole line without a rail and unties every ring on it, as a split rail does in a cell.
A rail narrowed to a neck still ties as long as the neck covers the cell edge, which is the rail's
centre line.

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
| LU4 | NWell is exactly the template's box. The pSD frame is fully drawn, and other pSD lies only in the PMOS window or the NMOS window. In a block, these are the union of every cell's, and no row leaves a gap. | nwell, frame open, psd outside, and row gap in a block |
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

In a block the rings of a row form one tie polygon with a hole per cell, and the two rows about a
shared rail share its band, so paths run from cell to cell. The band and middle segments of a row
then become long pieces with a corner at every cell edge. The deck cuts each such box into tiles of
at most 1 um. It draws nothing for a tile whose vertices all lie within the inner circle of one
corner's disk, or of one source grown by its reach, because that disk or grown source covers the
convex tile whole. For every other tile it draws only the disks and sources that reach it. The
marks are therefore those of drawing every disk over the whole piece.

A cell whose rings are tied only through the band Cont can be at most 14 sites wide. The row
template guide (`doc/template.md`, section Ring reach) gives the reach of each ring by cell width,
and the ring ties that a wider cell must carry.

## What the deck does not check

A ring tied to its rail through Metal2 is reported as untied, because the rule asks for the joint
on Metal1. In a block this also holds for the via stacks of the power grid: a rail line cut on
Metal1 unties its rings even where the straps above would still connect both halves.

In a block, LU1 and LU2 judge a merged ring as a whole, so one tie anywhere on it ties every cell
that shares it. A cell whose own ties are missing then fails only LU6, and only when its ring lies
farther than 6.00 um from the ties of its neighbours.

A placed cell is found by its `prBoundary`. A cell without one, such as a macro drawn without that
layer, is not checked for its placement, and its NWell and pSD show up under LU4 as drawn outside
the template.

LU6 links every pair of corners of a convex piece, and the band of a row is one piece that holds a
corner for every cell edge along it. Its cost therefore grows with the square of the cells in a
row. Rows of about 40 cells and taps, as in the blocks above, take well under a second. Rows many
times longer have not been run.

The site grid of a block is the one that most cells share, not the rows of the DEF. Every cell off
that grid fails, which is the safe side when a whole row sits on another phase.

LU4 allows pSD anywhere in the NMOS window, which the tap fills, and it does not require the PMOS
window. A PMOS drain left outside pSD is an N+ island under LU2, and a gate over N+ Activ fails
LU5.

The deck takes NWell alone as the well. The kit's deck also counts PWell block (46/21) as well
area when it classes ties, and LU4 does not check that layer, so PWell block drawn in a cell is
not seen by any rule here.

## Tests

`tests/test_latchup.py` runs the deck on edited cells, on frame-only cells and on blocks, each in
a folder of its own and all in parallel. It reads the cell GDS under `build/gds` and draws
`plain_inv_2` once from the device cache, so run `make cells` first. Each case names the rule
parts that must report markers, and a case with none must pass.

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

### Blocks

`tests/cases/latchup_blocks.py` places real cells from `build/gds` and frame-only cells into
blocks as ORFS writes them: a top cell `corvane_block` with the die area on `prBoundary`, odd rows
flipped (MX), some cells mirrored (MY or R180), taps in every gap, Metal1 follow-pins over every
rail, Via1 to Via3 stacks under Metal4 straps, and random signal wires on Metal2 to Metal5. Four
blocks run in one KLayout start each.

| block | content | must report |
|---|---|---|
| small | four rows of real cells and taps, the top one flipped | nothing, `latchup PASS` |
| faults | five rows with the planted faults below | each fault's parts in its window, and no marker outside a window that expects it |
| placement | five rows with ten placement faults | every fault's `placement:` line, and no rule line |
| no row cell | die area, follow-pins, power grid and wires only | holds no row-cell instance |

The fault block holds these faults, far enough apart that each one's markers lie in a window of its
own.

| fault | planted fault | must report |
|---|---|---|
| `lu6_one_cell_bare` | a `corvane_buf_8` without P+ band Cont in a butted row of `corvane_inv_2` | none, its neighbours' ties reach it |
| `lu6_two_cells_bare` | two such `corvane_buf_8` side by side | LU6 P+ ring |
| `lu6_stub_inside`, `lu6_stub_beyond` | 14-site frame without P+ band Cont, with a P+ stub from its left column whose far end lies 4.95 nm inside or 5.04 nm beyond the limit from a Cont of the neighbouring frame | none, LU6 P+ ring |
| `lu6_tied_stub_inside`, `lu6_tied_stub_beyond` | 14-site frame with a P+ stub that holds a Cont of its own, strapped to `VSS`, and ends 4.97 nm inside or 5.03 nm beyond the limit along the stub | none, LU6 P+ ring |
| `vss_rail_neck` | `VSS` rail, in the cell and in the follow-pin, narrowed to 10 nm about its centre line over 0.10 um | none |
| `vdd_rail_cut` | `VDD` rail cut across by 5 nm at a cell's left edge, in the cell and in the follow-pin | LU2 untied, LU6 N+ ring over the row |
| `gap_one_site` | one site left empty in a flipped row | LU4 row gap |
| `gap_two_sites_nwell` | two sites left empty, with NWell drawn across them | LU4 row gap and nwell |
| `psd_column_from_neighbour` | a `corvane_inv_2` without its left pSD column, which its neighbour's pSD covers | none |
| `psd_column_narrow_at_row_end` | the last cell of a flipped row with its outer pSD column 5 nm narrow | LU4 frame open |
| `nwell_up_in_flipped_row` | a frame in a flipped row with its NWell edge 5 nm short | LU4 nwell |
| `lu3_near_across_cells`, `lu3_apart_across_cells` | an N+ diode in one frame and a P+ diode in the next, 2.636 or 2.640 um apart corner to corner | LU3 near, none |
| `n_middle_tie_rail`, `n_middle_tie_island`, `n_middle_tie_corner` | 15-site frame with a Cont on the N+ middle segment, strapped to `VDD`, on a Metal1 island labelled `VDD`, or on Metal1 that meets the strap to the rail only at a corner point | none, LU6 N+ ring, LU6 N+ ring |

The placement block holds a cell 5 nm above the row grid, a cell 5 nm right of the site grid, a
cell scaled by 2, a cell turned by 90 degrees, an unflipped cell in a flipped row, a whole row half
a row up, two touching rows both unflipped, two cells overlapping by two sites, a cell 3.78 um high
and a cell 5 nm narrower than four sites.

The deck must also fail in block mode on a missing block GDS and on one cut short.

The faster LU6 was checked on a frame of 250 real cells and taps in 14 rows, which
`python -m tests.cases.latchup_blocks OUT.gds` writes, and on the routed block. Both pass. The
frame is not part of the tests, because pytest is already over its budget.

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

The block tests were run against deck faults planted by hand in a scratch copy of the deck, and
each fault failed at least one of them.

| planted deck fault | tests that failed |
|---|---|
| no `row gap` markers | `gap_one_site`, `gap_two_sites_nwell` |
| the row grid, the site grid, the scale, the orientation, the flip of a row, the alternation of rows, the overlap, the row-cell box or the whole-site width not checked (one fault each) | the placement fault of that check |
| a block without row cells passed on | the block without row cells |
| the rail lines not joined along a row | `vdd_rail_cut`, the fault block's verdict |
| the flip ignored when a cell's rails are found | the small block |
| the flip ignored when the template's shapes are mapped into the block | six tests, among them the small block and `nwell_up_in_flipped_row` |
| `VDD` rails found on Metal1 that is not shrunk | `n_middle_tie_corner` |
| `VDD` rails found without the line they must cover | `n_middle_tie_island`, `vdd_rail_cut` |
| a block's markers reported in the cells' own coordinates | `lu3_near_across_cells`, every marker in a window |
| a tile passed over when it lies up to 10 nm beyond a corner's disk or a grown source | `lu6_stub_beyond` or `lu6_tied_stub_beyond` |
| the last tile of a long box dropped | `lu6_stub_beyond`, `lu6_tied_stub_beyond` |
| the heap that orders Dijkstra turned around | `lu6_one_cell_bare`, every marker in a window |
| disks left out of a tile that they reach by less than 0.5 um | every marker in a window |
| LU3 at 2.635 um | `lu3_near_across_cells` |
| the expected pSD frame 5 nm short of a cell's right edge | five tests, among them `psd_column_narrow_at_row_end` |

Four of the faults in the list above were run again on the deck with the tiles: the limit set to
5.99 or 6.01 um, disks of 16 vertices and a path allowed through a corner point. Each failed a
frame or edited-cell test, as before. On the six cells, on six frames whose LU6 fails, and on the
fault block, the faster LU6 marks the same area as the earlier one, to within 1 nm2 of rounding.

### Inputs and options

The built `corvane_inv_2` and `corvane_tap` must pass. The deck must fail on a missing, empty,
garbled or cut-short GDS, on a missing or non-numeric number (`ring_width`, `n_to_p_min` and
`ring_reach`), on an unknown top cell, on two top cells when `topcell` is not given, and on a cell
that is not a row cell. The block tests above add a missing and a cut-short block GDS, a block
without row cells and every placement fault.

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
