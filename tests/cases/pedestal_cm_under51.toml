include = "tests/cases/pedestal_known.toml"

[library]
cells = ["bootswitch"]
layout = ""
schematic = "tests/cases/pedestal_cm_under51.spice"

[[bench]]
name = "pedestal"
deck = "bench/pedestal.sp"
cell = "bootswitch"
