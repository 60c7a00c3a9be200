# CI time

Each landing records the wall and CPU time of every stage of `.ci/run`, measured on a clean clone
with an empty `HOME` on the landing's own last commit. CPU time is user plus system time of the
stage and all its children, as bash's `time` reports it. CI must end within 60 minutes on a 2-core
machine, so the whole run is held to about 100 CPU minutes.

## Repairs from the review of the first landing

Two runs of `bash .ci/run` on commit 1adb6a8 ("LEF tests keep only the antenna figures"), one
with all 8 cores of the machine and one held to 2 cores by `taskset -c 0,1`. The commit after it
changes this file and the design review only. Both clones sat beside the working tree under
`/work`, so signoff's `lock` check compared the locked files.

| stage | budget (CPU min) | wall, 8 cores (s) | CPU, 8 cores (s) | wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|---|
| venv (`pip install` of `requirements.txt`) | 5 (with layout) | 26.7 | 26.0 | 21.2 | 20.3 |
| layout of both cells and LEF (`make all`) | 5 (with venv) | 1.5 | 1.5 | 1.0 | 1.0 |
| extraction (`signoff extract`) | 35 (with characterisation) | 1.7 | 2.7 | 1.4 | 1.8 |
| characterisation (`make lib`, 6 ngspice processes) | 35 (with extraction) | 5.2 | 18.2 | 7.1 | 13.7 |
| pytest (314 tests) | 5 | 13.5 | 19.5 | 14.7 | 16.1 |
| `signoff run signoff/corvane.toml` | 40 | 9.3 | 39.0 | 22.6 | 38.2 |
| whole `.ci/run` | 100 | 58.1 | 107.2 | 68.2 | 91.3 |

The 2-core run is the estimate for a 2-core machine: 68 s of wall time, far inside 60 minutes.
The 55 new tests (template limits, device finishing steps, tap originality) added about 3 s to
pytest. Characterisation took 18.2 s of CPU time on 8 cores and 13.7 s on 2 for `corvane_inv_2`
at two corners. The difference is the machine's own spread between runs, because both run the
same six ngspice processes.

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
