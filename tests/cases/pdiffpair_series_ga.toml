include = "tests/cases/pdiffpair_known_offset.toml"

[[bench]]
name = "pdiffpair"
deck = "tests/cases/pdiffpair_series_ga.sp"
cell = "pdiffpair"
