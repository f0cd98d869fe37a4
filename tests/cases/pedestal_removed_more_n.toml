include = "tests/cases/pedestal_known.toml"

[library]
cells = ["bootswitch"]
layout = ""
schematic = "tests/cases/pedestal_removed_more_n.spice"

[[bench]]
name = "pedestal"
deck = "bench/pedestal.sp"
cell = "bootswitch"
