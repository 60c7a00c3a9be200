* corvane_inv_2 schematic whose PININFO names Z, which is not a port

.SUBCKT corvane_inv_2 Y A VDD VSS
*.PININFO A:I Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ENDS
