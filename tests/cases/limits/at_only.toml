kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27
params = {r_unit = 77.5, fc = 2.4e9, q_load = 5, t_edge = 30e-12}

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.65
temp = -40
params = {r_unit = 77.5, fc = 2.4e9, q_load = 5, t_edge = 30e-12}

[[spec]]
name = "leak_off"
figure = "off.leak_na"
max = 200
at = {temp = 27}

[[spec]]
name = "split_mn_mc"
figure = "off.split_n"
min = 0.40
max = 0.60
samples = 3
