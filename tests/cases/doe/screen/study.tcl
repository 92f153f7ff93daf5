# ------------------------------------------------------------------------------
# study.tcl : ten factors, one strong interaction, screening tests
# ------------------------------------------------------------------------------

foreach name {a b c d e f g h i j} {
    factor $name  -1  1  size
}

response y
response w     -flag kept
response kept  -role constraint

plan folded    -kind screening  -centre 2
plan unfolded  -kind screening  -centre 2  -fold no
