# ------------------------------------------------------------------------------
# sram8t.tcl : bitcell sizing study, 41 factors
# ------------------------------------------------------------------------------
# The widths run from the kit's 0.15 um minimum. The box was set on the wide
# cell, where bitcell::outline gave 11.76 um2 at its widest corner against
# the specification's 12 um2 cell_area. The thin cell gives 5.150 x 2.010 um
# (10.35 um2) there, and its generator refuses a width past the box.
#
# The access bound comes from the plans of studies/half_select.tcl, whose
# worst case is the narrowest pull-down, 0.15 um. Without local offsets, half
# select keeps its value at every corner, 1.08 and 1.32 V, -40 and 125 C for
# access widths of 0.15, 0.20 and 0.25 um with pull-ups of 0.15 and 0.60 um,
# and loses it at fs, 1.32 V, 125 C with 0.30 um and at ff with 0.50 um.
# With eight offsets of 1 sigma that all help the flip it is lost at some
# corner even at 0.15 um, so the local part of the box cannot be covered by
# any bound. Those points are named in the report and handed to the sizing
# step as the half-select constraint.

cell sram8t_cell \
    -schematic  cells/sram8t/sram8t_cell.sch \
    -sizes      cells/sram8t/sizes.tcl \
    -geometry   cells/sram8t/geometry.tcl \
    -benches    signoff/sram8t.toml

# ------------------------------------------------------------------------------
# Factors
# ------------------------------------------------------------------------------

factor w_pu   0.15  0.50  size
factor w_pd   0.15  0.50  size
factor w_ax   0.15  0.25  size
factor w_rd   0.15  0.50  size
factor w_ra   0.15  0.50  size
factor vdd    1.08  1.32  supply
factor temp   -40   125   temperature
factor nproc  -1    1     process
factor pproc  -1    1     process

foreach device {pu_l pu_r pd_l pd_r ax_l ax_r rd ra} {
    factor dvt_$device    -3  3  local
}
foreach device {pu_l pu_r pd_l pd_r ax_l ax_r rd ra} {
    factor dbeta_$device  -3  3  local
}
foreach device {pu_l pu_r pd_l pd_r ax_l ax_r rd ra} {
    factor dw_$device     -3  3  local
}
foreach device {pu_l pu_r pd_l pd_r ax_l ax_r rd ra} {
    factor dl_$device     -3  3  local
}

# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

response snm_q0  -bench hold   -figure snm_q0
response snm_q1  -bench hold   -figure snm_q1
response wm_q    -bench write  -figure wm_q   -flag kept
response wm_qb   -bench write  -figure wm_qb  -flag kept
response iread   -bench read   -figure iread  -transform choose
response ileak   -bench leak   -figure ileak  -transform log
response kept    -bench write  -figure kept   -role constraint

sides snm  snm_q0  snm_q1
sides wm   wm_q    wm_qb

# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

# The held-out rule judges the largest error, which grows with the number of
# points, so the held-out set has 100 (design review DR-19). Ten kept factors
# and 31 linear ones give 97 terms, so the hypercube needs 194 runs.
plan screening  -kind screening  -centre 4
plan hypercube  -kind hypercube  -runs 200  -seed 1  -candidates 50  -local normal
plan heldout    -kind heldout    -runs 100  -seed 2  -candidates 50  -local normal

# ------------------------------------------------------------------------------
# Sizing step
# ------------------------------------------------------------------------------

# A 25 nm grid of the box gives 253,125 candidates (design review DR-43). A
# candidate is checked by the design-point study at its widths, and a
# simulated miss grows that row's guard band for the next of three rounds.
pick  -step 0.025  -rounds 3  -radius 3  -guard 0.75  -judge 5000  -point studies/sram8t_point.tcl
