include = "tests/cases/startup_known.toml"

[library]
cells = ["bootswitch"]
layout = ""
schematic = "tests/cases/startup_rc.spice"

[[bench]]
name = "startup"
deck = "tests/cases/startup_absent.sp"
cell = "bootswitch"
