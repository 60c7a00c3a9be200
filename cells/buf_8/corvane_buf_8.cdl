* corvane_buf_8 schematic

* The first stage drives the second at a fan-out of four.
.SUBCKT corvane_buf_8 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 AB A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
MP0 AB A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
MN1 X AB VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8
MP1 X AB VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8
.ENDS
