kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {series = 0.001}

[library]
cells = ["pdiffpair"]
layout = "build/tiles/{cell}.gds"
schematic = "build/tiles/{cell}.spice"
parasitics = "rc"

[[spec]]
name = "offset"
figure = "pdiffpair.offset_uv"
min = -100000
max = 100000
unit = "uV"
cell = "pdiffpair"

[[spec]]
name = "offset_abs"
figure = "pdiffpair.offset_abs_uv"
max = 100000
unit = "uV"
cell = "pdiffpair"
