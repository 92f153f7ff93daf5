# ------------------------------------------------------------------------------
# sram8t.tcl : factors and plans of the bitcell study
# ------------------------------------------------------------------------------
# Every width runs from the kit's 0.15 um minimum to 0.60 um. With all five at
# 0.60 um, bitcell::outline gives 4.395 x 2.700 um (11.87 um2), within the
# specification's 12 um2 cell_area; all at 0.61 um give 11.98 um2 and all at
# 0.62 um give 12.10 um2. Lengths stay as in cells/sram8t/sizes.tcl.

# ------------------------------------------------------------------------------
# Factors
# ------------------------------------------------------------------------------

factor w_pu   0.15  0.60  size
factor w_pd   0.15  0.60  size
factor w_ax   0.15  0.60  size
factor w_rd   0.15  0.60  size
factor w_ra   0.15  0.60  size
factor vdd    1.08  1.32  supply
factor temp   -40   125   temperature
factor nproc  -1    1     process
factor pproc  -1    1     process

foreach device {pu_l pu_r pd_l pd_r ax_l ax_r rd ra} {
    factor dvt_$device    -3  3  local
}
foreach device {pu_l pu_r pd_l pd_r ax_l ax_r rd ra} {
    factor dbeta_$device  -3  3  local
}

# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

plan screening  -kind screening  -centre 4
plan hypercube  -kind hypercube  -runs 170  -seed 1  -candidates 50
plan heldout    -kind heldout    -runs 30   -seed 2  -candidates 50
