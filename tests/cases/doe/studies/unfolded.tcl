# ------------------------------------------------------------------------------
# unfolded.tcl : ten factors screened without the fold-over
# ------------------------------------------------------------------------------

foreach name {a b c d e f g h i j} {
    factor $name  -1  1  size
}

response y

plan folded    -kind screening  -centre 2
plan unfolded  -kind screening  -centre 2  -fold no
