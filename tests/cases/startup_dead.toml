include = "tests/cases/startup_known.toml"

[library]
cells = ["bootswitch"]
layout = ""
schematic = "tests/cases/startup_dead.spice"

[[bench]]
name = "startup"
deck = "bench/startup.sp"
cell = "bootswitch"
