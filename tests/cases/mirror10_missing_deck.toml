include = "tests/cases/mirror_known_ratio.toml"

[[bench]]
name = "mirror"
deck = "tests/cases/mirror10_absent.sp"
cell = "mirror10"
