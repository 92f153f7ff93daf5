# ------------------------------------------------------------------------------
# snm.tcl : hold static noise margin from two transfer curves
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] curves.tcl]

set root_two [expr {sqrt(2.0)}]

# ------------------------------------------------------------------------------
# Rotated curves
# ------------------------------------------------------------------------------

# u and v in increasing u
proc rotate {path points sweep_is_x} {
    set us {}
    set vs {}
    foreach {sweep response} $points {
        if {$sweep_is_x} {
            set x $sweep
            set y $response
        } else {
            set x $response
            set y $sweep
        }
        lappend us [expr {($x - $y) / $::root_two}]
        lappend vs [expr {($x + $y) / $::root_two}]
    }

    set direction [expr {[lindex $us 1] > [lindex $us 0] ? 1.0 : -1.0}]
    for {set index 1} {$index < [llength $us]} {incr index} {
        set step [expr {$direction * ([lindex $us $index] - [lindex $us $index-1])}]
        if {!($step > 0.0)} {
            fail "$path line [expr {$index + 1}]: u = (x - y)/sqrt(2) is not\
                  strictly monotonic, the transfer curve does not fall"
        }
    }
    if {$direction < 0} {
        return [list [lreverse $us] [lreverse $vs]]
    }
    return [list $us $vs]
}

# Linear interpolation on the grid
proc sample {us vs grid} {
    set last    [expr {[llength $us] - 2}]
    set segment 0
    set values  {}
    foreach u $grid {
        while {$segment < $last && [lindex $us $segment+1] < $u} {
            incr segment
        }
        set u0 [lindex $us $segment]
        set u1 [lindex $us $segment+1]
        set v0 [lindex $vs $segment]
        set v1 [lindex $vs $segment+1]
        lappend values [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
    }
    return $values
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

lassign [input_paths {hold_q.txt hold_qb.txt} "no curve files are given"] q_path qb_path

lassign [rotate $q_path  [read_curve $q_path]  1] a_us a_vs
lassign [rotate $qb_path [read_curve $qb_path] 0] b_us b_vs

# ------------------------------------------------------------------------------
# Largest squares
# ------------------------------------------------------------------------------

set low  [expr {max([lindex $a_us 0], [lindex $b_us 0])}]
set high [expr {min([lindex $a_us end], [lindex $b_us end])}]
if {!($low < $high)} {
    fail "$q_path and $qb_path: the curves do not overlap in u"
}

# Common u grid
set grid [list $low $high]
foreach u [concat $a_us $b_us] {
    if {$u > $low && $u < $high} {
        lappend grid $u
    }
}
set grid [lsort -real -unique $grid]

# A is the flatter curve at a stable crossing, so d = vA - vB is positive on the
# high-u side of it, which is the lobe of q = 0, and negative in that of q = 1.
set widest_q0 0.0
set widest_q1 0.0
foreach a_v [sample $a_us $a_vs $grid] b_v [sample $b_us $b_vs $grid] {
    set d [expr {$a_v - $b_v}]
    set widest_q0 [expr {max($widest_q0, $d)}]
    set widest_q1 [expr {max($widest_q1, -$d)}]
}

set snm_q0 [expr {1000.0 * $widest_q0 / $root_two}]
set snm_q1 [expr {1000.0 * $widest_q1 / $root_two}]
set snm    [expr {min($snm_q0, $snm_q1)}]
foreach value [list $snm_q0 $snm_q1] {
    if {!(abs($value) <= $largest)} {
        fail "$q_path and $qb_path: margin $value is not finite"
    }
}

puts [format "snm_q0 = %.3f" $snm_q0]
puts [format "snm_q1 = %.3f" $snm_q1]
puts [format "snm = %.3f"    $snm]
