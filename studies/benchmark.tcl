# ------------------------------------------------------------------------------
# benchmark.tcl : 140-point hypercube of the four bitcell benches
# ------------------------------------------------------------------------------

cell sram8t_cell \
    -schematic  cells/sram8t/sram8t_cell.sch \
    -sizes      cells/sram8t/sizes.tcl \
    -geometry   cells/sram8t/geometry.tcl \
    -benches    signoff/sram8t.toml

# ------------------------------------------------------------------------------
# Factors
# ------------------------------------------------------------------------------

factor w_pu      0.15  0.60  size
factor w_pd      0.15  0.60  size
factor w_ax      0.15  0.60  size
factor w_rd      0.15  0.60  size
factor w_ra      0.15  0.60  size
factor vdd       1.08  1.32  supply
factor temp      -40   125   temperature
factor nproc     -1    1     process
factor pproc     -1    1     process
factor dvt_pd_l  -3    3     local

# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

response snm_q0  -bench hold   -figure snm_q0
response wm_q    -bench write  -figure wm_q
response iread   -bench read   -figure iread
response ileak   -bench leak   -figure ileak

# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

plan hypercube  -kind hypercube  -runs 140  -seed 3  -candidates 20
