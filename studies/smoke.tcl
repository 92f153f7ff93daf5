# ------------------------------------------------------------------------------
# smoke.tcl : four-factor runner study small enough for CI
# ------------------------------------------------------------------------------

cell sram8t_cell \
    -schematic  cells/sram8t/sram8t_cell.sch \
    -sizes      cells/sram8t/sizes.tcl \
    -geometry   cells/sram8t/geometry.tcl \
    -benches    signoff/sram8t.toml

# ------------------------------------------------------------------------------
# Factors
# ------------------------------------------------------------------------------

factor w_pd      0.15  0.60  size
factor vdd       1.08  1.32  supply
factor temp      -40   125   temperature
factor dvt_pd_l  -3    3     local

# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

response snm_q0  -bench hold  -figure snm_q0
response snm_q1  -bench hold  -figure snm_q1
response iread   -bench read  -figure iread  -transform log

sides snm snm_q0 snm_q1

# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

plan corners   -kind factorial   -levels 2
plan reference -kind montecarlo  -runs 2  -seed 1  -corner tt
plan screening -kind screening   -centre 2
plan hypercube -kind hypercube   -runs 32  -seed 1  -candidates 10
plan heldout   -kind heldout     -runs 8   -seed 2  -candidates 10
