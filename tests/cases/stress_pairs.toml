include = "tests/cases/stress_known.toml"

[library]
cells = ["bootswitch"]
layout = ""
schematic = "tests/cases/stress_pairs.spice"

[[bench]]
name = "stress"
deck = "bench/stress.sp"
cell = "bootswitch"
