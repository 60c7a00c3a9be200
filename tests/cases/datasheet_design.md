<!-- Made-up design notes of corvane_inv_2 for the datasheet tests. -->
The inverter is drawn as two fingers of each device, so the output column is shared by both fingers.

### Width budget

| Columns | Use |
|---:|---|
| 1 | Butted end with the ring ties |
| 2 | Gate fingers of `A` |
| 1 | Plain end |

### Stick diagram

```
VDD ===+=====+===
       P  Y  P
  A ---|--+--|---
       N     N
VSS ===+=====+===
```
