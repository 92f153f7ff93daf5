# ------------------------------------------------------------------------------
# study_max.tcl : study whose row bounds a figure from above
# ------------------------------------------------------------------------------

cell sram8t_cell \
    -schematic  cells/sram8t/sram8t_cell.sch \
    -sizes      tests/cases/doe/pick/sizes.tcl \
    -geometry   cells/sram8t/geometry.tcl \
    -benches    tests/cases/doe/pick/config_max.toml

factor w_pd      0.15  0.30  size
factor w_ax      0.15  0.25  size
factor vdd       1.08  1.32  supply
factor temp      -40   125   temperature
factor dvt_ax_l  -3    3     local

response margin  -bench write  -figure margin  -unit mV
response kept    -bench write  -figure kept    -role constraint

pick  -step 0.05  -rounds 2  -judge 100  -point tests/cases/doe/pick/study.tcl
