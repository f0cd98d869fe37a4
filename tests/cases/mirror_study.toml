kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 125
res = "low"
cap = "low"

[library]
cells = ["mirror10", "mirror10_l2", "mirror10_l05"]
layout = "build/tiles/{cell}.gds"
schematic = "build/tiles/{cell}.spice"
parasitics = "rc"

[[bench]]
name = "l8"
deck = "bench/mirror10.sp"
cell = "mirror10"

[[bench]]
name = "l2"
deck = "tests/cases/mirror10_l2_ratio.sp"
cell = "mirror10_l2"

[[bench]]
name = "l05"
deck = "tests/cases/mirror10_l05_ratio.sp"
cell = "mirror10_l05"

[[spec]]
name = "l8_ratio"
figure = "l8.ratio"
min = 0
max = 100
unit = ""

[[spec]]
name = "l8_sigma"
figure = "l8.ratio"
max = 1
unit = ""
samples = 40
statistic = "sigma/mean"

[[spec]]
name = "l2_ratio"
figure = "l2.ratio"
min = 0
max = 100
unit = ""

[[spec]]
name = "l2_sigma"
figure = "l2.ratio"
max = 1
unit = ""
samples = 40
statistic = "sigma/mean"

[[spec]]
name = "l05_ratio"
figure = "l05.ratio"
min = 0
max = 100
unit = ""

[[spec]]
name = "l05_sigma"
figure = "l05.ratio"
max = 1
unit = ""
samples = 40
statistic = "sigma/mean"
