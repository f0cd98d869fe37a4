include = "tests/cases/pdiffpair_known_offset.toml"

[[bench]]
name = "pdiffpair"
deck = "tests/cases/pdiffpair_absent.sp"
cell = "pdiffpair"
