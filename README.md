# Corvane

Corvane is a latch-up-hardened, radiation-tolerant standard-cell library for the IHP SG13G2 PDK,
meant for detector front-ends and satellite payloads that run from -40 C to 125 C. Every cell
carries full guard rings: the NMOS devices sit inside a P+ ring tied to `VSS` and the PMOS devices
inside an N+ ring tied to `VDD`, on a 5.46 um row of the project's own (`CorvaneSite`, 0.48 um).
Pin names and functions follow the kit's `sg13g2_stdcell` counterparts, so a netlist mapped to the
kit maps to Corvane by renaming its cells.

The cells drawn so far are listed below. Everything else of the first release is a row of
`signoff/pending`.

| cell | function | size (um) | area (um2) | kit cell | kit area (um2) | datasheet |
|---|---|---|---|---|---|---|
| `corvane_inv_2` | `Y = !A` | 1.92 x 5.46 | 10.48 | `sg13g2_inv_2` | 7.26 | [corvane_inv_2](doc/cells/corvane_inv_2.md) |
| `corvane_tap` | ties only | 0.48 x 5.46 | 2.62 | `sg13g2_fill_1` | 1.81 | [corvane_tap](doc/cells/corvane_tap.md) |

Each area is the width times the height of the `SIZE` line in the cell's LEF macro. Ours are read
from `lef/`, which `make views` copies from the abstracts that `corvane/lef.py` writes under
`build/lef` (`corvane_inv_2` last changed in commit d6c040f, when its sources were butted against
the ring and it went from five sites to four). The kit's come from the kit's own LEF
(`sg13g2_stdcell.lef`). The table's areas are not taken from signoff, whose `area_um2` figure
is given in the section on sign-off. `corvane_inv_2` takes 1.44 times the kit's area, the ratio of
the two row heights. The datasheets set timing, energy and leakage beside the kit cell's.
`doc/template.md` gives the row template and the rule behind each value.

## Building and testing

You need the tools below on `PATH`, with `PDK_ROOT` pointing at the folder that holds
`ihp-sg13g2` (default `/opt/pdk`).

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (required), and `signoff extract` for the netlists that are characterised |
| Magic | device generation (`sg13g2::sg13_lv_nmos` and the other generators) |
| KLayout 0.30 (`klayout` on `PATH`) | our latch-up rules, `rules/latchup.drc` |
| ngspice 45 | characterisation, with the kit's models and OSDI files under `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice` |
| Python 3.11 with `venv` | layout scripts (klayout.db), LEF writer, characteriser, Liberty reading (`liberty-parser`), tests |
| GNU make | the build |

Two commands cover normal work:

```
make          # the library: every view of every drawn cell under build/
make test     # what CI runs: the library, latch-up rules, the interpolation report's fingerprint, pytest, signoff, then signoff/pending
```

`make` creates `.venv` from `requirements.txt` on its first run. It then draws every cell into
`build/gds`, writes its LEF abstract into `build/lef`, extracts it with `signoff extract` into
`build/extracted`, and characterises the netlists at the two CI corners into
`build/lib/corvane_tt_1p20V_25C.lib` and `build/lib/corvane_ss_1p08V_125C.lib`, with one ngspice
process per arc table on every core.

The other targets build or check one part:

| target | what it does |
|---|---|
| `make cells`, `make lef` | GDS and LEF only |
| `make extract`, `make lib` | extracted netlists, and Liberty at the CI corners from them |
| `make latchup` | our latch-up rules LU1 to LU6 on every cell GDS |
| `make interpolation` | simulates the centre of every table cell and writes `doc/interpolation.md` |
| `make interpolation-check` | fails when `doc/interpolation.md` no longer matches the netlists, index or characteriser |
| `make pytest`, `make signoff` | the tests, and `signoff run signoff/corvane.toml` |
| `make views` | copies the built LEF and Liberty into `lef/` and `lib/`, then runs `make datasheets` |
| `make datasheets` | the `specify` delays in each `cells/NAME/corvane_NAME.v` and the datasheets in `doc/cells/` |
| `make pictures` | the layout pictures that the datasheets show |

After a layout or characterisation change, run `make views` and `make interpolation`, and commit
what they write. signoff's `rebuilt` check compares the committed LEF and Liberty with the ones
just built, and `make interpolation-check` fails CI until the interpolation report is remade.

Each cell's `cells/NAME/corvane_NAME.toml` gives its function, its drive (which scales the load
axis of its tables) and the kit cell that its datasheet compares it with.

`.ci/run` is the CI entry point. It installs what it uses and then runs `make test`.

## Characterisation

`corvane/char` characterises the netlist from `signoff extract` with the kit's models, in ngspice
with one thread per run. Each arc's whole table runs in one ngspice process, through an `alter`
loop over slew and load. The inputs are straight ramps. Delay is measured from 50 % to 50 % and
transition from 20 % to 80 %, the kit's thresholds, and the ramp's 20 to 80 % time is the table's
slew. The load axis of a cell of drive N is N times the drive-1 axis, and so is its
`max_capacitance`. Each table point takes the slowest side-input state that the arc allows.
Pin capacitance is the input charge over the full swing, at the fastest slew into the lightest
load, taken from the greater side state and then averaged over the rising and falling input.
Internal energy is the energy that the supplies deliver, less the load's C V^2 on a rising
output. Leakage is given for every input state.

Every delay, transition and energy table is 11 by 11. Both axes span the kit's range (0.0186 to
2.5074 ns of input slew, and 0.001 pF up to 0.3 pF per unit of drive), and the kit's middle point
(0.3294 ns, and 0.0648 pF per unit of drive) is a grid point, where the datasheets and the
`specify` delays state each cell's figures. Each axis is a geometric series on either side of the
middle point. The middle point sits at the position that keeps the coarser of the two ratios
least, so the slews take 6 steps of 1.614 below it and 4 of 1.661 above, and a drive-2 cell's
loads take 7 steps of 2.004 below 0.1296 pF and 3 of 1.667 above. Inner points are rounded to four
digits, so that the Liberty holds exactly the points that were simulated.

The spacing comes from the error of bilinear interpolation, which static timing uses between grid
points. The specification holds a table to 5 % or 2 ps of ngspice. On the kit's own 7 by 7 index,
a second testbench on commit 4cdde1c found `inv_2`'s tables up to 18 % fast between the first
load and slew steps. At the centre of every table cell, `inv_2` misses by at most 3.84 % at 9 by
9, 2.60 % at 11 by 11 and 1.65 % at 13 by 13. These come from the measure below, at both CI
corners on commit b9ad9d6, with `POINTS` of `corvane/char/index.py` set to each size. 11 by 11 leaves about half the bar for larger cells, which
bend more. 13 by 13 would halve the error again, but it projects to about 29 of the 35 CPU minutes
that characterisation of the first release may take in CI, against 21 at 11 by 11, before the
flip-flop's constraint tables are counted (`doc/ci-time.md`).

### Interpolation between grid points

`make interpolation` simulates the centre of every table cell of every arc, with the
characteriser's own jobs, ramp, thresholds and slowest side state, on the extracted netlists. It
compares each centre with the bilinear value of the Liberty just built and prints, for each delay
and transition table, the centre that lies furthest past the bar and where it lies. A table over
the bar fails the target. It writes `doc/interpolation.md` with the same figures and a sha256
fingerprint of what it measured: the extracted netlists, the index, each cell's description and
schematic, the corners and the characteriser's sources. The measure refuses a Liberty whose index
is not the characteriser's. The centres cost nearly as much as characterisation itself, so CI
does not simulate them. It runs `make interpolation-check` instead, which fails when the
fingerprint no longer matches, when a row cannot be read or its verdict disagrees with its
figures, when a table of the cells is missing or repeated, or when a table misses the bar and
`signoff/pending` has no `release:interpolation:CELL` row for it. Run `make interpolation` and
commit the report whenever a layout, the index or the characteriser changes.

The tests in `tests/test_char_*.py` compare the measures with hand calculations: an RC step
(0.69 RC delay, 1.39 RC slew, C V^2 of supply energy), an ideal switch inverter, two resistors
whose leakage is V^2/R in each input state, and a known input capacitor. Fourteen `[[fault]]`
entries named `char_*` in `signoff/corvane.toml` each plant one fault in the characteriser, the
Liberty reader or the datasheet writer, and signoff's `faults` check requires the test named in
the entry to fail on it. Figures in farads, joules and seconds are compared in fF, fJ and ps,
because `pytest.approx` keeps an absolute tolerance of 1e-12 that would pass any such value.

## Sign-off

`signoff` is a required tool, and it is the project's only sign-off. `signoff run
signoff/corvane.toml` judges the drawn cells (kit DRC, abutment in every flip, LVS, extraction,
LEF, originality), their Verilog and Liberty models at both CI corners (it simulates the
extracted cells again and compares them with the tables), and the routed block. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which also holds a `release:` row for each cell, view, corner, rule and study not
built yet.

In the `.ci/run` of commit e5c565e on a clean clone, signoff's report gave `area_um2` 10.4832 for
`corvane_inv_2` (1.44 times the 7.2576 um2 of `sg13g2_inv_2`) and 2.6208 for `corvane_tap`, with
`drc`, `abutment`, `lvs` and every other drawn and model check passing and only `routed` open.

signoff's `original` check requires that no cell equals a kit cell in diffusion, poly and first
metal, however it is moved or turned. It leaves `corvane_tap` out, because it compares only cells
that hold a device (its report notes that "fill, tap and other cells with no device are not
compared"). `tests/test_original.py` compares the tap with every kit cell in Activ, GatPoly
and Metal1, in all eight orientations. Every kit cell is 3.78 um high and the tap is 5.46 um high,
so that comparison cannot find a match on this template. A second test in the same file checks
both heights.

## Latch-up rules

The kit's DRC deck checks latch-up only as tie distances. `rules/latchup.drc` checks the rings
themselves, beside it. `make latchup` runs it on every cell GDS with the template's numbers, which
`python -m corvane.template rd` turns into `-rd` options, and prints the marker count of each rule.
Any marker fails the target, and so does a missing or unreadable GDS or a missing number.

The deck sorts Activ by implant and well. P+ tie is Activ under pSD outside NWell, and N+ tie is
Activ in NWell without pSD. An N+ junction is any other Activ outside NWell (NMOS sources and
drains, diodes), and a P+ junction is any other Activ in NWell. A ring is closed when its tie
Activ has a hole that still exists after the tie is shrunk by 1 nm, so a ring that meets itself
only at a corner point is open. Tie Activ that lies in the hole and is not joined to the ring after
the same shrink is an island, which is how a drain or a finger drawn with the tie implant shows up.
A butted source, whose Activ runs into the ring and is split from it only by the pSD edge, stays
joined to the ring and is not an island.

The rail is the Metal1 shape that carries the rail's label (text on `Metal1` 8/25) and runs along
the cell's whole bottom (`VSS`) or top (`VDD`) edge. A ring is tied when it holds a Cont that lies
wholly inside the tie Activ and wholly under the rail. For this test the rail is found on Metal1
shrunk by 1 nm, so Metal1 that meets the rail only at a corner point ties nothing. A ring is on
the wrong rail when any Cont overlaps both its tie Activ and Metal1 that reaches the other rail,
even at a corner point, because a partial Cont still joins them.

| rule | requirement |
|---|---|
| LU1 | Every N+ junction lies in a closed P+ ring tied to `VSS`. A band of `ring_width` around the ring's hole is all tie Activ, no P+ tie Cont touches the `VDD` rail, and no P+ island lies in the hole. |
| LU2 | Every P+ junction lies in a closed N+ ring tied to `VDD`, with the same width rule. No N+ tie Cont touches the `VSS` rail, and no N+ island lies in the hole. |
| LU3 | N+ and P+ junctions are at least `n_to_p_min` apart. |
| LU4 | NWell is exactly the template's box. The pSD frame is fully drawn, and other pSD lies only in the PMOS window or the NMOS window. |
| LU5 | No GatPoly lies over tie Activ. |
| LU6 | Every point of tie Activ lies within `ring_reach` (6.00 um) of a Cont that ties its ring, along a path inside the tie Activ. |

The deck takes one row cell, whose `prBoundary` runs from the origin to the template height. It
does not run on a block yet. A ring tied to its rail through Metal2 is reported as untied, because
the rule asks for a joint on Metal1. LU4 allows pSD anywhere in the NMOS window (the tap fills it)
and does not require the PMOS window, because a PMOS drain left outside pSD is an N+ island under
LU2 and a gate over N+ Activ fails LU5.

LU6 measures how far each ring reaches from its ties. The kit's LU.d and LU.d1 ask for the same 6 um
of tie Activ beyond a Cont, but they pass over abutted ties, so they never see that a middle ring
segment, which carries no Cont, is fed only through the side columns. The deck takes the Cont that
LU1 and LU2 count as ties and finds, for every point of tie Activ, the shortest path inside the tie
Activ from the nearest edge of such a Cont. A point whose path is longer than exactly 6.00 um is
marked. The measure never passes a point beyond the limit, and it can mark a point at most about
2 nm inside it. The deck cuts the tie into convex pieces and runs each path through their corners,
so a path is exact when it bends and passes between pieces only at such corners, as it does to the
farthest point of every template ring. Elsewhere a path can come out a little long, never short. A
path does not pass through a point where two parts of the tie meet only at a corner, as in LU1. Tie
Activ with no tied Cont, such as an untied ring or an island without one, is marked whole. A cell
whose rings are tied only through the band Cont can be at most 14 sites wide, and the template guide
gives the reach of each ring by cell width.

`tests/test_latchup.py` runs the deck on 70 cases in `tests/cases/latchup_cases.py`. One is made
from `corvane_tap`, three from `corvane_inv_2` as drawn, and the others from `plain_inv_2`
(`tests/cases/plain_inv_2.py`), the 5-site inverter as `corvane_inv_2` was drawn before butted
sources. The three on the butted cell put back the generator's PMOS pSD (LU2, LU3 and LU4 fire),
cut 5 nm of Activ between a source and its side column (the butting Activ left under the pSD
column is an untied P+ island, so LU1 and LU6 fire), and keep one N+ band Cont (passes). The tests draw it once from the device
cache, so run `make cells` first. 24 of the cases sit just past or just inside a limit of each rule.
23 came from a probe of the deck as first committed (1b980f9). Run on that version, it passed 10 of
them that must fail (among them a Cont beside the ring, a stray `VSS` label, a P+ ring also tied to
`VDD`, an ungated P+ diode near the NMOS, rings joined by Activ and a ring closed at a corner
point), failed one sound layout (a P+ stub on the side column) and reported too few rules on two
more. The last 20 cover three classes of fault that a later probe found the deck passing: a Cont
only partly on the tie or partly under a rail, a tie Cont on Metal1 that meets the rail only at a
corner point, and a drain or finger drawn with the tie implant. They include sound butted sources on
both rings. Run on the deck of 4cdde1c, 12 of the 13 that must fail passed, and the other (a PMOS
finger drawn with nSD) failed LU5 alone. Sixteen of the cases now also fail LU6: every case that
leaves a ring without a tied Cont, and every island that holds none. The PMOS finger drawn with nSD
does not, because its source Cont are strapped to `VDD`.

Twelve frame-only cells in `tests/cases/latchup_frames.py`, drawn with `corvane.draw`, test LU6
on its own. They are listed below with the LU6 parts that must report markers. Every other rule
must pass on them, except LU4 on the pSD of the two tails.

| cell | drawing | LU6 markers |
|---|---|---|
| `frame_14`, `frame_15`, `frame_18`, `frame_19` | plain frame of 14, 15, 18 and 19 sites | none, N+ ring, N+ ring, both rings |
| `butted_14`, `butted_40` | frame of 14 and 40 sites with an NMOS and a PMOS source butted to each side column | none, both rings |
| `strapped_cont_15`, `bare_cont_15` | 15-site frame with a Cont on the N+ middle segment at mid-cell, strapped to `VDD` on Metal1 or left bare | none, N+ ring |
| `p_stub_inside`, `p_stub_beyond` | 14-site frame with a P+ stub from the side column whose far end lies 5.5 nm inside or 4.5 nm beyond the limit | none, P+ ring |
| `p_tail_edge`, `p_tail_corner` | 14-site frame with P+ Activ beyond the band's end, joined along 5 nm or only at a corner point | none, P+ ring |

Every frame test and every `ring_reach` test was run against deck faults planted by hand and
failed on at least one of them: the limit set to 1.00, 5.99, 6.01, 7.00 or 14.00 um, disks of 16
vertices, a path allowed through a corner point, any Cont on the tie taken as a tie, only Cont
under the rail taken as ties, pieces joined only at their own corners, `ring_reach` not read, and
LU6 never marking or not printed. The tests also run the deck on the built `corvane_inv_2` and
`corvane_tap`, which must pass, and feed it missing, empty, garbled and cut-short GDS files,
missing and non-numeric numbers (`ring_width`, `n_to_p_min` and `ring_reach`), an unknown top
cell and a cell that is not a row cell, all of which must fail. Seven `[[fault]]` entries in
`signoff/corvane.toml` plant layout faults in `corvane_inv_2`, one for each of LU1 to LU5 and two
for LU6, and signoff's `faults` check requires `make latchup` to catch each. The first LU6 fault
draws the cell 15 sites wide with its devices in the middle, which every other rule passes. The
second removes the N+ band Cont, which LU2 reports as well.

## Releases

No release is cut while `signoff/pending` holds a row. A release also needs `SIGNOFF PASS` from
`make corners` (all seven corners of `signoff/corvane_corners.toml`) on the release commit itself,
with every corner's Liberty rebuilt from the current layouts and compared with the committed copy.
CI runs only `tt_1p20V_25C` and `ss_1p08V_125C`, so the corners at -40 C and the fast corners would
otherwise go stale after any later cell edit. For the same reason `make corners` runs again after
the line drivers are drawn. It is not built yet.
