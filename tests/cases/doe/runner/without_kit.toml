# ------------------------------------------------------------------------------
# without_kit.toml : the hold bench under no kit at all
# ------------------------------------------------------------------------------
# Read by the doe runner only, for its [[bench]] entries.

[[bench]]
name = "hold"
deck = "benches/hold.sp"
post = "tclsh benches/snm.tcl"
