include = "tests/cases/mirror_known_ratio.toml"

[[bench]]
name = "mirror"
deck = "tests/cases/mirror9_ratio.sp"
cell = "mirror9"
