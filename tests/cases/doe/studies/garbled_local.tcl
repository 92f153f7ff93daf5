# ------------------------------------------------------------------------------
# garbled_local.tcl : a hypercube whose local distribution name is garbled
# ------------------------------------------------------------------------------

factor vdd       1.08  1.32  supply
factor dvt_pd_l  -3    3     local

response y  -keep {vdd dvt_pd_l}

plan hypercube  -kind hypercube  -runs 20  -seed 1  -candidates 2  -local gausian
