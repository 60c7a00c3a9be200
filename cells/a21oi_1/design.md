### Circuit

The devices are the kit's: 0.74 um NMOS and 1.12 um PMOS, one finger each. `MN0` and `MN1` (`A2`
and `A1`) form the pull-down stack, `MN2` (`B1`) pulls `Y` down alone, and `MP2` (`B1`) stands in
series with the parallel pair `MP0` and `MP1` (`A2` and `A1`).

### Stick diagram

Gates are in the same order in both rows, so each input is one straight Metal1 strap through the
channel. Columns are numbered from the left and `.5` positions are sources and drains.

```
 position   0.5     1     1.5     2     2.5     3     3.5
 PMOS      PULLUP   A2    VDD     A1   PULLUP   B1     Y
 P pads             A2            A1            B1
 channel            A2            A1            B1     Y
 N pads             A2            A1            B1
 NMOS       VSS     A2   STACK    A1     Y      B1    VSS
```

Both ends of the pull-up are `PULLUP` or `Y`, so neither can butt. The two `PULLUP` columns are
joined by a Metal1 bar along the bottom of the PMOS row, and the `VDD` column is contacted only
above that bar. `Y` runs along the top of the NMOS row from its drain past `B1` and rises right of
the `B1` strap, so the straps cross the channel in the order `A2`, `A1`, `B1`, `Y` in both rows.
The `VSS` column at the right end carries one Cont under that run and is butted to the P+ ring.

### Width budget

| row | left end | gates | right end | total (um) |
|---|---|---|---|---|
| PMOS | `PULLUP`, plain, 0.70 | 3 at 0.51 pitch, 1.15 | `Y`, plain, 1.03 | 2.88 |
| NMOS | `VSS`, butted, 0.70 | 3 at 0.51 pitch, 1.15 | `VSS`, butted, 1.03 | 2.88 |

The PMOS row sets the width: 0.70 + 1.15 + 0.70 = 2.55 um, so the cell takes 6 sites (2.88 um)
against the kit's 5. The spare 0.33 um at the right end holds the `Y` strap and its widening to the
Metal2 track at x 2.64. The only ring columns are the two shared side columns.
