# Corvane row template cut off during a copy
height = 5.46
site_name = "CorvaneSite
site_width = 0.48

[ring
p_band = [-0.15, 0.15
