# ------------------------------------------------------------------------------
# flagged.tcl : fit study whose linear response is flagged by kept
# ------------------------------------------------------------------------------

factor width   0.15  0.60  size
factor supply  1.08  1.32  supply
factor temp    -40   125   temperature
factor offset  -3    3     local

response linear  -flag kept
response kept    -role constraint

plan runs  -kind hypercube  -runs 40  -seed 11  -candidates 20
