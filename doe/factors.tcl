# ------------------------------------------------------------------------------
# factors.tcl : factor table and coding to -1..+1
# ------------------------------------------------------------------------------

namespace eval ::doe {
    variable factor_kinds {size supply temperature process local}
}

# A factor table is a list of dicts with name, low, high and kind.
proc ::doe::factor {name low high kind} {
    variable factor_kinds
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "factor name '$name' is not a lower-case word"
    }
    set low  [number "factor $name, low end" $low]
    set high [number "factor $name, high end" $high]
    if {!($high > $low)} {
        error "factor $name: high end $high is not above low end $low"
    }
    if {$kind ni $factor_kinds} {
        error "factor $name: kind '$kind' is not one of [join $factor_kinds {, }]"
    }
    return [dict create name $name low $low high $high kind $kind]
}

proc ::doe::factor_table {factors} {
    set names {}
    foreach factor $factors {
        set name [dict get $factor name]
        if {$name in $names} {
            error "factor $name is named twice"
        }
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "the factor table is empty"
    }
    return $factors
}

proc ::doe::factor_names {factors} {
    return [lmap factor $factors {dict get $factor name}]
}

# Places of the factors of one kind, in table order
proc ::doe::factor_columns {factors kind} {
    set columns {}
    set index 0
    foreach factor $factors {
        if {[dict get $factor kind] eq $kind} {
            lappend columns $index
        }
        incr index
    }
    return $columns
}

proc ::doe::factor_find {factors name} {
    foreach factor $factors {
        if {[dict get $factor name] eq $name} {
            return $factor
        }
    }
    error "no factor '$name'"
}

# ------------------------------------------------------------------------------
# Coding
# ------------------------------------------------------------------------------

proc ::doe::code {factor value} {
    dict with factor {
        return [expr {(2.0 * $value - ($low + $high)) / ($high - $low)}]
    }
}

proc ::doe::decode {factor coded} {
    dict with factor {
        return [expr {0.5 * ((1.0 - $coded) * $low + (1.0 + $coded) * $high)}]
    }
}

proc ::doe::code_point {factors point} {
    return [lmap factor $factors value $point {code $factor $value}]
}

proc ::doe::decode_point {factors point} {
    return [lmap factor $factors coded $point {decode $factor $coded}]
}
