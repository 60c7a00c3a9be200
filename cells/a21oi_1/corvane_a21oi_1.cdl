* corvane_a21oi_1 schematic

.SUBCKT corvane_a21oi_1 Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 STACK A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN1 Y A1 STACK VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MN2 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 PULLUP A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP1 PULLUP A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MP2 Y B1 PULLUP VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
