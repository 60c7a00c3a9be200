# Corvane row template with rail_width written as a string

height = 5.46
site_name = "CorvaneSite"
site_width = 0.48
grid = 0.005
rail_width = "0.44"
ring_width = 0.30
ring_sides = "shared"
n_to_p_min = 2.64

[tracks]
m1_pitch = 0.42
m2_pitch = 0.48
m2_offset = 0.24
pins = [2.10, 2.52, 2.94]

[ring]
p_band = [-0.15, 0.15]
p_middle = [1.68, 1.98]
n_middle = [2.46, 2.76]
n_band = [5.31, 5.61]
cont_offset = 0.24

[nwell]
bottom = 2.22
top = 5.85
side = 0.39

[psd]
band = [-0.18, 0.18]
column = 0.18
middle = [1.65, 2.01]
window_inset = 0.18
window = [2.79, 5.28]

[devices]
nmos = [0.48, 1.22]
pmos = [3.86, 4.98]
n_gate_cont = [1.38, 1.54]
p_gate_cont = [3.54, 3.70]

[ends]
butted = 0.54
plain = 0.70
