* corvane_tielo schematic

.SUBCKT corvane_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO HIGH VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 HIGH L_LO VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
