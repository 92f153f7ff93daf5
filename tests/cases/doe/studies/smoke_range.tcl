# ------------------------------------------------------------------------------
# smoke_range.tcl : the smoke plans with another supply range
# ------------------------------------------------------------------------------

factor w_pd      0.15  0.60  size
factor vdd       1.00  1.32  supply
factor temp      -40   125   temperature
factor dvt_pd_l  -3    3     local

plan corners   -kind factorial   -levels 2
plan reference -kind montecarlo  -runs 2  -seed 1  -corner tt
