kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27


[library]
cells = ["diffpair"]
layout = "build/tiles/{cell}.gds"
schematic = "build/tiles/{cell}.spice"
parasitics = "rc"

[[bench]]
name = "drain_cap"
deck = "tests/cases/diffpair_drain_cap.sp"
cell = "diffpair"

[[spec]]
name = "cda"
figure = "drain_cap.cda_ff"
min = 0
max = 1000
unit = "fF"
cell = "diffpair"
