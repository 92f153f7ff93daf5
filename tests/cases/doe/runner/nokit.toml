# ------------------------------------------------------------------------------
# nokit.toml : the hold bench under limits of the made-up kit nokit
# ------------------------------------------------------------------------------
# Read by the doe runner only, for its [[bench]] entries and its kit.

include = "tests/cases/doe/runner/nokit_limits.toml"

[[bench]]
name = "hold"
deck = "benches/hold.sp"
post = "tclsh benches/snm.tcl"
