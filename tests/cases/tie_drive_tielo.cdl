* corvane_tielo stand-in schematic

.SUBCKT corvane_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
R0 L_LO VSS 3k
.ENDS
