# ------------------------------------------------------------------------------
# leak.tcl : standby leakage of the worse stored value
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] curves.tcl]

lassign [input_paths {leak_sides.txt} "no leakage file is given"] path

set figures [read_figures $path {ileak_q0 held_q0 ileak_q1 held_q1}]

# A total that flows back into the sources, or a state that did not hold,
# means the operating point is not the standby one.
foreach value {0 1} {
    if {!([dict get $figures held_q$value] > 0.0)} {
        fail "$path: the stored $value did not hold"
    }
    if {!([dict get $figures ileak_q$value] >= 0.0)} {
        fail "$path: leakage with $value stored is negative"
    }
}

set ileak_q0 [dict get $figures ileak_q0]
set ileak_q1 [dict get $figures ileak_q1]
puts [format "ileak_q0 = %.4f" $ileak_q0]
puts [format "ileak_q1 = %.4f" $ileak_q1]
puts [format "ileak = %.4f"    [expr {max($ileak_q0, $ileak_q1)}]]
