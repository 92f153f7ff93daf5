# ------------------------------------------------------------------------------
# config.toml : rows of the sizing-step tests, read by the doe package only
# ------------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 27

[[spec]]
name   = "margin_row"
figure = "write.margin"
min    = 100
unit   = "mV"
cell   = "sram8t_cell"
at     = {vdd = 1.08, temp = [-40, 125]}

[[spec]]
name      = "margin_mismatch"
figure    = "write.margin"
min       = 81.26
unit      = "mV"
cell      = "sram8t_cell"
samples   = 40
statistic = "3sigma"
corners   = ["tt"]
at        = {vdd = 1.08, temp = -40}

[[spec]]
name   = "kept_row"
figure = "write.kept"
min    = 1
unit   = "flag"
cell   = "sram8t_cell"
at     = {vdd = 1.32, temp = 125}

[[spec]]
name    = "margin_stretch"
figure  = "write.margin"
min     = 500
cell    = "sram8t_cell"
stretch = true

[[spec]]
name   = "cell_area"
figure = "sram8t_cell.area_um2"
max    = 12
unit   = "um2"
