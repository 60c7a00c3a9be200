* Ideal inverter of two switches with 5 kohm on each side, standing in for the extracted drive-2 corvane_inv_2
.subckt corvane_inv_2 Y A VDD VSS
spull VDD Y VSS A pullup
sdrop Y VSS A VSS pulldown
.model pullup sw vt=-0.6 vh=0 ron=5k roff=1e15
.model pulldown sw vt=0.6 vh=0 ron=5k roff=1e15
.ends corvane_inv_2
