* Two resistors for the leakage cross-check: 100 kohm from VDD to VSS and 50 kohm from A to VDD
.subckt corvane_leak_resistors A VDD VSS
rrail VDD VSS 100k
rinput A VDD 50k
.ends corvane_leak_resistors
