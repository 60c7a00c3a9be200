* corvane_tiehi schematic

.SUBCKT corvane_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 LOW L_HI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP0 L_HI LOW VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS
