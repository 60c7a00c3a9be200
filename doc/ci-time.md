# CI time

Each landing records the wall and CPU time of every stage of `.ci/run`, measured on a clean clone
with an empty `HOME` on the landing's own last commit. CPU time is user plus system time of the
stage and all its children, as bash's `time` reports it. CI must end within 60 minutes on a 2-core
machine, so the whole run is held to about 100 CPU minutes.

## Characterisation, Liberty, specify delays and datasheets

Two runs of `bash .ci/run` on commit 92d664f ("Datasheets name the run behind their figures"),
one with all 8 cores of the machine and one held to 2 cores by `taskset -c 0,1`. The commit after
it changes this file only. Both clones sat beside the working tree under `/work`, so signoff's
`lock` check compared the locked files.

| stage | budget (CPU min) | wall, 8 cores (s) | CPU, 8 cores (s) | wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|---|
| venv (`pip install` of `requirements.txt`) | 5 (with layout) | 20.7 | 20.2 | 20.1 | 19.5 |
| layout of both cells and LEF (`make all`) | 5 (with venv) | 1.0 | 1.0 | 1.1 | 1.1 |
| extraction (`signoff extract`) | 35 (with characterisation) | 1.3 | 2.3 | 1.2 | 1.6 |
| characterisation (`make lib`, 6 ngspice processes) | 35 (with extraction) | 3.9 | 14.3 | 6.3 | 12.2 |
| pytest (259 tests) | 5 | 10.9 | 16.7 | 11.9 | 12.9 |
| `signoff run signoff/corvane.toml` | 40 | 8.0 | 35.2 | 17.1 | 32.8 |
| whole `.ci/run` | 100 | 46.0 | 89.9 | 57.8 | 80.4 |

Characterisation took 14.3 s of CPU time for `corvane_inv_2` at two corners, which is 7 s (0.12
CPU minutes) for each cell and corner. The tap has no arc and no device, so it runs nothing. An
`inv_2` corner runs three ngspice processes: one for each output edge with its 49 transients, and
one for the leakage of both input states. A cell with more inputs runs one process for each arc,
output edge and sensitising side state, so `a21oi_1` will run about five times as many. The
budget of 35 CPU minutes for 13 cells at two corners allows about 1.3 minutes for each cell and
corner.

The 2-core run is the estimate for a 2-core machine: 58 s of wall time, far inside 60 minutes.
pytest now includes ngspice runs of its own (an RC step, an ideal switch inverter and failing
decks), which take about 2 s of its time. The venv stage grew from 6 s to 20 s with NumPy and
`liberty-parser`.

The landing before this one (template, device generation, `inv_2` and `tap`) took 16 s of wall
time and 39 s of CPU time on 8 cores.
