# ------------------------------------------------------------------------------
# rules.tcl : plan size, held-out acceptance and two-sided figures
# ------------------------------------------------------------------------------

namespace eval ::doe {
    variable most_kept      10
    variable heldout_share  0.10
}

# ------------------------------------------------------------------------------
# Plan size
# ------------------------------------------------------------------------------

# Quadratic with interactions in the kept factors plus a linear term for
# every other factor of the plan
proc ::doe::richest_terms {kept_count factor_count} {
    return [expr {($kept_count + 1) * ($kept_count + 2) / 2 + ($factor_count - $kept_count)}]
}

# kept: a dict of response name to the factors it keeps
proc ::doe::plan_size_check {runs names kept} {
    variable most_kept
    set needed 0
    set reason ""
    dict for {response factors} $kept {
        if {[llength $factors] > $most_kept} {
            error "response $response keeps [llength $factors] factors, at most $most_kept are allowed"
        }
        foreach name $factors {
            if {$name ni $names} {
                error "response $response keeps $name, which is not a factor of the plan"
            }
        }
        set terms [richest_terms [llength $factors] [llength $names]]
        if {2 * $terms > $needed} {
            set needed [expr {2 * $terms}]
            set reason "response $response keeps [llength $factors] factors, so its richest model has $terms terms"
        }
    }
    if {$needed == 0} {
        error "no response names the factors it keeps, so the plan size cannot be judged"
    }
    if {$runs < $needed} {
        error "a hypercube of $runs runs is too small: $reason and needs at least $needed runs"
    }
    return $needed
}

# ------------------------------------------------------------------------------
# Held-out acceptance
# ------------------------------------------------------------------------------

proc ::doe::spread {values} {
    if {[llength $values] < 2} {
        error "a spread needs at least two values"
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Accepts a model only if every held-out point lies within 10 % of the
# response's spread over the hypercube runs.
proc ::doe::heldout_check {predicted simulated spread} {
    variable heldout_share
    if {[llength $predicted] != [llength $simulated]} {
        error "[llength $predicted] predictions for [llength $simulated] held-out values"
    }
    if {[llength $predicted] == 0} {
        error "the held-out set is empty"
    }
    if {!($spread > 0.0)} {
        error "the spread $spread is not above zero, so no held-out error can be judged"
    }
    set largest -1.0
    set worst   0
    set squares 0.0
    set point   0
    foreach prediction $predicted value $simulated {
        incr point
        set error [expr {abs($prediction - $value)}]
        set squares [expr {$squares + $error * $error}]
        if {$error > $largest} {
            set largest $error
            set worst   $point
        }
    }
    set rms [expr {sqrt($squares / [llength $predicted])}]
    return [dict create \
        accepted      [expr {$largest <= $heldout_share * $spread}] \
        largest       $largest \
        worst_point   $worst \
        rms           $rms \
        largest_share [expr {$largest / $spread}] \
        rms_share     [expr {$rms / $spread}]]
}

# ------------------------------------------------------------------------------
# Two-sided figures
# ------------------------------------------------------------------------------

# Hold SNM and write margin are the smaller of two sides, each fitted on its
# own, so the figure is the smaller prediction point by point.
proc ::doe::smaller_of {first second} {
    if {[llength $first] != [llength $second]} {
        error "[llength $first] values of one side for [llength $second] of the other"
    }
    return [lmap a $first b $second {expr {min($a, $b)}}]
}
