# ------------------------------------------------------------------------------
# nokit_limits.toml : limits that name the made-up kit nokit
# ------------------------------------------------------------------------------

kind = "analog"
kit  = "nokit"
