# Hand-written drive report of the made-up corvane_tiehi, in the form of corvane/char/tie_drive.py. The figures are made up.
[corvane_tiehi.tt_1p20V_25C]
rail = "VDD"
output_v = 1.2
resistance_ohm = 2345.6
resistance_ac_ohm = 2344.9
test_current_a = 1e-05

[corvane_tiehi.ss_1p08V_125C]
rail = "VDD"
output_v = 1.08
resistance_ohm = 3187.2
resistance_ac_ohm = 3190.8
test_current_a = 1e-05
