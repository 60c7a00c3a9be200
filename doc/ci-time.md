# CI time

Each landing records the wall and CPU time of every stage of `.ci/run`, measured on a clean clone
with an empty `HOME` on the landing's own last commit. CPU time is user plus system time of the
stage and all its children, as bash's `time` reports it. CI must end within 60 minutes on a 2-core
machine, so the whole run is held to about 100 CPU minutes.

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
with its 49 transients in an `alter` loop, and one for each cell's leakage. An `inv_2` corner runs
three processes, about 7 to 9 s of CPU time. The tap has no arc and no device, so it runs nothing.
`a21oi_1` will run about five times as many processes as `inv_2`. The budget of 35 CPU minutes
for 13 cells at two corners allows about 1.3 minutes for each cell and corner.
