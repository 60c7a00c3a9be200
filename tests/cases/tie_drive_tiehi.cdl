* corvane_tiehi stand-in schematic

.SUBCKT corvane_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
R0 L_HI VDD 2k
.ENDS
