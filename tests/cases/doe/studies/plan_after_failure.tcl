# ------------------------------------------------------------------------------
# plan_after_failure.tcl : a good plan named before one too small
# ------------------------------------------------------------------------------

factor a  -1  1  size
factor b  -1  1  size
factor c  -1  1  size
factor d  -1  1  size
factor e  -1  1  size

response y  -keep {a b c d}

plan screening  -kind screening  -centre 2
plan small      -kind hypercube  -runs 31  -seed 1  -candidates 2
