# ------------------------------------------------------------------------------
# same_seed.tcl : a held-out plan drawn under the hypercube's seed
# ------------------------------------------------------------------------------

cell sram8t_cell \
    -schematic  cells/sram8t/sram8t_cell.sch \
    -sizes      cells/sram8t/sizes.tcl \
    -geometry   cells/sram8t/geometry.tcl \
    -benches    signoff/sram8t.toml

factor vdd   1.08  1.32  supply
factor temp  -40   125   temperature

response snm_q0  -bench hold

plan screening  -kind screening  -centre 1
plan hypercube  -kind hypercube  -runs 12  -seed 4  -candidates 2
plan heldout    -kind heldout    -runs 4   -seed 4  -candidates 2
