kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "ca"
figure = "caparray.ca_ff"
min = 0
max = 100000
unit = "fF"

[[spec]]
name = "cb"
figure = "caparray.cb_ff"
min = 0
max = 100000
unit = "fF"

[[spec]]
name = "ratio"
figure = "caparray.ratio_pct"
min = -100
max = 100
unit = "%"

[[spec]]
name = "ratio_error"
figure = "caparray.ratio_error_pct"
min = 0
max = 100
unit = "%"

[[spec]]
name = "ca_plate"
figure = "caparray.ca_plate_ff"
min = 0
max = 100000
unit = "fF"

[[spec]]
name = "cb_plate"
figure = "caparray.cb_plate_ff"
min = 0
max = 100000
unit = "fF"

[[spec]]
name = "a_sub"
figure = "caparray.a_sub_ff"
min = 0
max = 100000
unit = "fF"

[[spec]]
name = "b_sub"
figure = "caparray.b_sub_ff"
min = 0
max = 100000
unit = "fF"

[[spec]]
name = "ab"
figure = "caparray.ab_ff"
min = 0
max = 100000
unit = "fF"
