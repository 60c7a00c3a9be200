# CI time

Each landing records the wall and CPU time of every stage of `.ci/run`, measured on a clean clone
with an empty `HOME`. CPU time is user plus system time of the stage and all its children, as
bash's `time` reports it. CI must end within 60 minutes on a 2-core machine, so the whole run is
held to about 100 CPU minutes.

## Template, device generation, `inv_2` and `tap`

Two runs of `bash .ci/run` on the commit "One Magic process per cell for all its devices", one
with all 8 cores of the machine and one held to 2 cores by `taskset -c 0,1`.

| stage | budget (CPU min) | wall, 8 cores (s) | CPU, 8 cores (s) | wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|---|
| venv (`pip install` of `requirements.txt`) | 5 (with layout) | 6.3 | 6.1 | 7.0 | 6.8 |
| layout of both cells and LEF (`make all`) | 5 (with venv) | 1.0 | 1.0 | 0.8 | 0.8 |
| pytest (153 tests) | 5 | 2.4 | 2.6 | 2.1 | 2.1 |
| `signoff run signoff/corvane.toml` | 40 | 6.3 | 29.6 | 13.5 | 23.6 |
| whole `.ci/run` | 100 | 16.1 | 39.4 | 23.5 | 33.5 |

The 2-core run is the estimate for a 2-core machine: 24 s of wall time, far inside 60 minutes.
Nearly all of signoff's time is the kit's DRC deck and the abutment array, which run in parallel,
so its wall time roughly doubles on 2 cores while its CPU time stays put. Both clones sat outside
`/work`, where no `../shared/lock` exists, so signoff's `lock` check had nothing to compare in
these two runs. It passes in the working tree, where the lock is present.
