kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["mirror10", "mirror9", "mirror10_l2"]
layout = "build/tiles/{cell}.gds"
schematic = "build/tiles/{cell}.spice"
parasitics = "rc"

[[spec]]
name = "ratio"
figure = "mirror.ratio"
min = 0
max = 100
unit = ""

[[spec]]
name = "gm_id"
figure = "mirror.gm_id"
min = 0
max = 100
unit = "1/V"
