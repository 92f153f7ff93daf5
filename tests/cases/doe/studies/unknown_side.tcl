# ------------------------------------------------------------------------------
# unknown_side.tcl : a figure whose side is no response
# ------------------------------------------------------------------------------

factor a  -1  1  size
response snm_q0
sides snm snm_q0 snm_q1
