* corvane_tiehi stand-in: 2 kohm from L_HI to VDD, 2000 ohm by DC and by AC
.subckt corvane_tiehi L_HI VDD VSS
rout L_HI VDD 2k
.ends corvane_tiehi
