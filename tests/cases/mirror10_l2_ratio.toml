include = "tests/cases/mirror_known_ratio.toml"

[[bench]]
name = "mirror"
deck = "tests/cases/mirror10_l2_ratio.sp"
cell = "mirror10_l2"
