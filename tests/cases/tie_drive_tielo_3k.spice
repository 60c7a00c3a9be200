* corvane_tielo stand-in: 3 kohm from L_LO to VSS, 3000 ohm by DC and by AC
.subckt corvane_tielo L_LO VDD VSS
rout L_LO VSS 3k
.ends corvane_tielo
