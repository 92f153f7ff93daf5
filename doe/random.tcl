# ------------------------------------------------------------------------------
# random.tcl : seeded generator for plans
# ------------------------------------------------------------------------------

# A 64-bit linear congruential generator (Knuth's MMIX constants), written out
# here so that a seed gives the same plan on every Tcl build.
namespace eval ::doe::random {
    variable state 0
    variable mask  0xFFFFFFFFFFFFFFFF
}

proc ::doe::random::seed {seed} {
    variable state
    variable mask
    if {![string is entier -strict $seed] || $seed < 0} {
        error "seed '$seed' is not a whole number of zero or more"
    }
    set state [expr {($seed ^ 0x5DEECE66D) & $mask}]
    next_word
    return
}

proc ::doe::random::next_word {} {
    variable state
    variable mask
    set state [expr {(6364136223846793005 * $state + 1442695040888963407) & $mask}]
    return [expr {$state >> 32}]
}

# ------------------------------------------------------------------------------
# Draws
# ------------------------------------------------------------------------------

proc ::doe::random::uniform {} {
    return [expr {[next_word] / 4294967296.0}]
}

proc ::doe::random::below {count} {
    return [expr {([next_word] * $count) >> 32}]
}

proc ::doe::random::permutation {count} {
    set items {}
    for {set index 0} {$index < $count} {incr index} {
        lappend items $index
    }
    for {set index [expr {$count - 1}]} {$index > 0} {incr index -1} {
        set other [below [expr {$index + 1}]]
        set swap  [lindex $items $index]
        lset items $index [lindex $items $other]
        lset items $other $swap
    }
    return $items
}

# Unit normals by the Box-Muller transform, both values of each pair used
proc ::doe::random::normals {count} {
    set values {}
    set pi2 [expr {2.0 * acos(-1.0)}]
    while {[llength $values] < $count} {
        set radius [expr {sqrt(-2.0 * log(1.0 - [uniform]))}]
        set angle  [expr {$pi2 * [uniform]}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}
