# ------------------------------------------------------------------------------
# same_plan.tcl : fit study whose held-out plan is its hypercube
# ------------------------------------------------------------------------------

factor width   0.15  0.60  size
factor supply  1.08  1.32  supply
factor temp    -40   125   temperature
factor offset  -3    3     size

response linear
response interaction
response quadratic
response exponential  -transform log

plan runs     -kind hypercube  -runs 40  -seed 11  -candidates 20
plan heldout  -kind heldout    -runs 40  -seed 11  -candidates 20
