# Corvane

Corvane is a latch-up-hardened, radiation-tolerant standard-cell library for the IHP SG13G2 PDK,
meant for detector front-ends and satellite payloads that run from -40 C to 125 C. Every cell
carries full guard rings: the NMOS devices sit inside a P+ ring tied to `VSS` and the PMOS devices
inside an N+ ring tied to `VDD`, on a 5.46 um row of the project's own (`CorvaneSite`, 0.48 um).
Pin names and functions follow the kit's `sg13g2_stdcell` counterparts, so a netlist mapped to the
kit maps to Corvane by renaming its cells.

The cells drawn so far are listed below. Everything else of the first release is a row of
`signoff/pending`.

| cell | function | size (um) | area (um2) | kit cell | kit area (um2) |
|---|---|---|---|---|---|
| `corvane_inv_2` | `Y = !A` | 2.40 x 5.46 | 13.10 | `sg13g2_inv_2` | 7.26 |
| `corvane_tap` | ties only | 0.48 x 5.46 | 2.62 | `sg13g2_fill_1` | 1.81 |

The areas are signoff's `area_um2` figures of the `signoff run signoff/corvane.toml` in
`doc/ci-time.md`. `doc/template.md` gives the row template and the rule behind each value.

## Building and testing

You need the tools below on `PATH`, with `PDK_ROOT` pointing at the folder that holds
`ihp-sg13g2` (default `/opt/pdk`).

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (required) |
| Magic | device generation (`sg13g2::sg13_lv_nmos` and the other generators) |
| Python 3.11 with `venv` | layout scripts (klayout.db), LEF writer, tests |
| GNU make | the build |

Two commands cover normal work:

```
make          # builds every cell GDS under build/gds and its LEF under build/lef
make test     # what CI runs: pytest, then signoff run signoff/corvane.toml, then prints signoff/pending
```

`make` creates `.venv` from `requirements.txt` on its first run. After a layout change, run
`make views` and commit the LEF files it copies into `lef/`, because signoff's `rebuilt` check
compares them with the ones just built. `make pictures` renders the layout pictures in `doc/cells/`.

`.ci/run` is the CI entry point. It installs what it uses and then runs `make test`.

## Sign-off

`signoff` is a required tool, and it is the project's only sign-off. `signoff run
signoff/corvane.toml` judges the drawn cells (kit DRC, abutment in every flip, LVS, extraction,
LEF, originality), their models and the routed block. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which
also holds a `brief:` row for each cell, view, corner, rule and study not built yet.

## Releases

No release is cut while `signoff/pending` holds a row. A release also needs `SIGNOFF PASS` from
`make corners` (all seven corners of `signoff/corvane_corners.toml`) on the release commit itself,
with every corner's Liberty rebuilt from the current layouts and compared with the committed copy.
CI runs only `tt_1p20V_25C` and `ss_1p08V_125C`, so the corners at -40 C and the fast corners would
otherwise go stale after any later cell edit. For the same reason `make corners` runs again after
the line drivers are drawn. It is not built yet.
