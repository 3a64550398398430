include = "tests/cases/datasheet/core_limits.toml"

[[bench]]
name = "core_ac"
deck = "benches/core_ac.sp"
