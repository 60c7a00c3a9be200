* Tap with no device, standing in for the extracted corvane_tap
.subckt corvane_tap VDD VSS
.ends corvane_tap
