# ------------------------------------------------------------------------------
# sram8t_point.tcl : bitcell study at the design widths, 36 factors
# ------------------------------------------------------------------------------
# The five widths are those of cells/sram8t/sizes.tcl, and every other factor
# runs over the ranges of studies/sram8t.tcl. The analysis points are those
# of the plan, "Design-of-Experiments Sizing Flow and Dual-Port 8T Bitcell on
# SG13G2", section 6.4.

cell sram8t_cell \
    -schematic  cells/sram8t/sram8t_cell.sch \
    -sizes      cells/sram8t/sizes.tcl \
    -geometry   cells/sram8t/geometry.tcl \
    -benches    signoff/sram8t.toml

design w_pu w_pd w_ax w_rd w_ra

# ------------------------------------------------------------------------------
# Factors
# ------------------------------------------------------------------------------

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

response snm_q0  -bench hold   -figure snm_q0  -unit mV
response snm_q1  -bench hold   -figure snm_q1  -unit mV
response wm_q    -bench write  -figure wm_q    -unit mV  -flag kept
response wm_qb   -bench write  -figure wm_qb   -unit mV  -flag kept
response iread   -bench read   -figure iread   -unit uA  -transform choose
response ileak   -bench leak   -figure ileak   -unit pA  -transform log
response kept    -bench write  -figure kept    -role constraint

sides snm  snm_q0  snm_q1
sides wm   wm_q    wm_qb

# ------------------------------------------------------------------------------
# Analysis points
# ------------------------------------------------------------------------------

point hold_cold  -responses {snm_q0 snm_q1}  -corner tt  -at {vdd 1.08 temp -40}
point hold_hot   -responses {snm_q0 snm_q1}  -corner tt  -at {vdd 1.08 temp 125}
point write_tt   -responses {wm_q wm_qb}     -corner tt  -at {vdd 1.08 temp -40}
point write_ss   -responses {wm_q wm_qb}     -corner ss  -at {vdd 1.08 temp -40}
point write_sf   -responses {wm_q wm_qb}     -corner sf  -at {vdd 1.08 temp -40}
point read_ss    -responses {iread}          -corner ss  -at {vdd 1.08 temp 125}

# ------------------------------------------------------------------------------
# Monte Carlo comparisons
# ------------------------------------------------------------------------------

# Twelve comparisons, a mean and a sigma at each of the six points, so each
# interval is set at 1 - 0.05/12 (design review DR-28).
compare snm    hold_cold  -row hold_snm_mismatch
compare snm    hold_hot   -row hold_snm_mismatch
compare wm     write_tt   -row write_margin_mismatch
compare wm     write_ss   -row write_margin_mismatch_slow
compare wm     write_sf   -row write_margin_mismatch_slow
compare iread  read_ss    -row read_current_mismatch

montecarlo  -draws 10000  -seed 21  -runs 40  -first 1  -family 0.05  -cells 64
paired      -runs 40  -seed 22  -mean 0.25  -ratio {0.85 1.18}  -rounds 2  -added 40

# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

worst snm    -row hold_snm
worst wm     -row write_margin
worst iread  -row read_current

worstcase  -radius 3  -corners {tt ss ff sf fs}

# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

# Seeds apart from those of studies/sram8t.tcl. Ten kept factors and 26
# linear ones give 92 terms, so the hypercube needs 184 runs. The local
# columns are normal scores, where the kit's own draws lie (design review
# DR-36).
plan screening  -kind screening  -centre 4
plan hypercube  -kind hypercube  -runs 190  -seed 11  -candidates 50  -local normal
plan heldout    -kind heldout    -runs 100  -seed 12  -candidates 50  -local normal

# Every analysis is made at a vertex of supply, temperature and process,
# which the hypercube seldom reaches, so the fit adds the 20 vertices at zero
# offsets and the held-out set the same vertices with one normal draw each
# (DR-38). A 100-point normal column reaches only 2.58 sigma, so the held-out
# set also holds every kept local factor at -3 and +3 sigma at each analysis
# point (DR-40).
plan vertices          -kind vertices          -corners {tt ss ff sf fs}
plan heldout_vertices  -kind heldout_vertices  -corners {tt ss ff sf fs}  -seed 12
plan tails             -kind tails             -sigma 3
