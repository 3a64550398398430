include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "cpr_tia"
layout = "build/layout/cpr_tia.gds"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "eye"
deck = "benches/eye.sp"

[[bench]]
name = "model"
command = "true"
cell = "cpr_tia"
