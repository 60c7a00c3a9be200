# Corvane

Corvane is a latch-up-hardened, radiation-tolerant standard-cell library for the IHP SG13G2 PDK,
meant for detector front-ends and satellite payloads that run from -40 C to 125 C. Every cell
carries full guard rings: the NMOS devices sit inside a P+ ring tied to `VSS` and the PMOS devices
inside an N+ ring tied to `VDD`, on a 5.46 um row of the project's own (`CorvaneSite`, 0.48 um).
Pin names and functions follow the kit's `sg13g2_stdcell` counterparts, so a netlist mapped to the
kit maps to Corvane by renaming its cells.

The cells drawn so far are listed below. Everything else of the first release is a row of
`signoff/pending`.

| cell | function | size (um) | area (um2) | kit cell | kit area (um2) | area ratio | datasheet |
|---|---|---|---:|---|---:|---:|---|
| `corvane_inv_2` | `Y = !A` | 1.92 x 5.46 | 10.4832 | `sg13g2_inv_2` | 7.2576 | 1.444 | [corvane_inv_2](doc/cells/corvane_inv_2.md) |
| `corvane_buf_8` | `X = A` | 6.24 x 5.46 | 34.0704 | `sg13g2_buf_8` | 23.5872 | 1.444 | [corvane_buf_8](doc/cells/corvane_buf_8.md) |
| `corvane_a21oi_1` | `Y = !((A1 & A2) \| B1)` | 2.88 x 5.46 | 15.7248 | `sg13g2_a21oi_1` | 9.0720 | 1.733 | [corvane_a21oi_1](doc/cells/corvane_a21oi_1.md) |
| `corvane_tiehi` | `L_HI = 1` | 1.44 x 5.46 | 7.8624 | `sg13g2_tiehi` | 7.2576 | 1.083 | [corvane_tiehi](doc/cells/corvane_tiehi.md) |
| `corvane_tielo` | `L_LO = 0` | 1.44 x 5.46 | 7.8624 | `sg13g2_tielo` | 7.2576 | 1.083 | [corvane_tielo](doc/cells/corvane_tielo.md) |
| `corvane_tap` | ties only | 0.48 x 5.46 | 2.6208 | `sg13g2_fill_1` | 1.8144 | 1.444 | [corvane_tap](doc/cells/corvane_tap.md) |

Each size is the `SIZE` line of the cell's LEF macro in `lef/`, which `make views` copies from
the abstracts that `corvane/lef.py` writes under `build/lef`, and each Corvane area is the
`area_um2` figure of signoff's `lvs` check in the run named under Sign-off, which equals width
times height. The kit's areas are the `SIZE` of the kit's LEF. Every row is 5.46 um high against
the kit's 3.78 um, so a cell as wide as its kit counterpart takes 1.444 times its area.
`corvane_buf_8` matches the kit's 13 sites. `corvane_a21oi_1` takes 6 sites against 5, because
neither end of its pull-up is a rail source, and the tie cells take 3 sites against 4, because
each is a cross-coupled pair of two devices. Each datasheet sets timing, energy and leakage (for
a tie cell, drive and leakage) beside the kit cell's and gives the cell's width budget. The row
template guide (`doc/template.md`) gives the template and the rule behind each value.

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
| OpenROAD-flow-scripts (`FLOW_HOME`, default `/opt/orfs/flow`) with its `ihp-sg13g2` platform | placing and routing the central block, whose technology LEF the platform copies |
| OpenROAD, Yosys and OpenSTA (`openroad`, `yosys`, `sta`) | the flow, the block's equivalence proof, and timing the block at both CI corners |
| GNU make | the build |

Two commands cover normal work:

```
make          # the library: every view of every drawn cell under build/
make test     # what CI runs: the library, the routed block, latch-up rules, the reports, pytest, signoff, then signoff/pending
```

`make` creates `.venv` from `requirements.txt` on its first run. It then draws every cell into
`build/gds`, writes its LEF abstract into `build/lef`, extracts it with `signoff extract` into
`build/extracted`, and characterises the netlists at the two CI corners into
`build/lib/corvane_tt_1p20V_25C.lib` and `build/lib/corvane_ss_1p08V_125C.lib`, with one ngspice
process per arc table on every core.

The other targets build or check one part:

| target | what it does |
|---|---|
| `make all` | the same as `make` |
| `make venv` | creates `.venv` from `requirements.txt` |
| `make cells`, `make lef` | GDS and LEF only |
| `make latchup` | our latch-up rules LU1 to LU6 on every cell GDS and on the routed block's GDS |
| `make platform` | writes the ORFS platform of our cells to `build/platform/corvane` |
| `make block` | places and routes the central block into `build/block` (the block guide, `doc/block.md`) |
| `make block-timing` | times the routed block at both CI corners with OpenSTA and checks its worst paths against the Liberty tables |
| `make netlist`, `make equivalence` | regenerates the block's structural netlist, and proves it equal to its RTL |
| `make extract`, `make lib` | extracted netlists, and Liberty at the CI corners from them |
| `make interpolation` | simulates the centre of every table cell and writes `doc/interpolation.md` |
| `make interpolation-check` | fails when `doc/interpolation.md` no longer matches the netlists, index or characteriser |
| `make ties` | measures the tie cells' output resistance at the CI corners and writes `doc/cells/tie_drive.toml` |
| `make ties-check` | fails when `doc/cells/tie_drive.toml` no longer agrees with the netlists within 1 % |
| `make views` | copies the built LEF and Liberty into `lef/` and `lib/`, then runs `make datasheets` |
| `make datasheets` | the `specify` delays in each `cells/NAME/corvane_NAME.v` and the datasheets in `doc/cells/` |
| `make pictures` | the layout pictures that the datasheets show |
| `make test` | what CI runs, each stage timed, ending with `make pending` |
| `make pytest`, `make signoff` | the tests, and `signoff run signoff/corvane.toml` |
| `make pending` | prints `signoff/pending` |
| `make clean` | removes `build/` |

After a layout or characterisation change, run `make views`, `make interpolation` and, for a tie
cell, `make ties`, and commit what they write. signoff's `rebuilt` check compares the committed
LEF and Liberty with the ones just built, and `make interpolation-check` and `make ties-check`
fail CI until the reports are remade.

Each cell's `cells/NAME/corvane_NAME.toml` gives its function, its drive (which scales the load
axis of its tables) and the kit cell that its datasheet compares it with.

`.ci/run` is the CI entry point. It installs what it uses and then runs `make test`.

## Characterisation

`corvane/char` characterises the netlists from `signoff extract` in ngspice with the kit's models,
on straight input ramps and with the kit's thresholds. Where a real cell drives a slow edge into
an input, static timing on such tables gives delays that are too short (see the characterisation
guide, Measurements). Every side-input state that an arc allows is simulated, and each point of
each table holds the greatest of them. Every delay, transition and energy table is 11 by 11 and
spans the kit's range of slew and load. The kit's middle point of both axes is a grid point, and
the datasheets and `specify` delays state each cell's figures there.

Between grid points a table must stay within 5 % or 2 ps of ngspice. `make interpolation`
simulates the centre of every table cell and writes the report `doc/interpolation.md`, which you
commit. CI runs `make interpolation-check` instead, which fails when the report is stale or a miss
has no `release:interpolation:CELL` row in `signoff/pending`.

A tie cell has no arc. Its output resistance to the rail is measured by `make ties` with a DC
testbench (the output voltage change between drawing and pushing 10 uA) and checked against a
second simulation (the AC impedance at 1 kHz), which must agree within 2 %.

The characteriser and the measure refuse any slew outside the kit's range (0.0186 to 2.5074 ns)
and any load above 2.4 pF before ngspice starts, so a wrong scale factor stops the run at once.

The characterisation guide (`doc/characterisation.md`) gives how each figure is measured, how the
index was chosen with its measured error and cost, and the tests that hold the measures to hand
calculations.

## Sign-off

`signoff` is a required tool, and it is the project's only sign-off. `signoff run
signoff/corvane.toml` judges the drawn cells (kit DRC, abutment in every flip, LVS, extraction,
LEF, originality), their Verilog and Liberty models at both CI corners (it simulates the
extracted cells again and compares them with the tables), and the routed block. Only a last line
of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which also holds a `release:` row for each cell, view, corner, rule and study not
built yet.

In the 8-core `.ci/run` of commit 93e8235 on a clean clone (`doc/ci-time.md`), signoff's report
gave the `area_um2` figures of the cell table above (10.4832 for `corvane_inv_2`, 34.0704 for
`corvane_buf_8`, 15.7248 for `corvane_a21oi_1`, 7.8624 for each tie cell and 2.6208 for
`corvane_tap`). In both `.ci/run` of commit 359c265 (8 cores and 2 cores), signoff ended
`SIGNOFF PASS`, with `routed` passing on the central block: every row cell used as now drawn, LVS
with 900 devices matched and the kit's KLayout DRC with no violation. The `release:` rows of
`signoff/pending` still hold what the first release lacks, so no release is cut.

## The central block

`block/` is an ORFS design of an 8-bit adder and comparator made of Corvane's cells, which
`make block` places and routes on a platform of our own cells and `make test` runs before
signoff. Its netlist is written by `block/netlist.py` and proven equal to a behavioural RTL,
because the central cells hold no two-input gate that synthesis could map to. The block guide
(`doc/block.md`) gives the platform, the cells, the floorplan, the timing at both CI corners
(fmax 154.7 MHz at `tt_1p20V_25C` and 126.0 MHz at `ss_1p08V_125C` against a virtual clock, in the
8-core `.ci/run` of 359c265) and the flow's stage times.

signoff's `original` check requires that no cell equals a kit cell in diffusion, poly and first
metal, however it is moved or turned. It leaves `corvane_tap` out, because it compares only cells
that hold a device (its report notes that "fill, tap and other cells with no device are not
compared"). `tests/test_original.py` compares the tap with every kit cell in Activ, GatPoly
and Metal1, in all eight orientations. Every kit cell is 3.78 um high and the tap is 5.46 um high,
so that comparison cannot find a match on this template. A second test in the same file checks
both heights.

## Latch-up rules

The kit's DRC deck checks latch-up only as tie distances. `rules/latchup.drc` checks the rings
themselves, and `make latchup` runs it on every cell GDS and, in block mode, on the routed block's
GDS. It requires every junction to lie in a
closed ring of full width tied to the right rail (LU1, LU2), keeps N+ and P+ junctions apart
(LU3), holds NWell and pSD to the template (LU4), keeps GatPoly off the rings (LU5) and bounds how
far each ring reaches from its ties (LU6). It splits Activ into N+ and P+ as the kit's deck does,
so nSD drawn over a P+ ring narrows it even where pSD covers it too. On a block, the rules see the
rings, rails, wells and implants of abutting cells and neighbouring rows merged, and every placed
cell must sit on the row and site grid. Any marker fails the target.

The latch-up rules guide (`doc/latchup.md`) describes how the deck classes the layout, each rule
and its limits, and the cases and faults that test it.

## Releases

No release is cut while `signoff/pending` holds a row. A release also needs `SIGNOFF PASS` from
`make corners` (all seven corners of `signoff/corvane_corners.toml`) on the release commit itself,
with every corner's Liberty rebuilt from the current layouts and compared with the committed copy.
CI runs only `tt_1p20V_25C` and `ss_1p08V_125C`, so the corners at -40 C and the fast corners would
otherwise go stale after any later cell edit. For the same reason `make corners` runs again after
the line drivers are drawn. It is not built yet.
