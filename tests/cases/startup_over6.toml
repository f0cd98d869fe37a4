include = "tests/cases/startup_known.toml"

[library]
cells = ["bootswitch"]
layout = ""
schematic = "tests/cases/startup_over6.spice"

[[bench]]
name = "startup"
deck = "bench/startup.sp"
cell = "bootswitch"
