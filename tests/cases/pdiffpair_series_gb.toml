include = "tests/cases/pdiffpair_known_offset.toml"

[[bench]]
name = "pdiffpair"
deck = "tests/cases/pdiffpair_series_gb.sp"
cell = "pdiffpair"
