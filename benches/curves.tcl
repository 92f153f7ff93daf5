# ------------------------------------------------------------------------------
# curves.tcl : checked reading of curve files for the bench scripts
# ------------------------------------------------------------------------------

set largest  1.7976931348623157e+308
set number   {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

# Messages carry no equals sign, because signoff reads name = value as a figure.
proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

# Returns the value read as a decimal. scan reads 010 as ten, where expr
# would take it for octal.
proc check_number {where field} {
    if {[regexp -nocase {^[-+]?(nan|inf|infinity)$} $field]} {
        fail "$where: value $field is not finite"
    }
    if {![regexp $::number $field]} {
        fail "$where: field '$field' is not a number"
    }
    scan $field %g value
    if {abs($value) > $::largest} {
        fail "$where: value $field is not finite"
    }
    return $value
}

proc read_lines {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: cannot be opened"
    }
    set lines [split [read $channel] "\n"]
    close $channel
    while {[llength $lines] > 0 && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[llength $lines] == 0} {
        fail "$path: file is empty"
    }
    return $lines
}

# Two columns as written by ngspice wrdata, sweep then response, as a flat
# list; the sweep must run strictly in the given order.
proc read_curve {path {order increasing}} {
    set points {}
    set line_number 0
    foreach line [read_lines $path] {
        incr line_number
        set where  "$path line $line_number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$where: [llength $fields] fields, expected 2 numbers"
        }
        lassign [lmap field $fields {check_number $where $field}] sweep response
        if {[llength $points] > 0} {
            set previous [lindex $points end-1]
            if {($order eq "increasing" && $sweep <= $previous)
                    || ($order eq "decreasing" && $sweep >= $previous)} {
                fail "$where: sweep value [lindex $fields 0] does not [string range $order 0 end-3]e"
            }
        }
        lappend points $sweep $response
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 3} {
        fail "$path: $count points, at least 3 needed"
    }
    return $points
}

# Lines of name = value as ngspice print writes them, as a dict
proc read_figures {path names} {
    set figures [dict create]
    set line_number 0
    foreach line [read_lines $path] {
        incr line_number
        set where "$path line $line_number"
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            fail "$where: not a line of name and value"
        }
        dict set figures $name [check_number $where $value]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$path: no value of $name"
        }
    }
    return $figures
}

# Files named by the arguments, or else found in the run folder of signoff
proc input_paths {names missing} {
    global argv env
    if {[llength $argv] == 0} {
        if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
            fail "SIGNOFF_DIR is not set and $missing"
        }
        set paths {}
        foreach name $names {
            lappend paths [file join $env(SIGNOFF_DIR) $name]
        }
        return $paths
    }
    if {[llength $argv] != [llength $names]} {
        fail "usage is tclsh benches/[file tail $::argv0] ?$names?"
    }
    return $argv
}
