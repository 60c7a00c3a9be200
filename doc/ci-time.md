# CI time

Each landing records the wall and CPU time of every stage of `.ci/run`, measured on a clean clone
with an empty `HOME` on the landing's own last commit. CPU time is user plus system time of the
stage and all its children, as bash's `time` reports it. CI must end within 60 minutes on a 2-core
machine, so the whole run is held to about 100 CPU minutes.

## The central block

Two runs of `bash .ci/run` on commit 359c265 ("Central block: ORFS platform of our cells,
structural adder and comparator routed in CI, latch-up rules and timing on the block"), one with
all 8 cores and one held to 2 cores by `taskset -c 0,1`, each from a clean clone beside the
working tree under `/work` with an empty `HOME`, one after the other on the same host. Both runs
exited with status 0, passed 749 tests, caught 33 of 33 faults and ended `SIGNOFF PASS`, with
`routed` passing all 8 items. The flow ran with as many cores as `nproc` gave (8, and 2 under
`taskset`).

| stage | budget (CPU min) | wall, 8 cores (s) | CPU, 8 cores (s) | wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|---|
| venv (`pip install` of `requirements.txt`) | 5 (with layout) | 34.5 | 33.9 | 29.8 | 29.1 |
| layout of six cells and LEF (`make cells lef`) | 5 (with venv) | 3.0 | 3.0 | 2.8 | 2.8 |
| block netlist proof (`make equivalence`) | 10 (with the block flow) | 0.2 | 0.2 | 0.2 | 0.2 |
| platform and block flow (`make block`) | 10 (with the proof and timing) | 43.1 | 53.1 | 47.4 | 50.9 |
| latch-up rules (`make latchup`, 6 cells and the block, LU1 to LU6) | 3 (with LEF) | 23.4 | 23.4 | 25.9 | 25.9 |
| extraction (`signoff extract`) | 35 (with characterisation) | 1.7 | 4.8 | 2.1 | 3.3 |
| characterisation (`make lib`, 11 by 11, 38 ngspice processes) | 35 (with extraction) | 82.5 | 591.5 | 257.5 | 513.4 |
| interpolation report's fingerprint (`make interpolation-check`) | in the characterisation line | 0.8 | 1.7 | 0.8 | 0.9 |
| tie drive report (`make ties-check`, 4 ngspice processes) | in the characterisation line | 1.0 | 2.5 | 1.1 | 1.6 |
| block timing at both corners (`make block-timing`) | 10 (with the block flow) | 1.0 | 2.0 | 1.0 | 1.2 |
| pytest (749 tests) | 5 | 143.3 | 481.4 | 295.7 | 496.3 |
| `signoff run signoff/corvane.toml` | 40 | 212.6 | 1233.9 | 628.9 | 1190.4 |
| whole `.ci/run` | 100 | 547.4 | 2431.7 | 1293.6 | 2316.4 |

The 2-core run is the estimate for a 2-core machine: 1294 s (22 minutes) of wall time, inside the
60 minutes. The block flow with its proof and timing took 0.9 CPU minutes against its budget of
10. signoff grew from 11 to 21 CPU minutes, because the 8 latch-up faults now remake the block in
their copies before `make latchup` runs on it. Its `faults` check took 188 s (8 cores) and 562 s
(2 cores) of wall time, against 114 s and 314 s before, and its `routed` check took 23 s and 65 s.

A later commit, aa54313, added `block/report.tcl` (the cells and floorplan that `make block` prints)
and named these runs in the documents. Its 8-core `.ci/run` from a clean clone exited 0 in 579.0 s
of wall time and 2466.7 s of CPU time, with 749 tests passed, 33 of 33 faults caught, the same
block figures and `SIGNOFF PASS`. It was not run on 2 cores.

pytest is still over its budget of 5 CPU minutes, at 8.3 CPU minutes on 2 cores and 8.0 on 8 cores.
The overrun stays the row `release:ci:pytest-budget` in `signoff/pending`. Most of it is still
KLayout starting once per latch-up case, and the block cases added 6 starts.

## The central cells

Two runs of `bash .ci/run` on commit 93e8235 ("Central cells corvane_buf_8, corvane_a21oi_1,
corvane_tiehi and corvane_tielo with every view"), one with all 8 cores and one held to 2 cores by
`taskset -c 0,1`, each from a clean clone beside the working tree under `/work` with an empty
`HOME`, one after the other on the same host. The commits after it change only documents (this
file, the README, the characterisation guide, the design review table, the cells' design notes
and the datasheets made from them) and `signoff/pending`. Both runs exited with status 0, passed
626 tests and ended `SIGNOFF OPEN` with only `routed` open, and both caught 33 of 33 faults.

| stage | budget (CPU min) | wall, 8 cores (s) | CPU, 8 cores (s) | wall, 2 cores (s) | CPU, 2 cores (s) |
|---|---|---|---|---|---|
| venv (`pip install` of `requirements.txt`) | 5 (with layout) | 24.3 | 23.8 | 35.9 | 35.3 |
| layout of six cells and LEF (`make cells lef`) | 5 (with venv) | 2.3 | 2.2 | 3.4 | 3.4 |
| latch-up rules (`make latchup`, 6 cells, LU1 to LU6) | 3 (with LEF) | 20.9 | 20.8 | 21.6 | 21.5 |
| extraction (`signoff extract`) | 35 (with characterisation) | 1.9 | 5.3 | 2.3 | 3.5 |
| characterisation (`make lib`, 11 by 11, 38 ngspice processes) | 35 (with extraction) | 78.5 | 578.7 | 269.4 | 534.1 |
| interpolation report's fingerprint (`make interpolation-check`) | in the characterisation line | 0.8 | 1.7 | 1.4 | 1.4 |
| tie drive report (`make ties-check`, 4 ngspice processes) | in the characterisation line | 1.1 | 2.6 | 1.9 | 2.6 |
| pytest (626 tests) | 5 | 127.1 | 466.0 | 276.8 | 461.5 |
| `signoff run signoff/corvane.toml` | 40 | 127.8 | 665.8 | 348.1 | 646.8 |
| whole `.ci/run` | 100 | 384.8 | 1767.2 | 960.9 | 1710.2 |

The 2-core run is the estimate for a 2-core machine: 961 s (16 minutes) of wall time, inside the
60 minutes. Characterisation grew from 0.7 to 9.6 CPU minutes with the four new cells, most of
it in the 20 table jobs of `corvane_a21oi_1` (the characterisation guide, section Cost). The 33
faults took 114 s (8 cores) and 314 s (2 cores) of wall time in signoff's `faults` check.

A later commit, bdf9d60, moved layout constants into `corvane/draw.py` and the tie report's bounds
into one module, and drew every GDS identical (compared shape by shape). Its 8-core `.ci/run` from
a clean clone exited 0 with 626 tests passed, 33 of 33 faults caught and only `routed` open. Its
stages added up to 483 s of wall time and 2082 s of CPU time, with pytest at 606 s and `make lib`
at 675 s of CPU time, on a host busier than in the runs above. It was not run on 2 cores.

pytest was over its budget of 5 CPU minutes, at 7.7 CPU minutes on 2 cores and 7.8 on 8 cores. In
the runs of 41d6d51 most of it was KLayout starting once per latch-up case (about 105 starts at
3.1 s of CPU time each, by count), which that landing did not change.

## Earlier landings

The table gives the whole `.ci/run` of each earlier landing on the commit named, and the number
of tests that passed.

| landing | commit | wall, 8 cores (s) | CPU, 8 cores (s) | wall, 2 cores (s) | CPU, 2 cores (s) | tests |
|---|---|---|---|---|---|---|
| repairs from the review of the interpolation, repair and butted-tie landings | 41d6d51 | 261.9 | 1006.7 | 502.9 | 866.6 | 569 |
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
