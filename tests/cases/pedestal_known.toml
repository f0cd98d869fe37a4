kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "diff"
figure = "pedestal.pedestal_diff_mv"
min = -1000
max = 1000
unit = "mV"

[[spec]]
name = "diff_abs"
figure = "pedestal.pedestal_diff_abs_mv"
min = 0
max = 1000
unit = "mV"

[[spec]]
name = "p"
figure = "pedestal.pedestal_p_mv"
min = -1000
max = 1000
unit = "mV"

[[spec]]
name = "n"
figure = "pedestal.pedestal_n_mv"
min = -1000
max = 1000
unit = "mV"
