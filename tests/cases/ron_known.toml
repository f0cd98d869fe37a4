kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "ron_max"
figure = "ron.ron_max_ohm"
max = 1000000
unit = "ohm"

[[spec]]
name = "ron_max_input"
figure = "ron.ron_max_input_v"
min = 0
max = 1.8
unit = "V"

[[spec]]
name = "ron_p_max"
figure = "ron.ron_p_max_ohm"
min = 0
max = 1000000
unit = "ohm"

[[spec]]
name = "ron_n_max"
figure = "ron.ron_n_max_ohm"
min = 0
max = 1000000
unit = "ohm"

[[spec]]
name = "ron_p_0v9"
figure = "ron.ron_p_0v9_ohm"
min = 0
max = 1000000
unit = "ohm"

[[spec]]
name = "ron_n_0v9"
figure = "ron.ron_n_0v9_ohm"
min = 0
max = 1000000
unit = "ohm"
