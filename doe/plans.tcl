# ------------------------------------------------------------------------------
# plans.tcl : Plackett-Burman, full factorial and Latin hypercube plans
# ------------------------------------------------------------------------------

# Published generator rows of Plackett and Burman (1946). The 28-run design is
# not cyclic: its first nine rows are given in three blocks A, B and C of nine
# columns, and the next rows are C A B and B C A.
namespace eval ::doe {
    # A local factor's coded -1 to +1 spans this many sigmas either side.
    variable local_sigmas 3.0
    variable burman_cyclic {
        12  ++-+++---+-
        20  ++--++++-+-+----++-
        24  +++++-+-++--++--+-+----
        36  -+-+++---+++++-+++--+----+-+-++--+-
        44  ++--+-+--+++-+++++---+-+++-----+---++-+-++-
    }
    variable burman_28 {
        +-++++---  -+---+--+  ++-+-++-+
        ++-+++---  --++--+--  -++++-++-
        -+++++---  +---+--+-  +-+-++-++
        ---+-++++  --+-+---+  +-+++-+-+
        ---++-+++  +----++--  ++--++++-
        ----+++++  -+-+---+-  -+++-+-++
        +++---+-+  --+--+-+-  +-++-+++-
        +++---++-  +--+----+  ++-++--++
        +++----++  -+--+-+--  -++-+++-+
    }
}

proc ::doe::signs {text} {
    return [lmap sign [split $text ""] {expr {$sign eq "+" ? 1 : -1}}]
}

# ------------------------------------------------------------------------------
# Plackett-Burman
# ------------------------------------------------------------------------------

proc ::doe::burman_runs {factor_count} {
    foreach runs {12 20 24 28 36 44} {
        if {$runs - 1 >= $factor_count} {
            return $runs
        }
    }
    error "no Plackett-Burman design here holds $factor_count factors (at most 43)"
}

# Every row of the full design of the given run count, all columns
proc ::doe::burman_design {runs} {
    variable burman_cyclic
    variable burman_28
    set rows {}
    if {$runs == 28} {
        foreach {a b c} $burman_28 {
            lappend blocks(a) [signs $a]
            lappend blocks(b) [signs $b]
            lappend blocks(c) [signs $c]
        }
        foreach order {{a b c} {c a b} {b c a}} {
            foreach index {0 1 2 3 4 5 6 7 8} {
                set row {}
                foreach block $order {
                    lappend row {*}[lindex $blocks($block) $index]
                }
                lappend rows $row
            }
        }
    } elseif {[dict exists $burman_cyclic $runs]} {
        set generator [signs [dict get $burman_cyclic $runs]]
        set length    [llength $generator]
        for {set shift 0} {$shift < $length} {incr shift} {
            lappend rows [concat [lrange $generator end-[expr {$shift - 1}] end] \
                                 [lrange $generator 0 end-$shift]]
        }
    } else {
        error "no Plackett-Burman design of $runs runs here (12, 20, 24, 28, 36 or 44)"
    }
    lappend rows [lrepeat [expr {$runs - 1}] -1]
    return $rows
}

# The smallest design that holds the factors, folded over unless told not
# to, then the centre points. In the fold-over, run n + i is the mirror image
# of run i, so no main effect is aliased with a two-factor interaction.
proc ::doe::plackett_burman {factor_count {centre 0} {fold yes}} {
    if {![string is entier -strict $factor_count] || $factor_count < 1} {
        error "factor count '$factor_count' is not a whole number above zero"
    }
    if {![string is entier -strict $centre] || $centre < 0} {
        error "centre point count '$centre' is not a whole number of zero or more"
    }
    if {$fold ni {yes no}} {
        error "fold '$fold' is not yes or no"
    }
    set last [expr {$factor_count - 1}]
    set rows [lmap row [burman_design [burman_runs $factor_count]] {
        lrange $row 0 $last
    }]
    if {$fold eq "yes"} {
        lappend rows {*}[lmap row $rows {lmap value $row {expr {-$value}}}]
    }
    for {set index 0} {$index < $centre} {incr index} {
        lappend rows [lrepeat $factor_count 0]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Full factorial
# ------------------------------------------------------------------------------

# The first factor changes fastest.
proc ::doe::full_factorial {factor_count levels} {
    switch -- $levels {
        2       {set values {-1 1}}
        3       {set values {-1 0 1}}
        default {error "a full factorial has 2 or 3 levels, not '$levels'"}
    }
    if {![string is entier -strict $factor_count] || $factor_count < 1} {
        error "factor count '$factor_count' is not a whole number above zero"
    }
    set rows {{}}
    for {set factor 0} {$factor < $factor_count} {incr factor} {
        set grown {}
        foreach value $values {
            foreach row $rows {
                lappend grown [linsert $row end $value]
            }
        }
        set rows $grown
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Latin hypercube
# ------------------------------------------------------------------------------

# Points sit at stratum centres, so each column holds one point per stratum.
# A column named in normal takes the stratum's normal score instead.
proc ::doe::hypercube_candidate {factor_count runs {normal {}} {scores {}}} {
    set uniform [lmap stratum [range $runs] {expr {(2.0 * $stratum + 1.0) / $runs - 1.0}}]
    if {[llength $normal] > 0 && [llength $scores] != $runs} {
        set scores [normal_scores $runs]
    }
    set columns {}
    for {set factor 0} {$factor < $factor_count} {incr factor} {
        set levels [expr {$factor in $normal ? $scores : $uniform}]
        lappend columns [lmap stratum [random::permutation $runs] {lindex $levels $stratum}]
    }
    set rows {}
    for {set run 0} {$run < $runs} {incr run} {
        lappend rows [lmap column $columns {lindex $column $run}]
    }
    return $rows
}

proc ::doe::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# Normal quantiles of the stratum centres, (i - 0.5)/n, coded as z/3 so that
# a local factor's -1 to +1 spans -3 to +3 sigma
proc ::doe::normal_scores {runs} {
    variable local_sigmas
    return [lmap stratum [range $runs] {
        expr {[normal_quantile [expr {($stratum + 0.5) / $runs}]] / $local_sigmas}
    }]
}

proc ::doe::least_distance {rows} {
    set least Inf
    set count [llength $rows]
    for {set first 0} {$first < $count - 1} {incr first} {
        set point [lindex $rows $first]
        foreach other [lrange $rows [expr {$first + 1}] end] {
            set sum 0.0
            foreach a $point b $other {
                set sum [expr {$sum + ($a - $b) * ($a - $b)}]
            }
            if {$sum < $least} {
                set least $sum
            }
        }
    }
    return [expr {sqrt($least)}]
}

# Index of the candidate plan with the greatest least distance between two of
# its points; ties keep the first.
proc ::doe::maximin_pick {candidates} {
    set best     -1
    set distance -1.0
    set index    0
    foreach rows $candidates {
        set least [least_distance $rows]
        if {$least > $distance} {
            set best     $index
            set distance $least
        }
        incr index
    }
    return $best
}

proc ::doe::latin_hypercube {factor_count runs seed candidates {normal {}}} {
    foreach {name value} [list "factor count" $factor_count runs $runs candidates $candidates] {
        if {![string is entier -strict $value] || $value < 1} {
            error "hypercube $name '$value' is not a whole number above zero"
        }
    }
    if {$runs < 2} {
        error "a hypercube needs at least two runs"
    }
    foreach column $normal {
        if {![string is entier -strict $column] || $column < 0 || $column >= $factor_count} {
            error "hypercube normal column '$column' is not one of the $factor_count columns"
        }
    }
    set scores [expr {[llength $normal] > 0 ? [normal_scores $runs] : {}}]
    random::seed $seed
    set drawn {}
    for {set candidate 0} {$candidate < $candidates} {incr candidate} {
        lappend drawn [hypercube_candidate $factor_count $runs $normal $scores]
    }
    return [lindex $drawn [maximin_pick $drawn]]
}

# ------------------------------------------------------------------------------
# Plan files
# ------------------------------------------------------------------------------

proc ::doe::plan_header {factors} {
    set names [factor_names $factors]
    return [concat point [lmap name $names {string cat coded_ $name}] $names]
}

proc ::doe::plan_write {path factors rows} {
    set lines {}
    set index 0
    foreach row $rows {
        incr index
        if {[llength $row] != [llength $factors]} {
            error "plan point $index has [llength $row] values for [llength $factors] factors"
        }
        set coded    [lmap value $row {format_number $value}]
        set physical [lmap value [decode_point $factors $coded] {format_number $value}]
        lappend lines [concat $index $coded $physical]
    }
    return [csv_write $path [plan_header $factors] $lines]
}

# Coded points of a plan or run table, checked against its physical columns.
# A paired plan runs its local draws as drawn, so with reach set its local
# factors may lie past -1 and +1.
proc ::doe::plan_read {path factors {reach 0}} {
    set table    [csv_read $path]
    set names    [factor_names $factors]
    set coded    [csv_numbers $table [lmap name $names {string cat coded_ $name}]]
    set physical [csv_numbers $table $names]
    csv_points $table
    foreach row $coded values $physical line [dict get $table lines] {
        foreach factor $factors value $row given $values {
            set name [dict get $factor name]
            if {($value < -1.0 || $value > 1.0) && !($reach && [dict get $factor kind] eq "local")} {
                error "$path line $line: coded $name $value lies outside -1 to +1"
            }
            set range [expr {[dict get $factor high] - [dict get $factor low]}]
            if {abs([decode $factor $value] - $given) > 1e-9 * $range} {
                error "$path line $line: $name $given is not the decoded value of coded $value"
            }
        }
    }
    if {[llength $coded] == 0} {
        error "$path: the plan has no point"
    }
    return $coded
}

# Coded points of a plan or run table that must be the given plan's
proc ::doe::plan_points_check {path factors points {reach 0}} {
    set coded [plan_read $path $factors $reach]
    if {[llength $coded] != [llength $points]} {
        error "$path: the table has [llength $coded] points, the plan [llength $points]"
    }
    set lines [dict get [csv_read $path] lines]
    set index 0
    foreach given $coded planned $points line $lines {
        incr index
        # Tables hold 12 significant digits, so a coded value past 1 of a
        # paired plan may differ in its twelfth.
        foreach a $given b $planned {
            if {abs($a - $b) > 1e-11 * max(1.0, abs($b))} {
                error "$path line $line: point $index is not the plan's point"
            }
        }
    }
    return $coded
}
