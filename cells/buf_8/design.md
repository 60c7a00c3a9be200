### Circuit

The second stage has the kit's devices: 8 fingers of 0.74 um NMOS (5.92 um) and 1.12 um PMOS
(8.96 um). The first stage has 2 fingers on each side (1.48 and 2.24 um, the devices of
`corvane_inv_2`), so it drives the second stage at a fan-out of 4, and `A` sees two fingers of
gate on each side against the three of the kit's first stage.

Two fingers is what lets the cell close on Metal1 alone in 13 sites. With three, the first stage's
two drains lie on either side of a source column, and the inner node `AB` has to cross either the
`A` strap or an `X` strap to reach the second stage's gate bar. That needs a poly or Metal2
jumper, or a break in the diffusion between the stages. With the break, the end and pitch costs
below give 6.82 um, 15 sites, past the 14 sites that a cell may reach without a ring tie of its
own (LU6). Neither three-finger layout was drawn.

### Stick diagram

```
 position   0.5    1    1.5    2    2.5    3    ...    9    9.5   10   10.5
 both rows  rail   A    AB     A   rail*  AB    ...   AB    X    AB   rail
 pads      A (over the left rail)   AB (over rail*)
 channel   A        AB                   X bar joining every X drain
```

Both outer sources are butted to the side columns. `rail*` is the shared source between the stages,
widened from 0.38 to 0.52 um gate to gate so that the second stage's gate bar, contacted over it,
keeps Gat.b (0.18 um) from the first stage's last finger. `AB` runs from the first stage's drain
along each pad row to that contact, on the left of every `X` strap.

### Width budget

| part | width (um) |
|---|---|
| left end, rail source, butted (least 0.54) | 0.69 |
| first stage, 2 gates at 0.51 pitch | 0.64 |
| shared source, gate to gate | 0.52 |
| second stage, 8 gates at 0.51 pitch | 3.70 |
| right end, rail source, butted (least 0.54) | 0.69 |
| total | 6.24 |

The least total is 5.94 um, so the cell takes 13 sites (6.24 um), the width of `sg13g2_buf_8`. The
only ring columns are the two shared side columns, and the cell is one site short of the widest
that needs no ring tie.
