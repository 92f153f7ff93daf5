# ------------------------------------------------------------------------------
# constraint_side.tcl : a figure whose side is only a constraint
# ------------------------------------------------------------------------------

factor a  -1  1  size
response snm_q0
response kept  -role constraint
sides snm snm_q0 kept
