# The central block

The central block is an 8-bit ripple-carry adder and an 8-bit magnitude comparator built only of
Corvane's cells and placed and routed by OpenROAD-flow-scripts (ORFS) on a platform of the same
cells. It shows that the cells route in a real block, that the routed GDS is clean in the kit's
DRC and LVS and in our latch-up rules, and what the cells give in timing at both CI corners.

| port | direction | width | function |
|---|---|---|---|
| `a`, `b` | input | 8 | operands |
| `cin` | input | 1 | carry in |
| `sum` | output | 8 | `a + b + cin`, low 8 bits |
| `cout` | output | 1 | carry out of `a + b + cin` |
| `eq` | output | 1 | `a == b` |
| `lt` | output | 1 | `a < b`, unsigned |
| `gt` | output | 1 | `a > b`, unsigned |

## The netlist

The central cells hold no two-input gate and no flip-flop. yosys-abc stops with an assertion on a
library without a two-input gate, so the block is not synthesised from RTL. `block/netlist.py`
writes the structural netlist `block/corvane_block.v` from a gate-level description instead, and
the result is committed. Synthesis then reads it and has nothing to map.

| gate | cells |
|---|---|
| NAND | `corvane_a21oi_1` with `B1` held by its own `corvane_tielo` |
| NOR | `corvane_a21oi_1` with `A2` held by its own `corvane_tiehi` |
| AOI21 | `corvane_a21oi_1` |
| inverter | `corvane_inv_2` |
| output driver | `corvane_buf_8` on every output port |

Each full adder is nine NANDs, and the adder's carry passes through two NANDs a bit. The
comparator takes `a >= b` from the carry of `a + ~b + 1`, with one AOI21 and an inverter a bit,
and `a == b` from a NOR and NAND tree over the adder's half sums. Every tie cell drives one pin, as
the flow's `repair_tie_fanout` would leave it.

`block/equivalence.py` proves the netlist equal to the behavioural RTL in
`block/corvane_block_rtl.v` for every input. It builds a Yosys miter of the two, with each cell
read from its Verilog model in `cells/`, and runs a SAT proof over all 2^17 input vectors. You run
it with `make equivalence`. `tests/test_block.py` checks that the committed netlist is the
generator's output and that the proof fails on a netlist with one gate changed (an inverter made a
buffer, a NAND input moved to another net, and a NAND's tie turned high).

After you change the description, run `make netlist` and `make equivalence` and commit the
netlist.

## Running the block

```
make block          # platform and routed block under build/
make block-timing   # OpenSTA at both CI corners, and the path check
make latchup        # our latch-up rules on every cell and on the block's GDS
```

`make block` writes the platform to `build/platform/corvane` with `corvane/platform.py` and then
runs ORFS with `WORK_HOME=build/block`. The work folder is removed before every run, because the
flow does not rerun a step when only a hook file has changed. The results are in
`build/block/results/corvane/block/base/`, and `signoff run signoff/corvane.toml` judges
`6_final.odb` and `6_final.gds` in its `routed` check. The flow's own log is
`build/block/flow.out`. `make test` runs the block before signoff.

## The platform

`corvane/platform.py` writes every file of the platform from `tech/template.toml` and the
committed views (`lef/`, `lib/`) and the cell GDS under `build/gds`. No kit cell is in it.

| setting | value | source |
|---|---|---|
| technology LEF | the flow's `ihp-sg13g2` technology LEF with `SITE CorvaneSite` added | `lef/corvane_site.lef` |
| cell LEF, Liberty, GDS | the six Corvane cells at `tt_1p20V_25C` (timing) and `ss_1p08V_125C` | `lef/`, `lib/`, `build/gds/` |
| routing tracks | Metal1 to Metal5, x offset 0.24 and pitch 0.48 um, y offset 0 and pitch 0.42 um | template `m2_offset`, `m2_pitch`, `m1_pitch` |
| power grid | Metal1 follow-pins of 0.44 um, Metal4 straps 1.20 um wide every 15.36 um, which are the supply pins | template `rail_width`, 32 sites |
| tap insertion | none, because every cell carries its own ring ties | |
| tie cells | `corvane_tiehi` (`L_HI`), `corvane_tielo` (`L_LO`) | |
| buffer | `corvane_buf_8` for `MIN_BUF_CELL_AND_PORTS`, `ABC_DRIVER_CELL` and `CTS_BUF_LIST` | |
| filler | `corvane_tap`, until `corvane_fill` exists | |
| routing layers | Metal2 to Metal5, because the pins are Metal1 straps reached by Via1 | |

The supply connection lives in one file, `global_connect.tcl`, which both `pdn.tcl` and the
block's `PRE_FLOORPLAN_TCL` hook (`block/pre_floorplan.tcl`) source. The hook connects the supply
pins first and then sets `set_dont_touch` on every instance, so that the flow's `remove_buffers`
and `repair_timing` keep every cell. An instance touched before the connection would keep its
supply pins unconnected.

The layer map in the platform's KLayout technology file is an absolute path, because the flow's
GDS merge looks for a map only under its own platform folder otherwise.

## Floorplan and cells

The die is 87.36 by 81.90 um and the core 76.80 by 70.98 um (13 rows of 160 sites), with its
lower edge one row height (5.46 um) above the die's. A core edge off the row grid would be snapped
up by the floorplan, and a row would be lost. `make block` prints the cells by master and the
floorplan from `6_final.odb` (`block/report.tcl`). The figures below were read from the
`6_final.odb` of the 8-core `.ci/run` of 359c265 with the same OpenROAD calls, and the areas are
the counts times each cell's LEF size.

| master | cells | area (um2) |
|---|---:|---:|
| `corvane_a21oi_1` | 104 | 1635.38 |
| `corvane_tielo` | 82 | 644.72 |
| `corvane_inv_2` | 17 | 178.21 |
| `corvane_tiehi` | 15 | 117.94 |
| `corvane_buf_8` | 12 | 408.84 |
| `corvane_tap` (filler) | 941 | 2466.17 |

The 230 logic cells take 2985.09 um2 of the 5451.26 um2 core, a utilisation of 55 %. The flow
kept every instance of the netlist and added none. The tie cells take 25 % of the logic area,
because each NAND and NOR holds its own tie, and they go once `nand2_2` exists.

## Timing

The block is timed against a virtual clock `vclk` of 10 ns, with input and output delays of 2 ns,
`corvane_buf_8` as the driving cell of every input and a 10 fF load on every output
(`block/constraint.sdc`). ORFS times one corner, `tt_1p20V_25C`. `make block-timing` runs
`block/timing.py`, which times the routed block again at both CI corners with OpenSTA
(`block/sta.tcl`, one `sta` process with one thread per corner), from Corvane's Liberty in `lib/`,
the final Verilog and SDC, and the SPEF that OpenRCX extracted in the flow. The same SPEF serves
both corners, because the flow's extraction rules hold one RC corner.

The minimum period is the period at which the worst setup slack would be zero, with the input and
output delays held at their SDC values:

```
period_min = period - worst slack
fmax       = 1 / period_min
```

This is what OpenSTA's `report_clock_min_period -include_port_paths` and ORFS's
`finish__timing__fmax` compute, and the run fails when the two differ by more than 2e-6 ns. The
figures below are those of `make block-timing` in the 8-core `.ci/run` of 359c265.

| corner | worst slack (ns) | critical path | arrival (ns) | period_min (ns) | fmax (MHz) |
|---|---:|---|---:|---:|---:|
| `tt_1p20V_25C` | 3.535782 | `b[0]` to `sum[7]` | 4.464218 | 6.464218 | 154.698 |
| `ss_1p08V_125C` | 2.065761 | `b[0]` to `sum[7]` | 5.934238 | 7.934239 | 126.036 |

The path through the block itself, without the 4 ns of input and output budget, takes 2.464 ns at
`tt_1p20V_25C` and 3.934 ns at `ss_1p08V_125C`. At `tt_1p20V_25C` the slack and fmax agree with
ORFS's final report (3.53578 ns and 154.698 MHz) within half a unit of its last printed digit,
which the run checks.

### Path check

`block/timing.py` also works out each corner's worst path a second way, from the Liberty tables.
For every cell on the path it takes the input pin's slew and the output pin's load that OpenSTA
reports and interpolates `cell_rise` and `rise_transition` for a rising output, or `cell_fall` and
`fall_transition` for a falling one. A point outside a table fails, because the tables are never
extrapolated. The Liberty delays, the reported wire delays and the reported drive delay are summed
and compared with the arrival time minus the input delay.

| quantity | bar | `tt_1p20V_25C` | `ss_1p08V_125C` |
|---|---:|---:|---:|
| delay of a stage, largest difference | 2 % | +0.53 % | +0.33 % |
| output slew of a stage, largest difference | 8 % | -4.78 % | +3.68 % |
| path, sum against arrival minus input delay | 2 % | +0.21 % | +0.13 % |

The load in the report is the total capacitance of the net, while OpenSTA drives the effective
capacitance of the SPEF's RC network, which is smaller, so the Liberty delay reads slightly high.
The bars sit well below what a wrong table gives: the other edge's table moves the nearest stage
(`u_buf7`) by 7.0 % in delay and 11 % in slew, and a doubled table moves its stage by 100 %.
Every load on these paths is below the tables' first slew (0.0186 ns), so a slew read as a load
falls outside the table and fails too.

The drive delay at the start point is taken as reported, because the SDC's driving cell starts
from a 0 ns transition below every table's first slew, where OpenSTA extrapolates. Only the worst
path of each corner is checked.

`build/block/timing/` holds `timing.json`, each corner's `sta` log and its worst path report. You
can check a saved report on its own:

```
.venv/bin/python -m block.timing check build/block/timing/ss_1p08V_125C.path.rpt --liberty lib/corvane_ss_1p08V_125C.lib
```

## Flow stage times

`make block` prints the wall and CPU time (user and system) of every flow step from the flow's
logs. The table gives them for the two `.ci/run` of 359c265, with all 8 cores and held to 2 cores
by `taskset -c 0,1` (the CI time record, `doc/ci-time.md`). The whole stage takes more than its
steps because of the flow's own make and Python start-up.

| step | wall, 8 cores (s) | CPU, 8 cores (s) | wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---:|---:|---:|---:|
| `1_1_yosys_canonicalize` | 0.34 | 0.33 | 0.39 | 0.30 |
| `1_2_yosys` | 0.55 | 0.54 | 0.39 | 0.38 |
| `1_synth` | 0.49 | 0.49 | 0.35 | 0.34 |
| `2_1_floorplan` | 0.58 | 0.59 | 0.55 | 0.53 |
| `2_2_floorplan_macro` | 0.48 | 0.48 | 0.35 | 0.35 |
| `2_3_floorplan_tapcell` | 0.52 | 0.51 | 0.32 | 0.31 |
| `2_4_floorplan_pdn` | 0.53 | 0.52 | 0.32 | 0.31 |
| `3_1_place_gp_skip_io` | 0.73 | 2.08 | 0.38 | 0.42 |
| `3_2_place_iop` | 0.40 | 0.39 | 0.42 | 0.41 |
| `3_3_place_gp` | 0.79 | 2.10 | 0.74 | 0.89 |
| `3_4_place_resized` | 0.42 | 0.43 | 0.41 | 0.42 |
| `3_5_place_dp` | 0.50 | 0.51 | 0.61 | 0.55 |
| `4_1_cts` | 2.02 | 2.02 | 2.28 | 2.29 |
| `5_1_grt` | 1.08 | 3.65 | 1.84 | 3.03 |
| `5_2_route` | 3.80 | 7.66 | 5.35 | 7.02 |
| `5_3_fillcell` | 0.33 | 0.32 | 0.49 | 0.49 |
| `6_1_fill` | 0.31 | 0.30 | 0.47 | 0.47 |
| `6_1_merge` | 2.84 | 2.84 | 4.24 | 4.24 |
| `6_report` | 2.04 | 2.05 | 3.08 | 3.09 |
| all steps | 18.75 | 27.81 | 22.98 | 25.84 |
| whole `make block` | 43.06 | 53.10 | 47.44 | 50.87 |

## Checks on the routed block

The results below are those of the 8-core `.ci/run` of 359c265.

| check | result |
|---|---|
| detailed route (ORFS) | no violation left in `5_route_drc.rpt`, and no net or pin antenna violation |
| signoff `routed` | every row cell used as now drawn, LVS with 900 devices matched, KLayout DRC with no violation |
| our latch-up rules (`make latchup`) | LU1 to LU6 pass on `corvane_block`, with 1171 row cells in 13 rows, no gap, and 230 P+ and 230 N+ rings closed |
