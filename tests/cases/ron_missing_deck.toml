include = "tests/cases/ron_known.toml"

[library]
cells = ["bootswitch"]
layout = ""
schematic = "tests/cases/ron_resistor.spice"

[[bench]]
name = "ron"
deck = "tests/cases/ron_absent.sp"
cell = "bootswitch"
