# ------------------------------------------------------------------------------
# unknown_bench.tcl : one-point study of a bench the configuration lacks
# ------------------------------------------------------------------------------

cell sram8t_cell \
    -schematic  cells/sram8t/sram8t_cell.sch \
    -sizes      cells/sram8t/sizes.tcl \
    -geometry   cells/sram8t/geometry.tcl \
    -benches    signoff/sram8t.toml

factor vdd  1.08  1.32  supply

response snm_q0  -bench holdx  -figure snm_q0

plan one  -kind points  -physical {{1.2}}
