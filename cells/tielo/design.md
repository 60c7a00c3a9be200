### Circuit

The output is driven by `MN0`, whose gate is the inner node `HIGH`, and `HIGH` is held at `VDD` by
`MP0`, whose gate is the output. Neither gate is tied to a rail. In the settled state both devices
conduct with no voltage across them, so the only standing current is gate and junction leakage.
The kit's tie cells use four devices for the same purpose, and this pair needs 3 sites instead of 4.

`HIGH` has no DC path but `MP0`, so the operating point is unique: `HIGH` at `VDD` and `L_LO` at
`VSS`. Each node is also a drain of the polarity whose collected charge pushes it towards its own
level (`L_LO` is N+ in the substrate, `HIGH` is P+ in the NWell), so a particle strike on either
node pushes the pair towards its settled state, not away from it. The pair has not been simulated
under a strike. The layout is that of `corvane_tiehi` with the other node as the pin.

### Width budget

| row | left end | gate | right end | total (um) |
|---|---|---|---|---|
| NMOS | drain, plain, 0.70 | 0.13 | source, butted, 0.61 | 1.44 |
| PMOS | source, butted, 0.61 | 0.13 | drain, plain, 0.70 | 1.44 |

The least row is 0.70 + 0.13 + 0.54 = 1.37 um, so the cell takes 3 sites (1.44 um) against the
kit's 4. The `L_LO` strap runs from the NMOS drain (left) to the PMOS gate pad and the `HIGH` strap
from the PMOS drain (right) to the NMOS gate pad, each pad over the other row's source. The only
ring columns are the two shared side columns.
