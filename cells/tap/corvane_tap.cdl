* corvane_tap schematic

* The tap holds only the P+ and N+ ties, which LVS reads as wires to VSS and VDD.
.SUBCKT corvane_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
