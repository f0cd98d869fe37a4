include = "tests/cases/ron_known.toml"

[library]
cells = ["bootswitch"]
layout = ""
schematic = "tests/cases/ron_open.spice"

[[bench]]
name = "ron"
deck = "bench/ron.sp"
cell = "bootswitch"
