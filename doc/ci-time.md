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

## Earlier landings

The table gives the whole `.ci/run` of each earlier landing on the commit named, and the number
of tests that passed.

| landing | commit | wall, 8 cores (s) | CPU, 8 cores (s) | wall, 2 cores (s) | CPU, 2 cores (s) | tests |
|---|---|---|---|---|---|---|
| Liberty tables that hold between their grid points | a55b8d0 | 125.9 | 417.8 | 236.8 | 393.3 | 495 |
| repairs from the review of the characterisation and latch-up landings | 46dd3bd | 126.3 | 402.3 | 240.2 | 398.3 | 416 |
| the same, one later run on 8 cores | 22bdfc7 | 122.1 | 383.2 | not run | not run | 416 |
| latch-up rules LU1 to LU5 | 754f5f3 | 96.5 | 256.3 | 141.1 | 220.0 | 376 |
| repairs from the review of the first landing | 1adb6a8 | 58.1 | 107.2 | 68.2 | 91.3 | 314 |
| characterisation, Liberty, specify delays and datasheets | 92d664f | 46.0 | 89.9 | 57.8 | 80.4 | 259 |
| template, device generation, `inv_2` and `tap` | not recorded | 16 | 39 | not run | not run | not recorded |

In the runs on 754f5f3 and 46dd3bd each start of KLayout cost about 2 s of CPU time, most of it in
starting the program. Most of pytest's CPU time in those runs was KLayout, which
`tests/test_latchup.py` started 62 and 82 times.

The cost of each index size and the projection of characterisation to the first release are in
the characterisation guide (`doc/characterisation.md`, section Cost).
