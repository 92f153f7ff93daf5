# ------------------------------------------------------------------------------
# too_small.tcl : a hypercube just under the plan-size rule
# ------------------------------------------------------------------------------

factor a  -1  1  size
factor b  -1  1  size
factor c  -1  1  size
factor d  -1  1  size
factor e  -1  1  size

response y  -keep {a b c d}

plan small  -kind hypercube  -runs 31  -seed 1  -candidates 2
plan enough -kind hypercube  -runs 32  -seed 1  -candidates 2
