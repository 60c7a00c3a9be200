# CI time

Each landing records the wall and CPU time of every stage of `.ci/run`, measured on a clean clone
with an empty `HOME` on the landing's own last commit. CPU time is user plus system time of the
stage and all its children, as bash's `time` reports it. CI must end within 60 minutes on a 2-core
machine, so the whole run is held to about 100 CPU minutes.

## Repairs from the review of the interpolation, repair and butted-tie landings

Two runs of `bash .ci/run` on commit 41d6d51 ("README as a user guide; latch-up and
characterisation guides; design review rows R24 and R25"), one with all 8 cores and one held to 2
cores by `taskset -c 0,1`, each from a clean clone beside the working tree under `/work` with an
empty `HOME`, both on the same host just after it started. The commit after it changes only this
file, the README and `signoff/pending`. Both runs passed 569 tests and ended `SIGNOFF OPEN`, with
only `routed` open, and both caught 30 of 30 faults. The 8-core run exited with status 0. The
2-core run's status was not recorded; its output ends with the same lines, with no failure.

| stage | budget (CPU min) | wall, 8 cores (s) | CPU, 8 cores (s) | wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|---|
| venv (`pip install` of `requirements.txt`) | 5 (with layout) | 26.8 | 26.2 | 26.1 | 25.1 |
| layout of both cells and LEF (`make cells lef`) | 5 (with venv) | 1.2 | 1.2 | 1.3 | 1.2 |
| latch-up rules (`make latchup`, 2 cells, LU1 to LU6) | 3 (with LEF) | 6.1 | 5.9 | 6.6 | 6.2 |
| extraction (`signoff extract`) | 35 (with characterisation) | 1.3 | 2.5 | 1.5 | 2.0 |
| characterisation (`make lib`, 11 by 11, 6 ngspice processes) | 35 (with extraction) | 12.5 | 43.8 | 22.2 | 41.8 |
| interpolation report's fingerprint (`make interpolation-check`) | in the characterisation line | 0.8 | 1.8 | 0.8 | 0.9 |
| pytest (569 tests) | 5 | 122.2 | 469.2 | 241.7 | 413.5 |
| `signoff run signoff/corvane.toml` | 40 | 90.6 | 455.9 | 202.4 | 375.7 |
| whole `.ci/run` | 100 | 261.9 | 1006.7 | 502.9 | 866.6 |

The 2-core run is the estimate for a 2-core machine: 503 s of wall time, well inside the 60
minutes. The 30 faults took 80 s (8 cores) and 183 s (2 cores) of wall time in signoff's `faults`
check.

pytest is over its budget of 5 CPU minutes: 6.9 CPU minutes on 2 cores and 7.8 on 8 cores. The
same commit, run the session before on another host with 8 cores, took 93.5 s of wall time and
330.2 s of CPU time in pytest (189.9 s wall and 669.6 s CPU for the whole run), so pytest was over
its budget there too, and this host took about 40 % more CPU time. Most of the cost is KLayout
starting. One start that only prints a line takes 3.1 s of CPU time on this host, and
`tests/test_latchup.py` starts KLayout about 105 times: once for each of its 78 edited cells and
12 frames, and once for each test of a good cell or a bad input. That is about 325 s by count and
has not been measured apart. In a `pytest --durations` run on the 8-core clone, the fixture that
runs the deck on every edited cell and frame took 46 s of wall time. The overrun is the row
`release:ci:pytest-budget` in `signoff/pending`.

## Earlier landings

The table gives the whole `.ci/run` of each earlier landing on the commit named, and the number
of tests that passed.

| landing | commit | wall, 8 cores (s) | CPU, 8 cores (s) | wall, 2 cores (s) | CPU, 2 cores (s) | tests |
|---|---|---|---|---|---|---|
| butted ring ties and LU6 | e5c565e | 126.3 | 422.5 | 227.3 | 379.1 | 540 |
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
