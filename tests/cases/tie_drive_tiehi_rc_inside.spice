* corvane_tiehi stand-in: 2 kohm parallel 15.59 nF to VDD
* At 1 kHz |Z| = 2000 / sqrt(1 + (2 pi 1e3 2e3 15.59e-9)^2) = 1962.69 ohm, so DC exceeds AC by 1.90 %
.subckt corvane_tiehi L_HI VDD VSS
rout L_HI VDD 2k
cout L_HI VDD 15.59n
.ends corvane_tiehi
