# ------------------------------------------------------------------------------
# nokit.tcl : one-point study under limits that name the kit nokit
# ------------------------------------------------------------------------------

cell sram8t_cell \
    -schematic  cells/sram8t/sram8t_cell.sch \
    -sizes      cells/sram8t/sizes.tcl \
    -geometry   cells/sram8t/geometry.tcl \
    -benches    tests/cases/doe/runner/nokit.toml

factor vdd  1.08  1.32  supply

response snm_q0  -bench hold  -figure snm_q0

plan one  -kind points  -physical {{1.2}}
