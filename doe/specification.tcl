# ------------------------------------------------------------------------------
# specification.tcl : specification rows, pending list and figure runs
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------------------

# Name, bound, sense and unit of each [[spec]] of a sign-off configuration
# and the files it includes
proc ::doe::spec_rows {path root} {
    return [config_tables $path $root spec]
}

# The [[TABLE]] entries of a sign-off configuration and the files it
# includes, by name, each with its keys and the line it starts on
proc ::doe::config_tables {path root table} {
    set entries [dict create]
    set block ""
    set line_number 0
    foreach line [split [read_text $path "sign-off configuration"] "\n"] {
        incr line_number
        set line [string trim [lindex [split $line "#"] 0]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[} $line]} {
            set block [expr {$line eq "\[\[$table\]\]" ? [dict create line $line_number] : ""}]
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$block eq "" && $key eq "include"} {
            set entries [dict merge $entries \
                [config_tables [file join $root [string trim $value {"}]] $root $table]]
            continue
        }
        if {$block eq ""} {
            continue
        }
        dict set block $key [string trim $value {"}]
        if {[dict exists $block name]} {
            dict set entries [dict get $block name] $block
        }
    }
    return $entries
}

# The bound of a row that holds a figure from below or above
proc ::doe::row_limit {rows name} {
    if {![dict exists $rows $name]} {
        error "the specification has no row $name"
    }
    set row [dict get $rows $name]
    foreach sense {min max} {
        if {[dict exists $row $sense]} {
            return [list $sense [number "row $name, $sense" [dict get $row $sense]] \
                [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]]
        }
    }
    error "row $name has neither min nor max"
}

# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

# Rows of a pending list, with their keys, reasons and lines
proc ::doe::pending_read {path} {
    set rows {}
    set line_number 0
    foreach line [split [read_text $path "pending list"] "\n"] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        foreach row $rows {
            if {[dict get $row key] eq $key} {
                error "$path line $line_number: the row $key is named on line [dict get $row line] already"
            }
        }
        lappend rows [dict create key $key reason $reason line $line_number]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Figure runs
# ------------------------------------------------------------------------------

# The figure of each row of a run table, or "" where the flag is lost
proc ::doe::figure_runs {study table sides} {
    set flags {}
    foreach side $sides {
        set flag [dict get $study responses $side flag]
        if {$flag ne "" && $flag ni $flags} {
            lappend flags $flag
        }
    }
    set result {}
    set count [llength [dict get $table points]]
    for {set index 0} {$index < $count} {incr index} {
        set lost 0
        foreach flag $flags {
            if {[lindex [dict get $table values $flag] $index] != 1.0} {
                set lost 1
            }
        }
        lappend result [expr {$lost ? "" : [tcl::mathfunc::min {*}[lmap side $sides {
            lindex [dict get $table values $side] $index
        }]]}]
    }
    return $result
}

# The study cut down to the given responses and their flags, with one plan
proc ::doe::figure_study {study sides plan settings} {
    set keep $sides
    foreach side $sides {
        set flag [dict get $study responses $side flag]
        if {$flag ne "" && $flag ni $keep} {
            lappend keep $flag
        }
    }
    dict set study responses [dict filter [dict get $study responses] script {name value} {
        expr {$name in $keep}
    }]
    dict set study sides [dict create]
    dict set study plans [dict create $plan $settings]
    return $study
}

# Runs a plan of a derived study, or reads it from the runs folder
proc ::doe::analysis_table {derived root plan workers runs} {
    if {$runs eq ""} {
        set build [file join $root build doe [dict get $derived name]]
        file delete -force {*}[glob -nocomplain -directory $build $plan $plan.csv ${plan}_runs.*]
    }
    set stages [stage_run $derived $root $plan $workers [dict create] $runs]
    return [finished_table $derived [dict get $stages $plan path] [plan_reach $derived $plan]]
}
