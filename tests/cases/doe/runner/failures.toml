# ------------------------------------------------------------------------------
# failures.toml : benches of the runner's failure tests
# ------------------------------------------------------------------------------
# Read by the doe runner only, for its kit and its [[bench]] entries.

kit = "ihp-sg13g2"

[[bench]]
name = "error"
deck = "tests/cases/doe/runner/error.sp"

[[bench]]
name = "silent"
deck = "tests/cases/doe/runner/silent.sp"

[[bench]]
name = "nan"
deck = "tests/cases/doe/runner/nan.sp"

[[bench]]
name = "limit"
deck = "tests/cases/doe/runner/limit.sp"
