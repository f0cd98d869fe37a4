include = "tests/cases/caparray_known.toml"

[library]
cells = ["caparray"]
layout = ""
schematic = "tests/cases/caparray_mim16.spice"
parasitics = "c"

[[bench]]
name = "caparray"
deck = "bench/caparray.sp"
cell = "caparray"
