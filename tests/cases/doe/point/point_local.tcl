# ------------------------------------------------------------------------------
# point_local.tcl : an analysis point that sets a local factor
# ------------------------------------------------------------------------------

cell sram8t_cell \
    -schematic  cells/sram8t/sram8t_cell.sch \
    -sizes      tests/cases/doe/point/sizes.tcl \
    -geometry   cells/sram8t/geometry.tcl \
    -benches    signoff/sram8t.toml

design w_pd w_ax

factor vdd       1.08  1.32  supply
factor temp      -40   125   temperature
factor dvt_pd_l  -3    3     local
factor dw_pd_l   -3    3     local

response exact  -unit mV
response rough  -unit mV

point cold  -responses {exact}  -at {vdd 1.08 temp -40 dvt_pd_l 1}
point hot   -responses {exact rough}  -at {vdd 1.32 temp 125}

plan screening  -kind screening  -centre 2
plan hypercube  -kind hypercube  -runs 30  -seed 1  -candidates 5
plan heldout    -kind heldout    -runs 20  -seed 2  -candidates 5
