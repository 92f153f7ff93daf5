# ------------------------------------------------------------------------------
# corner.tcl : interpolated lv MOS corners from nproc and pproc
# ------------------------------------------------------------------------------

namespace eval ::doe {
    # The varactor follows pproc, because the kit's sf and fs sets take it from
    # the PMOS side.
    variable corner_owners {
        sg13g2_lv_nmos_      nproc
        sg13g2_lv_pmos_      pproc
        sg13g2_lv_svaricap_  pproc
    }
    variable corner_sets {mos_ss mos_tt mos_ff}
}

proc ::doe::corner_library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's corner library cannot be found"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
}

# ------------------------------------------------------------------------------
# Reading the kit's library
# ------------------------------------------------------------------------------

# Returns a dict of library name to an ordered dict of parameter values.
proc ::doe::corner_read {{path ""}} {
    variable corner_sets
    variable corner_owners
    if {$path eq ""} {
        set path [corner_library]
    }
    set lines [split [read_text $path "corner library"] "\n"]

    set sets    [dict create]
    set current ""
    set line_number 0
    foreach line $lines {
        incr line_number
        set where "$path line $line_number"
        set text  [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.lib\s+(\S+)$} $text -> name]} {
            if {$current ne ""} {
                error "$where: .LIB $name opens inside $current"
            }
            if {[dict exists $sets $name]} {
                error "$where: library $name appears twice"
            }
            set current $name
            dict set sets $name [dict create]
            continue
        }
        if {[regexp -nocase {^\.endl(\s+(\S+))?$} $text -> - name]} {
            if {$current eq "" || ($name ne "" && $name ne $current)} {
                error "$where: .ENDL $name closes no open library"
            }
            set current ""
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {[regexp -nocase {^\.include\s} $text]} {
            continue
        }
        if {![regexp -nocase {^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $text -> parameter value]} {
            error "$where: unread line in library $current: $text"
        }
        set value [number "$where, $parameter" $value]
        dict set sets $current $parameter $value
    }
    if {$current ne ""} {
        error "$path: library $current is not closed"
    }

    foreach name $corner_sets {
        if {![dict exists $sets $name]} {
            error "$path: no library $name"
        }
    }
    set typical [dict get $sets mos_tt]
    if {[dict size $typical] == 0} {
        error "$path: library mos_tt sets no parameter"
    }
    foreach name $corner_sets {
        set parameters [dict get $sets $name]
        foreach parameter [dict keys $typical] {
            if {![dict exists $parameters $parameter]} {
                error "$path: library $name does not set $parameter"
            }
        }
        foreach parameter [dict keys $parameters] {
            if {![dict exists $typical $parameter]} {
                error "$path: library $name sets $parameter, which mos_tt does not"
            }
        }
    }
    foreach parameter [dict keys $typical] {
        corner_owner $parameter
    }
    return $sets
}

proc ::doe::corner_owner {parameter} {
    variable corner_owners
    foreach {prefix owner} $corner_owners {
        if {[string match -nocase "$prefix*" $parameter]} {
            return $owner
        }
    }
    error "parameter $parameter belongs to neither nproc nor pproc"
}

# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

proc ::doe::corner_blend {slow typical fast position} {
    if {$position < 0.0} {
        return [expr {-$position * $slow + (1.0 + $position) * $typical}]
    }
    return [expr {(1.0 - $position) * $typical + $position * $fast}]
}

# Ordered dict of parameter values at (nproc, pproc)
proc ::doe::corner_params {sets nproc pproc} {
    foreach {name value} [list nproc $nproc pproc $pproc] {
        set value [number "corner, $name" $value]
        if {$value < -1.0 || $value > 1.0} {
            error "corner: $name $value lies outside -1 to +1"
        }
        set position($name) $value
    }
    set result [dict create]
    dict for {parameter typical} [dict get $sets mos_tt] {
        set owner [corner_owner $parameter]
        dict set result $parameter [corner_blend \
            [dict get $sets mos_ss $parameter] $typical \
            [dict get $sets mos_ff $parameter] $position($owner)]
    }
    return $result
}

proc ::doe::corner_lines {sets nproc pproc} {
    set lines [list "* lv MOS corner at nproc $nproc, pproc $pproc, written by the doe package"]
    dict for {parameter value} [corner_params $sets $nproc $pproc] {
        lappend lines [format ".param %-26s = %.12g" $parameter $value]
    }
    return [join $lines "\n"]
}

# The parameter lines of a corner, then the model files it includes
proc ::doe::corner_file {path sets nproc pproc includes} {
    set lines [list [corner_lines $sets $nproc $pproc]]
    foreach include $includes {
        if {![file isfile $include]} {
            error "$include: no such model file"
        }
        lappend lines ".include $include"
    }
    return [write_text $path "[join $lines "\n"]\n"]
}

# A corner include with the kit's lv model file
proc ::doe::corner_include {path nproc pproc {library ""}} {
    if {$library eq ""} {
        set library [corner_library]
    }
    set models [file join [file dirname [file normalize $library]] sg13g2_moslv_mod.lib]
    return [corner_file $path [corner_read $library] $nproc $pproc [list $models]]
}
