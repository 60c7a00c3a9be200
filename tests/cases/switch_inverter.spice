* Ideal inverter of two switches with 10 kohm on each side, for the characteriser cross-check
.subckt corvane_switch_inv Y A VDD VSS
spull VDD Y VSS A pullup
sdrop Y VSS A VSS pulldown
.model pullup sw vt=-0.6 vh=0 ron=10k roff=1e15
.model pulldown sw vt=0.6 vh=0 ron=10k roff=1e15
.ends corvane_switch_inv
