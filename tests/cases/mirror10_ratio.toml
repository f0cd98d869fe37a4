include = "tests/cases/mirror_known_ratio.toml"

[[bench]]
name = "mirror"
deck = "bench/mirror10.sp"
cell = "mirror10"
