### Circuit

The output is driven by `MP0`, whose gate is the inner node `LOW`, and `LOW` is held at `VSS` by
`MN0`, whose gate is the output. Neither gate is tied to a rail. In the settled state both devices
conduct with no voltage across them, so the only standing current is gate and junction leakage.
The kit's tie cells use four devices for the same purpose, and this pair needs 3 sites instead of 4.

`LOW` has no DC path but `MN0`, so the operating point is unique: `LOW` at `VSS` and `L_HI` at
`VDD`. Each node is also a drain of the polarity whose collected charge pushes it towards its own
level (`LOW` is N+ in the substrate, `L_HI` is P+ in the NWell), so a particle strike on either node
pushes the pair towards its settled state, not away from it. The pair has not been simulated under a
strike. `corvane_tielo` is the same pair with the other node as its pin.

### Width budget

| row | left end | gate | right end | total (um) |
|---|---|---|---|---|
| NMOS | drain, plain, 0.70 | 0.13 | source, butted, 0.61 | 1.44 |
| PMOS | source, butted, 0.61 | 0.13 | drain, plain, 0.70 | 1.44 |

The least row is 0.70 + 0.13 + 0.54 = 1.37 um, so the cell takes 3 sites (1.44 um) against the
kit's 4. The two gates are 0.09 um apart in x, so that the `LOW` strap (left) and the `L_HI` strap
(right) run straight from each drain to the other row's gate pad, which sits over that row's
source. The only ring columns are the two shared side columns.
