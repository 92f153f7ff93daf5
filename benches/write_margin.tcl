# ------------------------------------------------------------------------------
# write_margin.tcl : write margin of both sides from bitline sweeps
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] curves.tcl]

# ------------------------------------------------------------------------------
# One side
# ------------------------------------------------------------------------------

# The sweep starts with both bitlines at VDD and the wordline high. A side that
# has already lost its value there scores 0, never the start of the sweep, and
# so does a side that the sweep never writes.
proc side {path} {
    set points [read_curve $path decreasing]
    if {[info exists ::env(SIGNOFF_VDD)] && $::env(SIGNOFF_VDD) ne ""} {
        set vdd   [check_number "SIGNOFF_VDD" $::env(SIGNOFF_VDD)]
        set start [lindex $points 0]
        if {abs($start - $vdd) > 1e-6} {
            fail "$path: the sweep starts at $start V, not at VDD"
        }
    }
    lassign $points previous_bitline previous_difference
    if {!($previous_difference > 0.0)} {
        return [list 0 0.0]
    }
    foreach {bitline difference} [lrange $points 2 end] {
        if {$difference <= 0.0} {
            set flip [expr {$previous_bitline + ($bitline - $previous_bitline)
                            * $previous_difference / ($previous_difference - $difference)}]
            return [list 1 [expr {1000.0 * $flip}]]
        }
        set previous_bitline    $bitline
        set previous_difference $difference
    }
    return [list 1 0.0]
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

lassign [input_paths {write_q.txt write_qb.txt} "no sweep files are given"] q_path qb_path

lassign [side $q_path]  kept_q  wm_q
lassign [side $qb_path] kept_qb wm_qb

puts [format "wm_q = %.3f"  $wm_q]
puts [format "wm_qb = %.3f" $wm_qb]
puts [format "wm = %.3f"    [expr {min($wm_q, $wm_qb)}]]
puts [format "kept = %d"    [expr {$kept_q && $kept_qb}]]
