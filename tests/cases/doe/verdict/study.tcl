# ------------------------------------------------------------------------------
# study.tcl : three factors, one model that fits and one that cannot
# ------------------------------------------------------------------------------

factor a  -1  1  size
factor b  -1  1  size
factor c  -1  1  size

response exact
response rough

sides both exact rough

plan screening  -kind screening  -centre 2
plan hypercube  -kind hypercube  -runs 20  -seed 1  -candidates 5
plan heldout    -kind heldout    -runs 20  -seed 2  -candidates 5
