# ------------------------------------------------------------------------------
# accepted.tcl : the verdict study with its fitting response alone
# ------------------------------------------------------------------------------

factor a  -1  1  size
factor b  -1  1  size
factor c  -1  1  size

response exact

plan screening  -kind screening  -centre 2
plan hypercube  -kind hypercube  -runs 20  -seed 1  -candidates 5
plan heldout    -kind heldout    -runs 20  -seed 2  -candidates 5
