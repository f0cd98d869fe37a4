include = "tests/cases/mirror_unit_gm.toml"

[[bench]]
name = "unit"
deck = "tests/cases/mirror9_unit_gm.sp"
cell = "mirror9"
