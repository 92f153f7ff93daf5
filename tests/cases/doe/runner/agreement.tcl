# ------------------------------------------------------------------------------
# agreement.tcl : the five kit corners through the runner's four benches
# ------------------------------------------------------------------------------

cell sram8t_cell \
    -schematic  cells/sram8t/sram8t_cell.sch \
    -sizes      cells/sram8t/sizes.tcl \
    -geometry   cells/sram8t/geometry.tcl \
    -benches    signoff/sram8t.toml

factor nproc  -1    1     process
factor pproc  -1    1     process
factor vdd    1.08  1.32  supply
factor temp   -40   125   temperature

foreach {figure bench} {
    snm_q0 hold  snm_q1 hold  snm hold
    wm_q write  wm_qb write  wm write  kept write
    iread read
    ileak_q0 leak  ileak_q1 leak  ileak leak
} {
    response $figure  -bench $bench
}

# The corners of the specification, each at its own supply and temperature
plan tt  -kind points  -physical {{0 0 1.2 27}}
plan ss  -kind points  -physical {{-1 -1 1.08 125}}
plan ff  -kind points  -physical {{1 1 1.32 -40}}
plan sf  -kind points  -physical {{-0.5 0.5 1.08 -40}}
plan fs  -kind points  -physical {{0.5 -0.5 1.32 125}}
