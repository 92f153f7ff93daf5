# ------------------------------------------------------------------------------
# smoke_point.tcl : design-point study small enough for CI
# ------------------------------------------------------------------------------

cell sram8t_cell \
    -schematic  cells/sram8t/sram8t_cell.sch \
    -sizes      cells/sram8t/sizes.tcl \
    -geometry   cells/sram8t/geometry.tcl \
    -benches    signoff/sram8t.toml

design w_pd

# ------------------------------------------------------------------------------
# Factors
# ------------------------------------------------------------------------------

factor vdd       1.08  1.32  supply
factor temp      -40   125   temperature
factor dvt_pd_l  -3    3     local
factor dw_pd_l   -3    3     local

# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

response snm_q0  -bench hold  -figure snm_q0  -unit mV
response snm_q1  -bench hold  -figure snm_q1  -unit mV
response iread   -bench read  -figure iread   -unit uA  -transform log

sides snm snm_q0 snm_q1

# ------------------------------------------------------------------------------
# Analysis points
# ------------------------------------------------------------------------------

point hold_cold  -responses {snm_q0 snm_q1}  -at {vdd 1.08 temp -40}
point read_hot   -responses {iread}          -at {vdd 1.08 temp 125}

# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

plan screening  -kind screening  -centre 2
plan hypercube  -kind hypercube  -runs 30  -seed 11  -candidates 10
plan heldout    -kind heldout    -runs 10  -seed 12  -candidates 10

plan vertices          -kind vertices
plan heldout_vertices  -kind heldout_vertices  -seed 12
plan tails             -kind tails             -sigma 3
