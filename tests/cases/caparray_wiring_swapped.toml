include = "tests/cases/caparray_known.toml"

[library]
cells = ["caparray"]
layout = ""
schematic = "tests/cases/caparray_wiring_swapped.spice"
parasitics = "c"

[[bench]]
name = "caparray"
deck = "bench/caparray.sp"
cell = "caparray"
