kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "settle"
figure = "startup.settle_cycles"
max = 100
unit = "cycles"

[[spec]]
name = "held_error"
figure = "startup.held_error_mv"
min = -1000
max = 1000
unit = "mV"
