# CI time

Each landing records the wall and CPU time of every stage of `.ci/run`, measured on a clean clone
with an empty `HOME` on the landing's own last commit. CPU time is user plus system time of the
stage and all its children, as bash's `time` reports it. CI must end within 60 minutes on a 2-core
machine, so the whole run is held to about 100 CPU minutes.

## Butted ring ties and LU6

Two runs of `bash .ci/run` on commit e5c565e ("LU6 faults and cases on the butted
corvane_inv_2"), one with all 8 cores and one held to 2 cores by `taskset -c 0,1`, each from a
clean clone beside the working tree under `/work` with an empty `HOME`. The commit after it
changes only this file and the README. Both runs passed 540 tests and ended `SIGNOFF OPEN`, with
only `routed` open.

| stage | budget (CPU min) | wall, 8 cores (s) | CPU, 8 cores (s) | wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|---|
| venv (`pip install` of `requirements.txt`) | 5 (with layout) | 14.3 | 13.7 | 13.9 | 13.4 |
| layout of both cells and LEF (`make cells lef`) | 5 (with venv) | 0.7 | 0.7 | 0.7 | 0.7 |
| latch-up rules (`make latchup`, 2 cells, LU1 to LU6) | 3 (with LEF) | 3.7 | 3.7 | 3.7 | 3.7 |
| extraction (`signoff extract`) | 35 (with characterisation) | 0.8 | 1.8 | 0.7 | 1.0 |
| characterisation (`make lib`, 11 by 11, 6 ngspice processes) | 35 (with extraction) | 7.9 | 27.2 | 12.9 | 24.7 |
| interpolation report's fingerprint (`make interpolation-check`) | in the characterisation line | 0.6 | 1.4 | 0.6 | 0.7 |
| pytest (540 tests) | 5 | 60.3 | 203.2 | 119.9 | 203.6 |
| `signoff run signoff/corvane.toml` | 40 | 37.9 | 170.5 | 74.8 | 131.1 |
| whole `.ci/run` | 100 | 126.3 | 422.5 | 227.3 | 379.1 |

The 2-core run is the estimate for a 2-core machine: 227 s of wall time. The 21 faults took 32 s
(8 cores) and 60 s (2 cores) of wall time in signoff's `faults` check. LU6 did not change the time
of `make latchup`. `tests/test_latchup.py` now holds 100 tests, among them 70 edited cells and 12
frames, and most of them run the deck once. Run alone on the branch that added LU6 (97 tests), it
took about 44 s of wall time on 8 cores and 104 s on 2 cores.

## Liberty tables that hold between their grid points

Two runs of `bash .ci/run` on commit a55b8d0 ("Characteriser and interpolation measure share
their cell options"), one with all 8 cores and one held to 2 cores by `taskset -c 0,1`, each from
a clean clone beside the working tree under `/work` with an empty `HOME`. The commits after it
change this file and walk the measure's centres with `itertools.product`, which remade
`doc/interpolation.md` with a new fingerprint and the same figures. Both runs passed 495 tests and ended `SIGNOFF OPEN`, with only `routed`
open. The whole run is the sum of its stages.

| stage | budget (CPU min) | wall, 8 cores (s) | CPU, 8 cores (s) | wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|---|
| venv (`pip install` of `requirements.txt`) | 5 (with layout) | 15.2 | 14.8 | 17.5 | 17.0 |
| layout of both cells and LEF (`make cells lef`) | 5 (with venv) | 0.7 | 0.7 | 1.0 | 1.0 |
| latch-up rules (`make latchup`, 2 cells) | 3 (with LEF) | 3.7 | 3.7 | 4.6 | 4.6 |
| extraction (`signoff extract`) | 35 (with characterisation) | 0.8 | 1.9 | 0.9 | 1.3 |
| characterisation (`make lib`, 11 by 11, 6 ngspice processes) | 35 (with extraction) | 8.1 | 27.5 | 14.4 | 27.1 |
| interpolation report's fingerprint (`make interpolation-check`) | in the characterisation line | 0.6 | 1.4 | 0.6 | 0.7 |
| pytest (495 tests) | 5 | 61.2 | 203.7 | 124.4 | 210.5 |
| `signoff run signoff/corvane.toml` | 40 | 35.6 | 164.0 | 73.3 | 131.1 |
| whole `.ci/run` | 100 | 125.9 | 417.8 | 236.8 | 393.3 |

The 2-core run is the estimate for a 2-core machine: 237 s of wall time. The nineteen faults took
28 s (8 cores) and 58 s (2 cores) of wall time in signoff's `faults` check. pytest grew by 79
tests, most of them in `tests/test_interpolation.py`, whose ngspice runs (the switch inverter end
to end and `inv_2` at six light-load points) take about 5 s. It now takes about 3.5 of its 5 CPU
minutes.

### Characterisation and the centre measure

`make interpolation` is not part of CI. On the clone of 0d8f33e, held to 2 cores, it took 12.8 s
of wall time and 23.6 s of CPU time for `inv_2` at both corners, beside 24.2 s of CPU time for
`make lib` in the 2-core CI run of that commit.

The cost of each index size was measured on the code of 0d8f33e with a script outside the
project, which set the index size before it called `corvane.char` and then
`corvane.char.interpolation` on `inv_2` at both corners, two workers held to 2 cores. The figures
are the ngspice CPU time of four table jobs and two leakage runs, the mean of two runs.

| index | transients per table job | characterisation (s) | centres (s) |
|---|---|---|---|
| 7 by 7 | 49 (centres 36) | 9.9 | 7.2 |
| 11 by 11 | 121 (centres 100) | 22.5 | 18.9 |
| 13 by 13 | 169 (centres 144) | 32.8 | 27.6 |

The cost grows in proportion to the transients, at about 0.048 s of CPU time for each transient of
`inv_2`. The first release runs 42 table jobs at each corner: 2 for each of `inv_1`, `inv_2`,
`inv_8`, `buf_4` and `buf_8`, 4 for `nand2_2`, 10 for `a21oi_1` (its `B1` has three sensitising
side states), 12 for `mux2_1` and 6 delay tables for `dfrbp_1`. The tie, tap and fill cells run
none. Each job is weighted by its cost per transient against `inv_2`, as in R21 of the Corvane
design review: 1.5 for `buf_4` and `buf_8`, 2.0 for `a21oi_1`, 4.0 for `mux2_1` and `dfrbp_1`, and
1.0 for the rest. That gives 216 `inv_2`-sized jobs at the two corners.

| work for 13 cells at 2 corners | CPU min | wall on 2 cores (min) |
|---|---|---|
| characterisation, 7 by 7 | 8.4 | 4.2 |
| characterisation, 11 by 11 | 20.8 | 10.4 |
| centres, 11 by 11 | 17.2 | 8.6 |
| characterisation, 13 by 13 | 29.1 | 14.6 |
| centres, 13 by 13 | 24.8 | 12.4 |

Characterisation and centres together at 11 by 11 come to 38.0 CPU minutes, past the 35 that the
budget gives characterisation, and the flip-flop's constraint tables are not yet counted. CI
therefore checks the fingerprint of the committed report instead of simulating the centres. The
projection is lower than the review's estimate (about 12 CPU minutes at 7 by 7 and 30 at 11 by 11).
Both scale from `inv_2`, so each cell's own cost will be recorded here when it is drawn.

## Repairs from the review of the characterisation and latch-up landings

Two runs of `bash .ci/run` on commit 46dd3bd ("Review table S3 and S4; README characterisation
section"), one with all 8 cores and one held to 2 cores by `taskset -c 0,1`, each from a clean clone
beside the working tree under `/work` with an empty `HOME`. The commits after it change this file,
fold a test helper of `tests/test_latchup.py` and add a row to `signoff/pending`. A further 8-core
run on 22bdfc7 ("Latch-up tests: one helper for a missing cell GDS") took 122.1 s of wall time and
383.2 s of CPU time, with 416 tests passing. `make test` now builds the library in the stages below, the same targets that `make` runs.

| stage | budget (CPU min) | wall, 8 cores (s) | CPU, 8 cores (s) | wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|---|
| venv (`pip install` of `requirements.txt`) | 5 (with layout) | 21.8 | 21.2 | 19.8 | 19.3 |
| layout of both cells and LEF (`make cells lef`) | 5 (with venv) | 1.1 | 1.1 | 0.9 | 0.9 |
| latch-up rules (`make latchup`, 2 cells) | 3 (with LEF) | 5.0 | 5.0 | 4.7 | 4.7 |
| extraction (`signoff extract`) | 35 (with characterisation) | 1.1 | 2.2 | 0.9 | 1.3 |
| characterisation (`make lib`, 6 ngspice processes) | 35 (with extraction) | 4.3 | 15.4 | 5.9 | 11.2 |
| pytest (416 tests) | 5 | 62.9 | 220.4 | 136.5 | 230.7 |
| `signoff run signoff/corvane.toml` | 40 | 30.0 | 136.9 | 71.3 | 130.0 |
| whole `.ci/run` | 100 | 126.3 | 402.3 | 240.2 | 398.3 |

The 2-core run is the estimate for a 2-core machine: 240 s of wall time. pytest now takes about
3.8 CPU minutes of its budget of 5. Most of it is KLayout, which `tests/test_latchup.py` starts 82
times (67 layout cases and 15 input and option cases) at about 2 s of CPU time each. The
nineteen faults (five latch-up rules and fourteen characteriser faults) took 22 s (8 cores) and
53 s (2 cores) of wall time in signoff's `faults` check.

## Latch-up rules LU1 to LU5

Two runs of `bash .ci/run` on commit 754f5f3 ("Latch-up tests: one helper for the orphan top
cell"), one with all 8 cores of the machine and one held to 2 cores by `taskset -c 0,1`. The
commits after it change this file, drop an unused parameter of a case helper and move an import. Both clones sat beside the working tree under `/work`, so
signoff's `lock` check compared the locked files.

| stage | budget (CPU min) | wall, 8 cores (s) | CPU, 8 cores (s) | wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|---|
| venv (`pip install` of `requirements.txt`) | 5 (with layout) | 17.0 | 16.4 | 15.1 | 14.6 |
| layout of both cells and LEF (`make all`) | 5 (with venv) | 0.9 | 0.9 | 0.8 | 0.8 |
| latch-up rules (`make latchup`, 2 cells) | none in the plan | 3.9 | 3.9 | 4.0 | 4.0 |
| extraction (`signoff extract`) | 35 (with characterisation) | 1.1 | 1.9 | 0.8 | 1.1 |
| characterisation (`make lib`, 6 ngspice processes) | 35 (with extraction) | 3.3 | 11.7 | 5.7 | 11.0 |
| pytest (376 tests) | 5 | 51.2 | 155.0 | 83.3 | 136.7 |
| `signoff run signoff/corvane.toml` | 40 | 19.1 | 66.3 | 31.2 | 51.6 |
| whole `.ci/run` | 100 | 96.5 | 256.3 | 141.1 | 220.0 |

The 2-core run is the estimate for a 2-core machine: 141 s of wall time, far inside 60 minutes.
Each run of KLayout costs about 2 s of CPU time, most of it in starting the program.
`tests/test_latchup.py` starts it 62 times (47 layout cases and 15 input and option cases), so
pytest's CPU time grew from 20 s to about 140 s, half of its budget. The five latch-up faults
took 12 s (8 cores) and 18 s (2 cores) of wall time in signoff's `faults` check.

## Repairs from the review of the first landing

Measured on commit 1adb6a8 ("LEF tests keep only the antenna figures"), in the same way.

| stage | budget (CPU min) | wall, 8 cores (s) | CPU, 8 cores (s) | wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|---|
| venv (`pip install` of `requirements.txt`) | 5 (with layout) | 26.7 | 26.0 | 21.2 | 20.3 |
| layout of both cells and LEF (`make all`) | 5 (with venv) | 1.5 | 1.5 | 1.0 | 1.0 |
| extraction (`signoff extract`) | 35 (with characterisation) | 1.7 | 2.7 | 1.4 | 1.8 |
| characterisation (`make lib`, 6 ngspice processes) | 35 (with extraction) | 5.2 | 18.2 | 7.1 | 13.7 |
| pytest (314 tests) | 5 | 13.5 | 19.5 | 14.7 | 16.1 |
| `signoff run signoff/corvane.toml` | 40 | 9.3 | 39.0 | 22.6 | 38.2 |
| whole `.ci/run` | 100 | 58.1 | 107.2 | 68.2 | 91.3 |

## Earlier landings

| landing | commit | wall, 8 cores (s) | CPU, 8 cores (s) | wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|---|
| characterisation, Liberty, specify delays and datasheets (259 tests) | 92d664f | 46.0 | 89.9 | 57.8 | 80.4 |
| template, device generation, `inv_2` and `tap` | not recorded | 16 | 39 | not run | not run |

## Characterisation cost per cell

Characterisation runs one ngspice process for each arc, output edge and sensitising side state,
with its 121 transients in an `alter` loop, and one for each cell's leakage. An `inv_2` corner runs
three processes, about 12 to 14 s of CPU time on the 11 by 11 index (`make lib` above). The tap has no arc
and no device, so it runs nothing. `a21oi_1` will run about five times as many processes as
`inv_2`. The projection above puts the first release at about 21 CPU minutes of characterisation
at both CI corners, of the 35 that the budget allows.
