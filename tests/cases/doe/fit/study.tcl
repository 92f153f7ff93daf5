# ------------------------------------------------------------------------------
# study.tcl : four-factor study of the fit tests
# ------------------------------------------------------------------------------

factor width   0.15  0.60  size
factor supply  1.08  1.32  supply
factor temp    -40   125   temperature
# offset is a global factor here, so that the hypercube spreads it uniformly
# and its square is fitted as closely as the others; a local factor's normal
# scores leave the square about three times less determined.
factor offset  -3    3     size

response linear
response interaction
response quadratic
response exponential  -transform log

sides smaller interaction quadratic

plan runs     -kind hypercube  -runs 40  -seed 11  -candidates 20
plan heldout  -kind heldout    -runs 12  -seed 12  -candidates 20
