# ------------------------------------------------------------------------------
# half_select.tcl : half-select grids that set the access-width bound
# ------------------------------------------------------------------------------
# bin/doe run studies/half_select.tcl -plan access   (then -plan margin)

cell sram8t_cell \
    -schematic  cells/sram8t/sram8t_cell.sch \
    -sizes      cells/sram8t/sizes.tcl \
    -geometry   cells/sram8t/geometry.tcl \
    -benches    signoff/sram8t.toml

# ------------------------------------------------------------------------------
# Factors
# ------------------------------------------------------------------------------

factor w_ax        0.15  0.60  size
factor w_pd        0.15  0.60  size
factor w_pu        0.15  0.60  size
factor nproc       -1    1     process
factor pproc       -1    1     process
factor vdd         1.08  1.32  supply
factor temp        -40   125   temperature
factor dvt_ax_l    -3    3     local
factor dbeta_ax_l  -3    3     local
factor dvt_pd_l    -3    3     local
factor dbeta_pd_l  -3    3     local
factor dvt_pd_r    -3    3     local
factor dbeta_pd_r  -3    3     local
factor dvt_pu_r    -3    3     local
factor dbeta_pu_r  -3    3     local

response kept   -bench write  -figure kept
response wm_q   -bench write  -figure wm_q
response wm_qb  -bench write  -figure wm_qb

# ------------------------------------------------------------------------------
# Plans
# ------------------------------------------------------------------------------

# Offsets of s sigma that all help the left access device flip q: a stronger
# access device and a weaker pull-down on the left, and a right inverter
# whose trip point falls.
proc offsets {s} {
    return [list [expr {-$s}] $s $s [expr {-$s}] [expr {-$s}] $s $s [expr {-$s}]]
}

# The narrowest pull-down under every access width, at 1.32 V and 125 C
set points {}
foreach access {0.15 0.20 0.30 0.40 0.50 0.60} {
    foreach pull_up {0.15 0.60} {
        foreach corner {{1 1} {1 -1} {-1 1} {0 0}} {
            foreach sigma {0 3} {
                lappend points [list $access 0.15 $pull_up {*}$corner 1.32 125 {*}[offsets $sigma]]
            }
        }
    }
}
plan access  -kind points  -physical $points

# The three narrowest access widths at every corner, supply and temperature
set points {}
foreach access {0.15 0.20 0.25} {
    foreach pull_up {0.15 0.60} {
        foreach corner {{0 0} {-1 -1} {1 1} {-0.5 0.5} {0.5 -0.5}} {
            foreach supply {1.08 1.32} {
                foreach temperature {-40 125} {
                    foreach sigma {0 1 2} {
                        lappend points [list $access 0.15 $pull_up {*}$corner $supply \
                            $temperature {*}[offsets $sigma]]
                    }
                }
            }
        }
    }
}
plan margin  -kind points  -physical $points
