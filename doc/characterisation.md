# Characterisation

`corvane/char` characterises the netlist that `signoff extract` writes for each cell, in ngspice
with the kit's models and one thread per run. `make lib` runs it at the two CI corners
(`tt_1p20V_25C` and `ss_1p08V_125C`) into `build/lib`. Each job is one ngspice process, and the
jobs run in parallel on all cores. A job is one arc, output edge and sensitising side state, and
its whole table runs in that process through an `alter` loop over slew and load. Each cell's
leakage is one more job. Each cell's `cells/NAME/corvane_NAME.toml` gives its function, its
drive and the kit cell that its datasheet compares it with, and `corvane/cells.py` reads it with
the pin directions of the cell's CDL.

The characteriser lives in `corvane/char/characterise.py`, and `python -m corvane.char` is its
command line. The interpolation measure (`python -m corvane.char.interpolation`) plans and runs
its centres with the same functions, so both simulate a cell in the same way.

## Bounds on slew and load

Every table job is checked against fixed bounds when it is made, before any deck is written or
ngspice is started, and a job outside them stops the run with an error that names it. One wrong
scale factor otherwise makes ngspice simulate a load of farads, and a single such run once grew
to 12 GB before it was stopped.

| quantity | least | greatest |
|---|---|---|
| input slew | 0.0186 ns | 2.5074 ns |
| load | above 0 | 2.4 pF |

The slew bounds are the kit's range, and the heaviest load is 0.3 pF per unit of drive at drive 8
(`inv_8` and `buf_8`, the strongest cells of the first release). The bounds are written in
`corvane/char/bounds.py`, apart from the index. A bound taken from the index would follow a wrong
exponent there: with `HEAVIEST = 0.3e12` in `corvane/char/index.py` a drive-2 cell's loads reach
6e11 F, and `tests/test_char_bounds.py` checks that both the characteriser and the measure refuse
that index.

## Measurements

| figure | how it is measured |
|---|---|
| input | a straight ramp, whose 20 % to 80 % time is the table's slew |
| delay | 50 % of the input to 50 % of the output, the kit's threshold |
| transition | 20 % to 80 % of the output, the kit's thresholds |
| side inputs | every side-input state that the arc allows is simulated, and each point of each table takes the greatest of them: the delay from the slowest state, the transition and the energy each from its own greatest |
| pin capacitance | the input charge over the full swing, at the fastest slew into the lightest load, taken from the greater side state and averaged over the rising and falling input |
| internal energy | the energy that the supplies deliver, less the load's C V^2 on a rising output |
| leakage | every input state |

Every table holds for the straight ramp alone. The output edge of a real cell reaches its rail
more slowly than a ramp with the same 20 % to 80 % time, and a cell driven by it switches later
and more slowly than its table gives. The gap is largest with slow edges and heavy loads, and
static timing on these tables is optimistic for setup there.

The transition and energy are not taken from the delay's state, because two states can be close
in delay and far apart in transition. In `corvane_a21oi_1`, `B1` rising with `A2` low gives
delays within about 1 % for `A1` low and high, and transitions about 20 % apart. Where the slower
delay passes from one state to the other, a transition taken from the delay's state jumps, and
the `B1` to `Y` fall transition then missed the interpolation bar (7.25 % at tt, 9.58 % at ss).
Taken each from its own greatest state, every table is smooth and every table of the cell is
within the bar.

## The index

Every delay, transition and energy table is 11 by 11, and both axes span the kit's range. The
kit's middle point is a grid point, and the datasheets and the `specify` delays state each cell's
figures there.

| axis | first point | middle point | last point |
|---|---|---|---|
| input slew | 0.0186 ns | 0.3294 ns | 2.5074 ns |
| load, cell of drive N | 0.001 pF | N times 0.0648 pF | N times 0.3 pF |

`max_capacitance` is the last load. Each axis is a geometric series on either side of the middle
point. The middle point sits at the position that keeps the coarser of the two ratios least, so
the slews take 6 steps of 1.614 below it and 4 of 1.661 above, and a drive-2 cell's loads take 7
steps of 2.004 below 0.1296 pF and 3 of 1.667 above. Inner points are rounded to four digits, so
that the Liberty holds exactly the points that were simulated. `corvane/char/index.py` builds the
index, and `POINTS` in it sets the size.

## Interpolation between grid points

Static timing reads a table by bilinear interpolation between grid points, and a table must stay
within 5 % or 2 ps of ngspice there. A point meets the bar when it is within either figure. On
the kit's 7 by 7 index, a second testbench on commit 4cdde1c found `inv_2`'s tables up to 18 %
fast between the first load and slew steps. `tests/test_interpolation.py` simulates `inv_2` at
those light-load points at both CI corners and holds its delay tables to within 5 % of ngspice
there.

`make interpolation` simulates the centre of every table cell of every arc on the extracted
netlists, with the characteriser's own jobs, ramp, thresholds and slowest side state. It compares
each centre with the bilinear value of the Liberty just built, and prints for each delay and
transition table the centre that lies furthest past the bar and where it lies. A table over the
bar fails the target. The measure refuses a Liberty whose index is not the characteriser's.

The target writes the report `doc/interpolation.md` ("Interpolation between grid points") with the
same figures and a sha256 fingerprint of what it measured: the extracted netlists, the index, each
cell's description and schematic, the corners and the characteriser's sources. The centres cost
nearly as much as characterisation itself, so CI does not simulate them. It runs
`make interpolation-check` instead, which fails in these cases:

- the fingerprint no longer matches
- a row cannot be read, or its verdict disagrees with its figures
- a table of the cells is missing or repeated
- a table misses the bar and `signoff/pending` has no `release:interpolation:CELL` row for it

Run `make interpolation` and commit the report whenever a layout, the index or the characteriser
changes.

## Choosing 11 by 11

`make interpolation` was run at both CI corners on commit b9ad9d6, with `POINTS` set to each size
below. The table gives the worst error of `inv_2` at the centre of any table cell.

| index | worst error of `inv_2` |
|---|---|
| 9 by 9 | 3.84 % |
| 11 by 11 | 2.60 % |
| 13 by 13 | 1.65 % |

11 by 11 leaves about half the bar for larger cells, which bend more. 13 by 13 would halve the
error again, but it projects to about 29 of the 35 CPU minutes that characterisation of the first
release may take in CI, against 21 at 11 by 11, before the flip-flop's constraint tables are
counted. The next section gives the figures.

## Cost

An `inv_2` corner runs three processes (two table jobs and its leakage), about 12 to 14 s of CPU
time on the 11 by 11 index. This is the `make lib` stage of the two runs of `bash .ci/run` on
commit e5c565e, which took 27.2 s of CPU time at both corners on 8 cores and 24.7 s on 2 cores
(the CI time record, `doc/ci-time.md`). The tap has no arc and no device, so it runs nothing.
In the runs of `bash .ci/run` on commit 93e8235, the six central cells ran 38 processes at both
corners (28 table jobs and 10 leakage runs). `make lib` took 578.7 s of CPU time on 8 cores and
534.1 s on 2 cores. `a21oi_1` runs 20 of the 28 table jobs, because `B1` has three side states for
each edge. The tie cells run only their leakage. The cost of each cell was not measured apart.

`make interpolation` is not part of CI. On a clean clone of 0d8f33e held to 2 cores, it took
12.8 s of wall time and 23.6 s of CPU time for `inv_2` at both corners, beside 24.2 s of CPU time
for `make lib` in the 2-core `.ci/run` of that commit.

The cost of each index size was measured on the code of 0d8f33e with a script outside the
project. It set the index size, then called `corvane.char` and `corvane.char.interpolation` on
`inv_2` at both corners, with two workers held to 2 cores. The figures are the ngspice CPU time of
four table jobs and two leakage runs, the mean of two runs.

| index | transients per table job | characterisation (s) | centres (s) |
|---|---|---|---|
| 7 by 7 | 49 (centres 36) | 9.9 | 7.2 |
| 11 by 11 | 121 (centres 100) | 22.5 | 18.9 |
| 13 by 13 | 169 (centres 144) | 32.8 | 27.6 |

The cost grows in proportion to the transients, at about 0.048 s of CPU time for each transient
of `inv_2`. The first release runs 42 table jobs at each corner.

| cells | table jobs each | weight against `inv_2` |
|---|---|---|
| `inv_1`, `inv_2`, `inv_8` | 2 | 1.0 |
| `buf_4`, `buf_8` | 2 | 1.5 |
| `nand2_2` | 4 | 1.0 |
| `a21oi_1` | 10 (its `B1` has three sensitising side states) | 2.0 |
| `mux2_1` | 12 | 4.0 |
| `dfrbp_1` | 6 delay tables | 4.0 |
| tie, tap and fill cells | none | |

Each job is weighted by its cost per transient against `inv_2`, as in the Corvane design review
(R21). That gives 216 `inv_2`-sized jobs at the two corners, and the projection below.

| work for 13 cells at 2 corners | CPU min | wall on 2 cores (min) |
|---|---|---|
| characterisation, 7 by 7 | 8.4 | 4.2 |
| characterisation, 11 by 11 | 20.8 | 10.4 |
| centres, 11 by 11 | 17.2 | 8.6 |
| characterisation, 13 by 13 | 29.1 | 14.6 |
| centres, 13 by 13 | 24.8 | 12.4 |

Characterisation and centres together at 11 by 11 come to 38.0 CPU minutes, past the 35 that the
CI budget gives characterisation, and the flip-flop's constraint tables are not yet counted. CI
therefore checks the fingerprint of the committed report instead of simulating the centres. The
projection is lower than the design review's estimate (about 12 CPU minutes at 7 by 7 and 30 at
11 by 11). Both scale from `inv_2`, so the cost of each cell will be recorded here when it is
drawn.

## Tests

The tests in `tests/test_char_*.py` compare the measures with hand calculations.

| circuit | expected figures |
|---|---|
| RC step | 0.69 RC delay, 1.39 RC slew, C V^2 of supply energy |
| ideal switch inverter | 0.69 RC delay and 1.39 RC slew at every table point, and no internal energy on either edge |
| two resistors | leakage of V^2/R in each input state |
| known input capacitor | its capacitance |

Figures in farads, joules and seconds are compared in fF, fJ and ps, because `pytest.approx`
keeps an absolute tolerance of 1e-12 that would pass any such value.

Twenty-two `[[fault]]` entries named `char_*` in `signoff/corvane.toml` each plant one fault in the
characteriser, the interpolation measure, the bounds, the Liberty reader, the datasheet writer or
the `datasheets` recipe of the Makefile, and signoff's `faults` check requires the test named in
the entry to fail on it. The eight added with the bounds are listed below.

| fault | what it plants | test that fails on it |
|---|---|---|
| `char_verdict_arguments_swapped` | `interpolation.check` passes a row's error and share to the verdict in the wrong order | `test_check_reads_share_and_error_in_order` (a row of 3 % and +10 ps that is within, and one of 10 % and +3 ps that is over) |
| `char_report_load_in_pf` | the report prints the load column in pF | `test_measure_writes_a_report_that_check_accepts`, which runs the measure itself on the switch inverter and checks the report against ln 2 RC and ln 4 RC |
| `char_measure_netlist_unchecked` | the measure reads a missing extracted netlist without checking it | `test_missing_netlist_fails_the_measure`, which wants the project's message, not a `FileNotFoundError` |
| `char_spice_error_not_reported` | `SpiceError` is left out of the errors that the commands print as a message, so a missing netlist ends `python -m corvane.char` with a traceback | `test_missing_netlist_ends_the_command_with_its_message` |
| `char_no_table_report_written` | the measure writes a report for cells with no table (the tap alone) | `test_cells_without_tables_write_no_report` |
| `char_datasheets_options_swapped` | the `datasheets` recipe passes the slow-corner Liberty as `--typical` | `test_datasheets_recipe_states_typical_delays`, which runs the recipe into a temporary folder and compares the `specify` delays with the tt tables at the stated point |
| `char_bounds_unchecked` | table jobs are not checked against the bounds | `test_out_of_bounds_refused_before_ngspice` (a slew 1 % past either end, a load 1 % above 2.4 pF, and a zero and a negative load) |
| `char_load_bound_from_index` | the load bound follows `index.HEAVIEST` | `test_index_with_a_wrong_exponent_is_refused` |
