# ------------------------------------------------------------------------------
# screening.tcl : main effects, Lenth's pseudo standard error, curvature
# ------------------------------------------------------------------------------

namespace eval ::doe {
    variable kept_largest 5
}

# Mean at the high level minus the mean at the low level of each factor, over
# the two-level runs given. On a whole Plackett-Burman design this is the
# orthogonal contrast, and it stays defined when runs are left out.
proc ::doe::main_effects {names points values} {
    if {[llength $points] != [llength $values]} {
        error "[llength $values] values for [llength $points] runs"
    }
    set effects [dict create]
    set index 0
    foreach name $names {
        set high {}
        set low  {}
        foreach point $points value $values {
            set level [lindex $point $index]
            if {$level == 1.0} {
                lappend high $value
            } elseif {$level == -1.0} {
                lappend low $value
            } else {
                error "factor $name is at $level in a screening run, not at -1 or +1"
            }
        }
        if {[llength $high] == 0 || [llength $low] == 0} {
            error "factor $name has no run left at one of its levels"
        }
        dict set effects $name [expr {[mean $high] - [mean $low]}]
        incr index
    }
    return $effects
}

proc ::doe::median {values} {
    set sorted [lsort -real $values]
    set count  [llength $sorted]
    if {$count == 0} {
        error "a median of no values"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {0.5 * ([lindex $sorted $middle-1] + [lindex $sorted $middle])}]
}

# Lenth (1989): s0 = 1.5 median |e|, and the pseudo standard error is
# 1.5 times the median of the |e| below 2.5 s0.
proc ::doe::lenth_pse {effects} {
    set sizes [lmap effect [dict values $effects] {expr {abs($effect)}}]
    set start [expr {1.5 * [median $sizes]}]
    set small [lmap size $sizes {
        if {$size >= 2.5 * $start} continue
        set size
    }]
    if {[llength $small] == 0} {
        return 0.0
    }
    return [expr {1.5 * [median $small]}]
}

# Factors whose effect exceeds twice the pseudo standard error, or which are
# among the five largest, the largest first and at most ten
proc ::doe::kept_factors {effects pse} {
    variable kept_largest
    variable most_kept
    set order [lsort -real -decreasing -index 1 [lmap {name effect} $effects {
        list $name [expr {abs($effect)}]
    }]]
    set kept {}
    set rank 0
    foreach entry $order {
        lassign $entry name size
        if {$rank < $kept_largest || $size > 2.0 * $pse} {
            lappend kept $name
        }
        incr rank
    }
    return [lrange $kept 0 [expr {$most_kept - 1}]]
}

# The standard deviation that each factor adds over the distribution the
# hypercube samples: a global effect E over its whole uniform range adds
# E^2/12, a local effect E over -1 to +1 sigma of a normal draw adds E^2/4.
proc ::doe::effect_spreads {effects factors} {
    set spreads [dict create]
    dict for {name effect} $effects {
        set kind [dict get [factor_find $factors $name] kind]
        set variance [expr {$kind eq "local" ? $effect * $effect / 4.0 : $effect * $effect / 12.0}]
        dict set spreads $name [expr {sqrt($variance)}]
    }
    return $spreads
}

# Kept factors of a response, judged on the spreads its effects add
proc ::doe::screening_keep {effects factors} {
    set spreads [effect_spreads $effects $factors]
    set pse     [lenth_pse $spreads]
    return [dict create spreads $spreads pse $pse kept [kept_factors $spreads $pse]]
}

# Mean of the two-level runs minus the mean of the centre points, and that
# as a share of the spread of the two-level runs. The benches are
# deterministic, so the centre points carry no pure error, and a linear model
# is taken to serve where the share is within the held-out rule's 10 %.
proc ::doe::curvature {corner_values centre_values} {
    if {[llength $centre_values] == 0} {
        error "curvature needs at least one centre point"
    }
    set difference [expr {[mean $corner_values] - [mean $centre_values]}]
    set spread [spread $corner_values]
    if {!($spread > 0.0)} {
        error "the two-level runs have no spread, so no curvature share is defined"
    }
    set share [expr {abs($difference) / $spread}]
    return [dict create difference $difference share $share linear [expr {$share <= $::doe::heldout_share}]]
}

# ------------------------------------------------------------------------------
# Fold-over
# ------------------------------------------------------------------------------

# Where the two-level runs, taken in order, are a design followed by its mirror
# image, each run's index and that of its mirror, both ways. Otherwise none.
proc ::doe::mirror_pairs {points indices} {
    set count [llength $indices]
    set pairs [dict create]
    if {$count == 0 || $count % 2} {
        return $pairs
    }
    set half [expr {$count / 2}]
    for {set place 0} {$place < $half} {incr place} {
        set first  [lindex $indices $place]
        set second [lindex $indices $place+$half]
        foreach a [lindex $points $first] b [lindex $points $second] {
            if {$a != -$b} {
                return [dict create]
            }
        }
        dict set pairs $first $second
        dict set pairs $second $first
    }
    return $pairs
}
