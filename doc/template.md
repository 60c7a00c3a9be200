# Row template

Every Corvane row cell is drawn on one template, kept in `tech/template.toml` and read by the
layout library (`corvane/draw.py`), the LEF writer and, later, the latch-up rules, the platform
writer and the datasheets. The row is 5.46 um high (13 Metal1 tracks of 0.42 um) on
`CorvaneSite`, which is 0.48 um wide like the kit's `CoreSite`, so Metal2 tracks at a 0.48 um
pitch with a 0.24 um offset reach every pin. The loader holds `tracks.m2_pitch` to the site width
and `tracks.m2_offset` to the site centre. `corvane/template.py` checks each value against the
rule that fixes it whenever the template is loaded, and refuses the file otherwise.

![corvane_inv_2](cells/corvane_inv_2.png)

The picture is `corvane_inv_2` rendered from `build/gds/corvane_inv_2.gds` by
`corvane/picture.py` (`make pictures`). The NMOS pair sits in the open window of the P+ ring at the
bottom, the PMOS pair inside the N+ ring in the NWell at the top, and the input (`A`) and output
(`Y`) straps cross both middle ring segments on Metal1.

## The vertical stack

All values are in um, with y measured from the cell's bottom edge. The rings, rails and NWell are
the same in every cell, and cells differ only inside them.

| y | shape | value in `tech/template.toml` | rule that fixes it |
|---|---|---|---|
| -0.22 to 0.22 | `VSS` rail (Metal1) | `rail_width = 0.44` | covers the band Cont; M1.b (0.18) to the device Metal1 at 0.55 |
| -0.15 to 0.15 | P+ ring band, shared with the flipped row | `ring.p_band` | `ring_width` = Cnt.a + 2 Cnt.c = 0.30 |
| -0.18 to 0.18 | pSD band | `psd.band` | pSD.c1 (0.03) around the band, pSD.j (0.30) to the NMOS gate |
| 0.48 to 1.22 | NMOS Activ (0.74 um fingers) | `devices.nmos` | pSD.j above the band |
| 1.38 to 1.54 | NMOS gate Cont on a GatPoly bar (1.29 to 1.61) | `devices.n_gate_cont` | M1.b (0.18) from the source and drain Metal1, which stops 0.07 inside the NMOS Activ, to the gate strap's Metal1, which reaches M1.c1 (0.05) below its Cont: 1.22 - 0.07 + 0.18 + 0.05 = 1.38. Cnt.e (0.14) to the Activ alone would allow 1.36. |
| 1.65 to 2.01 | pSD middle band | `psd.middle` | pSD.c1 around the middle ring, pSD.j (0.30) to the NMOS gate, pSD.a |
| 1.68 to 1.98 | P+ ring middle segment | `ring.p_middle` | Gat.d (0.07) from the GatPoly bar, whose top is Cnt.d (0.07) above its Cont |
| 2.22 | NWell lower edge | `nwell.bottom` | NW.f (0.24) from the P+ ring |
| 2.46 to 2.76 | N+ ring middle segment | `ring.n_middle` | NW.e (0.24) inside the NWell edge |
| 2.79 to 5.28 | pSD window over the PMOS | `psd.window` | pSD.d1 (0.03) from both N+ ring segments, pSD.i (0.30) around the PMOS gate |
| 3.54 to 3.70 | PMOS gate Cont on a GatPoly bar (3.47 to 3.79) | `devices.p_gate_cont` | set from the PMOS Activ above it (see `devices.pmos`), with its bar Gat.d clear of the N+ ring |
| 3.86 to 4.98 | PMOS Activ (1.12 um fingers) | `devices.pmos` | M1.b from the gate strap's Metal1, which reaches M1.c1 above its Cont, to the source and drain Metal1, which stops 0.07 inside the Activ: 3.70 + 0.05 + 0.18 - 0.07 = 3.86. Cnt.e from the gate Cont alone would allow 3.84. |
| 5.31 to 5.61 | N+ ring band, shared with the flipped row | `ring.n_band` | `ring_width`, centred on the top edge |
| 5.24 to 5.68 | `VDD` rail (Metal1) | `rail_width` | as `VSS` |
| 5.85 | NWell upper edge | `nwell.top` | NW.e above the N+ band |

Each GatPoly bar starts Gat.d (0.07) from its device's Activ and ends Cnt.d (0.07) past its gate
Cont. `devices.n_gate_cont` and `devices.pmos` sit on their M1.b limits with no margin.

The least distance from NMOS Activ to PMOS Activ is `n_to_p_min = 2.64` (3.86 - 1.22). The
template refuses any other value, because our latch-up rule LU3 will take it as its limit.

Rows are placed flipped, so three limits come from the neighbouring row. The pSD band must stay
pSD.j (0.30) from the flipped row's NMOS gate, so it reaches at most 0.18 below the bottom edge.
The NWell must stay NW.f (0.24) from the flipped row's P+ ring, so `nwell.top` is at most 8.70.
The `VDD` rail must keep M1.b from the PMOS source and drain Metal1, as `VSS` does from the NMOS.
The loader also keeps the pSD middle band pSD.d1 (0.03) below the N+ ring, so its top is at most
2.43.

The loader refuses a file with a key it does not know, so a misspelt name never leaves the
default in place. Besides the height, three values are bounded on one side only, because no rule
of the template bounds the other: `nwell.side` (every neighbour carries the same NWell band), and `psd.column` and
`psd.window_inset`, whose upper limits depend on where each cell places its devices and are
judged by the kit's DRC on that cell.

## The horizontal frame

| value | meaning | rule that fixes it |
|---|---|---|
| `ring_sides = "shared"` | Vertical ring segments (0.30 wide) are centred on each cell edge and shared with the neighbour. | Abutment: a neighbour's segment lands exactly on this one. |
| `ring.cont_offset = 0.24` | Cont on the top and bottom bands sit at x = 0.24 + 0.48 k, one per site. | A flipped neighbour's Cont land exactly on them, so CntB.a1, CntB.b and CntB.b2 never see a merged bar. |
| `psd.column = 0.18` | pSD edge columns reach 0.18 on each side of the cell edge. | pSD.c1 around the 0.15 half-width of the P+ side segment. |
| `psd.window_inset = 0.18` | The PMOS pSD window starts 0.18 inside each cell edge. | pSD.d1 (0.03) from the N+ side segment. |
| `nwell.side = 0.39` | NWell reaches 0.39 past each cell edge. | NW.e (0.24) around the N+ side segment. |
| `ends.butted = 0.54` | A row end whose outer diffusion is a rail source butted against the side column, from the cell edge to the nearest gate edge. | The source Cont stays Cnt.g1 (NMOS) or Cnt.g2 (PMOS), 0.09, inside the pSD edge at 0.18, and the generator puts the gate Cnt.f (0.11) past the Cont: 0.18 + 0.09 + 0.16 + 0.11. The tie part of the butted Activ is 0.33 wide, against pSD.e (P+) and pSD.f (N+) of 0.30, and the gate is 0.36 from the pSD edge, against pSD.i and pSD.j of 0.30. |
| `ends.plain = 0.70` | Any other row end (a drain, a node inside a stack, or a source that is not butted). | Act.b (0.21) from the side column, and equally pSD.d (0.18) from the pSD column for N+ Activ and pSD.c (0.18) inside the pSD window for P+ Activ, then Cnt.c (0.07), the Cont and Cnt.f: 0.15 + 0.21 + 0.07 + 0.16 + 0.11. |

The loader checks both ends against each of these rules, and refuses a value one grid step
below its least.

### Butted ends

Where the outermost diffusion of a row is a source on the rail (the NMOS source on `VSS`, the
PMOS source on `VDD`), the layout script calls `Cell.butt(row, source_x)` in `corvane/draw.py`.
It draws Activ from the side column's inner edge to the source, so source and ring form one Activ
that only the edge of the pSD frame or window splits, which the kit's rules call an abutted tie.
The helper refuses a source whose gate would lie nearer the cell edge than `ends.butted`. The ring
keeps its width and stays closed, and the pSD frame and window do not move.

In a butted cell the layout library also deletes the generator's own pSD from every PMOS before
writing the GDS. That pSD reaches 0.18 past the device Activ, which puts it into the N+ side column
whenever the PMOS sits near a butted end, and the pSD of a neighbour placed against it then breaks
pSD.b. The template's PMOS window covers the devices with pSD.c and pSD.i to spare.

A butted end saves 0.16 um against a plain one, so `corvane_inv_2` fits four sites, the width of
`sg13g2_inv_2`. Its devices are centred at x 0.96, which leaves each source Cont 0.19 inside the
pSD edge and each end 0.64 from the cell edge to the gate. The drain strap lies on the site edge at
x 0.96, between two Metal2 tracks, so `Y` is widened over the pin window (see Pins and routing
tracks) to the track at x 1.20 and `A`, which is contacted above the left source, to the track at
x 0.24. Each widening reaches 0.145 past the track, the Metal1 end cap that a Via1 needs there.

Magic's extraction merges the whole P+ ring into the NMOS source next to it, and the N+ ring into
the PMOS source, so the source area and perimeter of the outer fingers grow (AS 0.2516 to
1.4876 pm2 and PS 2.16 to 8.48 um on the NMOS, AS 0.3808 to 1.9798 pm2 and PS 2.92 to 10.52 um on
the PMOS). Source and bulk are one net on each side, so that junction never switches. The wiring
capacitance from `A` to `Y` fell from 0.477 to 0.432 fF. The table below sets the characterised
delay of the new cell beside the old one at the middle table point (0.3294 ns, 0.1296 pF), read
from the Liberty committed at f778250 (five sites) and the Liberty that `make lib` built from the
four-site layout of d6c040f.

| corner | arc | five sites (ns) | four sites (ns) | ratio |
|---|---|---:|---:|---:|
| tt, 1.20 V, 25 C | delay rise | 0.33147 | 0.33137 | 0.9997 |
| tt, 1.20 V, 25 C | delay fall | 0.30076 | 0.30067 | 0.9997 |
| ss, 1.08 V, 125 C | delay rise | 0.44510 | 0.44493 | 0.9996 |
| ss, 1.08 V, 125 C | delay fall | 0.40541 | 0.40526 | 0.9996 |

The input capacitance fell from 6.956 to 6.919 fF at tt and the leakage did not change.

A one-site cell cannot hold two side segments, because they would leave a 0.18 gap (Act.b needs
0.21). `corvane_tap` therefore fills each ring area with solid tie Activ and a Cont column at
x = 0.24.

`corvane_tap` is also the row filler until `corvane_fill` exists. The platform fills every gap
between row cells with it, because gaps of one and two sites fail the kit's rules. Two cells placed
one site apart leave their side segments 0.18 apart, which breaks Act.b, and their pSD edge columns
0.12 apart (pSD.b needs 0.31). Their NWell closes over the gap, because each cell's reaches 0.39
past its edge. Two sites apart, the segments and the pSD clear their rules, but the NWell edges
stand 0.18 apart (NW.b needs 0.62).

These cases were run through the kit's KLayout DRC decks in KLayout 0.30.8: the main deck
(`ihp-sg13g2.drc`) and its extra rule set (`sg13g2_maximal.drc`), both of which signoff's `drc`
check runs. Each layout holds two instances of `corvane_inv_2`, as the layout script of commit
1b79e57 draws it, placed side by side.

| gap between the cells | `ihp-sg13g2.drc` | `sg13g2_maximal.drc` |
|---|---|---|
| none (abutted) | clean | clean |
| one site (0.48) | Act.b, 10 markers | pSD.b, 5 markers |
| two sites (0.96) | NW.b, 1 marker | clean |
| three sites (1.44) | clean | clean |

## Pins and routing tracks

Signal pins are vertical Metal1 straps that cross the middle channel, the free Metal1 between the
two gate-pad rows. The channel's wire edges run from 1.72 to 3.36 (M1.b from each pad row). It
carries the pin tracks at y = 2.10, 2.52 and 2.94 on the 0.42 um Metal1 grid (`tracks.pins`), and
every strap sits on a Metal2 track at x = 0.24 + 0.48 k. A strap that does not lie on a track is
widened sideways to reach one. In every cell the widening covers only the pin window, 0.80 um of
the channel centred on the middle pin track (y 2.12 to 2.92). M1.e asks 0.22 um between Metal1
lines where one is wider than 0.30 um and the two run side by side for more than 1.0 um, so a
shorter widening keeps M1.b (0.18 um) from its neighbours, inside the cell and across an abutment.
This matters most where a cell stands beside its own mirror image, because two widenings that each
reach 0.095 um from the shared edge are then 0.19 um apart. `tests/test_side_edges.py` fails when
a built cell has Metal1 wider than 0.30 um running more than 1.0 um within 0.22 um of a side edge.
Metal1 may cross the ring segments, but GatPoly never does, so every gate shared by an NMOS and a
PMOS is joined on Metal1 across both middle segments, as `A` is in the picture above.

## Choosing the height

The height was set from the two cells with the most internal wiring, `dfrbp_1` and `mux2_1`, not
from the inverter. Because GatPoly never crosses a ring, every shared gate and every output is a
vertical Metal1 strap through the middle channel, and every net that runs along the cell needs a
horizontal Metal1 track in the same channel. The stick diagrams below use the kit's schematics
(transistor names as in `sg13g2_stdcell`). Columns are numbered from the left, each holding one
NMOS below and one PMOS above. A `.5` position is a shared source or drain between two columns.
Each track mark is read at its nearest column, or on the cut between two columns when it is drawn
midway between them (the PMOS stack nodes of `mux2_1`). A net's span runs from its leftmost to its
rightmost mark, and the count at a cut is the number of spans that reach it.

`dfrbp_1` (34 transistors):

```
 column   1    2    3    4    5    6    7    8    9    10   11   12   13   14   15   16   17
 PMOS     MP2  MP3  MP0  MP1  MP4  MP6  MP5  MP7  MP8  MP9  MP11 MP10 MP12 MP13 MP14 MP15 MP16
 P gate   CLK  ckn  RB   D    ckp  ckn  n4   RB   n6   ckn  ckp  n2   n5   RB   n5   n5   n1
 ======================================== middle channel ========================================
 track    ckn------------------------------------------------ckn
 track         ckp-------------------------------------------ckp
 track              RB-----------------------RB---------------------------------RB
 track                                  n6------------n6--n6
 track                                       n4--------n4
 track                                                                 n5----n5--------n5---n5
 track                                                                      n2---n2
 ================================================================================================
 N gate   CLK  ckn  RB   D    ckn  ckp  n4   RB   n6   ckp  ckn  n2   n5   RB   n5   n5   n1
 NMOS     MN2  MN3  MN1  MN0  MN4  MN5  MN6  MN7  MN8  MN9  MN10 MN11 MN12 MN13 MN14 MN15 MN16

 cut      1|2 2|3 3|4 4|5 5|6 6|7 7|8 8|9 9|10 10|11 11|12 12|13 13|14 14|15 15|16 16|17
 tracks    1   2   3   3   3   3   4   5   5   4     1     1     2     3     1     1
```

(`ckn` is `clkneg`, `ckp` is `clkpos`, `RB` is `RESET_B`, `n4` is `net4` and so on.) The two
clock phases and `RESET_B` run the length of the master latch, and the master latch adds its
storage node `net6` and its output `net4` in the same span. The busiest cuts (8|9 and 9|10) need
five tracks. Every horizontal net here also passes full-channel straps (the `D` and `RESET_B` gates,
for example), and a single Metal1 layer cannot cross them, so these crossings take the short
Metal2 jumpers under OBS that the plan allows in sequential cells.

`mux2_1` (12 transistors):

```
 column   1      2      3      4      5      6
 PMOS     MP0    MP4    MP1    MP3    MP2    MP5
 gate     S      A1     S      Sb     A0     n6
 track    S------------S
 track           Sb-----------------Sb
 track              n5------------n5               (PMOS stack MP3-MP4)
 track                     n4------------n4        (PMOS stack MP1-MP2)
 track           n6---------------------------n6
 NMOS     MN0    MN3    MN4    MN2    MN1    MN5

 cut      1|2  2|3  3|4  4|5  5|6
 tracks    1    4    4    4    2
```

The NMOS pairs (`MN4`-`MN3` and `MN2`-`MN1`) share their diffusion in this order, but the PMOS
pairs do not, so `net4` and `net5` need tracks. The busiest cuts (2|3 to 4|5) need four. The `S`
and `Sb` runs cross the `A1` and `S` straps, which Metal1 alone cannot do in a combinational cell.
That is an open risk for the `mux2_1` issue, listed as `release:risk:mux2_1-crossing` in
`signoff/pending`.

The channel holds as many minimum-pitch wires (M1.a + M1.b = 0.34 um) as below.

| height (um) | Metal1 tracks of 0.42 | channel wire edges (um) | wires at 0.34 pitch |
|---|---|---|---|
| 5.04 | 12 | 1.72 to 2.94 | 4 |
| 5.46 | 13 | 1.72 to 3.36 | 5 |
| 5.88 | 14 | 1.72 to 3.78 | 6 |

5.46 um is the least height that gives `dfrbp_1` its five tracks, so it is the template's height.
The design review expected about one track in a 5.04 um row. In this stack the gate pads sit
outside the two middle ring segments and Metal1 runs over them, so 5.04 um would hold four. That
still leaves `dfrbp_1` one short. The count is a paper estimate. It holds only once `dfrbp_1` is
drawn without changing the height.

## Building a cell

A layout script asks `corvane/devices.py` for its transistors by kind, total W, L and finger count.
The module runs one Magic process per cell in batch with the PDK's rc file and calls the
generator through `magic::gencell_makecell`, the part of `magic::gencell` that builds the cell,
because `magic::gencell` itself wants a layout window to place the instance in and has none under
`-dnull`. The parameters include `doports 0` and `viasrc 0 viadrn 0 viagate 0`. The module then
deletes every text shape, compares the drawn finger W, L and finger count with the request and
with the generator's own minimum L and W, and fails on any error text or stderr line, because
Magic reports generator faults and still exits with status 0. Devices are cached in
`build/devices/` under their parameters and a hash of `corvane/devices.py` and the Magic script,
so an edited generator call never reuses an old entry. Each entry is written under a temporary
name and renamed into place.

The script takes each finger's W from the height of the template's device row (`devices.nmos`,
`devices.pmos`), places the devices with klayout.db and draws the frame, gate bars, Cont, Metal1 wiring
and the pins through `corvane/draw.py`. Only the top cell holds labels (Metal1 text purpose 8/25
on a Metal1 pin shape 8/2).

A cell whose rows hold gates of different nets, or a source column that must move off the
contacted pitch, draws its transistors itself instead: `Cell.activ` lays the diffusion strip
across a row, `Cell.gate` a GatPoly finger with the 0.18 um end cap (Gat.c) past both row edges,
and `Cell.contacts` a column of Cont centred in a given span at the least pitch (0.34 um). These
shapes match the generator's (the same Cont enclosure and source and drain Metal1), and Magic
extracts them as the same devices. `corvane_a21oi_1` (a series stack and a drain column contacted
over part of its height), `corvane_buf_8` (a widened shared source) and the tie cells are drawn
this way. `corvane_inv_2` still takes its pair from the generator.

## Ring reach

Our latch-up rule LU6 requires every point of ring Activ to lie within 6.00 um of a Cont that
ties the ring, measured as the shortest path inside the ring Activ from the nearest edge of the
Cont. A tie Cont lies wholly on the ring and wholly under its rail, or under Metal1 that is joined
to the rail. The middle ring segments carry no Cont and are fed only through the side columns, so
the farthest point of a ring is the far edge of its middle segment at mid-cell. In a cell of N
sites (width W = 0.48 N), the path to it starts at the corner of the first band Cont, passes the
inner corner of the ring 0.071 away, runs along the side column and then crosses straight to
mid-cell:

| ring | path to the farthest point (um) |
|---|---|
| N+ | 0.071 + (5.31 - 2.76) + sqrt((W/2 - 0.15)^2 + 0.30^2) |
| P+ | 0.071 + (1.68 - 0.15) + sqrt((W/2 - 0.15)^2 + 0.30^2) |

| sites | width | N+ ring | P+ ring | LU6 |
|---|---|---|---|---|
| 14 | 6.72 | 5.845 | 4.825 | passes |
| 15 | 7.20 | 6.084 | 5.064 | fails on the N+ ring |
| 18 | 8.64 | 6.801 | 5.781 | fails on the N+ ring |
| 19 | 9.12 | 7.041 | 6.021 | fails on both rings |

The widest cell without a ring tie of its own is therefore 14 sites. A wider cell carries ring
ties, internal ring columns of Activ through its device rows that reach along the middle segments
as the side columns do, so that no two columns stand more than 14 sites apart. Sources butted to
the side columns do not change these figures.
