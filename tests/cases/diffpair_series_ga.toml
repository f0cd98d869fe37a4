include = "tests/cases/diffpair_known_offset.toml"

[[bench]]
name = "diffpair"
deck = "tests/cases/diffpair_series_ga.sp"
cell = "diffpair"
