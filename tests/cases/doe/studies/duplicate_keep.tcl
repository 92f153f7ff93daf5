# ------------------------------------------------------------------------------
# duplicate_keep.tcl : a response that keeps one factor twice
# ------------------------------------------------------------------------------

factor a  -1  1  size
factor b  -1  1  size

response y  -keep {a a}

plan hypercube  -kind hypercube  -runs 20  -seed 1  -candidates 2
