* corvane_tiehi stand-in whose output sits off VDD: 2 kohm to VDD and 50 kohm to VSS hold L_HI at 50/52 of vdd
.subckt corvane_tiehi L_HI VDD VSS
rup L_HI VDD 2k
rdown L_HI VSS 50k
.ends corvane_tiehi
