include = "tests/cases/track_hold_known.toml"

[library]
cells = ["bootswitch"]
layout = ""
schematic = "tests/cases/track_hold_cubic.spice"

[[bench]]
name = "track_hold"
deck = "bench/track_hold.sp"
cell = "bootswitch"
post = "python3 bench/post/track_hold.py"
