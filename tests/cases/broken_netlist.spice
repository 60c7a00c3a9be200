* A netlist whose device names no model, so that ngspice must fail
.subckt corvane_inv_2 Y A VDD VSS
X0 Y A VDD VDD sg13_lv_nosuchdevice w=1.12u l=0.13u
X1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends corvane_inv_2
