* Ideal inverter of two 1 kohm switches with 5 fF from A to VSS, for the input capacitance cross-check
.subckt corvane_cap_inv Y A VDD VSS
spull VDD Y VSS A pullup
sdrop Y VSS A VSS pulldown
cinput A VSS 5f
.model pullup sw vt=-0.6 vh=0 ron=1k roff=1e15
.model pulldown sw vt=0.6 vh=0 ron=1k roff=1e15
.ends corvane_cap_inv
