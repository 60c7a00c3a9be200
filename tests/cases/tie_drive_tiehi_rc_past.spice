* corvane_tiehi stand-in: 2 kohm parallel 16.4 nF to VDD
* At 1 kHz |Z| = 2000 / sqrt(1 + (2 pi 1e3 2e3 16.4e-9)^2) = 1958.83 ohm, so DC exceeds AC by 2.10 %
.subckt corvane_tiehi L_HI VDD VSS
rout L_HI VDD 2k
cout L_HI VDD 16.4n
.ends corvane_tiehi
