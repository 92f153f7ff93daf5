# ------------------------------------------------------------------------------
# config_max.toml : a figure row bounded from above, read by the doe package
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[spec]]
name   = "margin_cap"
figure = "write.margin"
max    = 300
unit   = "mV"
cell   = "sram8t_cell"
