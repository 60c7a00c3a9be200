* corvane_inv_2 schematic without its pin directions

.SUBCKT corvane_inv_2 Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ENDS
