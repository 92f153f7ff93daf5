# ------------------------------------------------------------------------------
# doe_package.test : calls between the files of the doe package
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set package [file join $root doe]
set fault   [file join $root tests faults upward_call.patch]
set scratch [file join $root build tests doe_package]
file delete -force $scratch
file mkdir $scratch

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ------------------------------------------------------------------------------
# Script reader
# ------------------------------------------------------------------------------

# Index just past the brace that closes the one at start
proc brace_end {text start} {
    set depth  0
    set length [string length $text]
    for {set index $start} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$char eq "\\"} {
            incr index
        } elseif {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                return [expr {$index + 1}]
            }
        }
    }
    error "a brace opened at offset $start is never closed"
}

# Index just past the bracket that closes a command substitution
proc bracket_end {text start} {
    return [lindex [script_commands $text [expr {$start + 1}] 1] 1]
}

# One word from start: its kind, its text, the command substitutions in it
# and the index after it
proc script_word {text start nested} {
    set length [string length $text]
    if {[string range $text $start [expr {$start + 2}]] eq "\{*\}"
            && ![string is space [string index $text [expr {$start + 3}]]]} {
        incr start 3
    }
    set char [string index $text $start]
    if {$char eq "\{"} {
        set end [brace_end $text $start]
        return [list braced [string range $text [expr {$start + 1}] [expr {$end - 2}]] {} $end]
    }
    set inner {}
    if {$char eq "\""} {
        for {set index [expr {$start + 1}]} {$index < $length} {incr index} {
            set char [string index $text $index]
            if {$char eq "\\"} {
                incr index
            } elseif {$char eq "\["} {
                set end [bracket_end $text $index]
                lappend inner [string range $text [expr {$index + 1}] [expr {$end - 2}]]
                set index [expr {$end - 1}]
            } elseif {$char eq "\""} {
                return [list quoted [string range $text [expr {$start + 1}] [expr {$index - 1}]] \
                    $inner [expr {$index + 1}]]
            }
        }
        error "a quote opened at offset $start is never closed"
    }
    for {set index $start} {$index < $length} {incr index} {
        set char [string index $text $index]
        if {$char eq "\\"} {
            incr index
        } elseif {$char eq "\["} {
            set end [bracket_end $text $index]
            lappend inner [string range $text [expr {$index + 1}] [expr {$end - 2}]]
            set index [expr {$end - 1}]
        } elseif {[string is space $char] || $char eq ";" || ($nested && $char eq "\]")} {
            break
        }
    }
    return [list bare [string range $text $start [expr {$index - 1}]] $inner $index]
}

# The commands of a script from start, each a list of words, and the index
# after it; a nested script ends at its closing bracket
proc script_commands {text start nested} {
    set length   [string length $text]
    set commands {}
    set words    {}
    set index    $start
    while {1} {
        while {$index < $length} {
            set char [string index $text $index]
            if {$char eq "\\" && [string index $text [expr {$index + 1}]] eq "\n"} {
                incr index 2
            } elseif {$char in {" " "\t" "\r"}} {
                incr index
            } elseif {$char in {"\n" ";"}} {
                if {[llength $words] > 0} {
                    lappend commands $words
                    set words {}
                }
                incr index
            } else {
                break
            }
        }
        if {$index >= $length} {
            if {$nested} {
                error "a bracket opened at offset [expr {$start - 1}] is never closed"
            }
            break
        }
        set char [string index $text $index]
        if {$nested && $char eq "\]"} {
            incr index
            break
        }
        if {$char eq "#" && [llength $words] == 0} {
            while {$index < $length && [string index $text $index] ne "\n"} {
                if {[string index $text $index] eq "\\"} {
                    incr index
                }
                incr index
            }
            continue
        }
        set word [script_word $text $index $nested]
        lappend words [lrange $word 0 2]
        set index [lindex $word 3]
    }
    if {[llength $words] > 0} {
        lappend commands $words
    }
    return [list $commands $index]
}

# Every name in the place of a command, and every name qualified with doe::
# anywhere. A braced word is read as a script where it reads as one, so that
# bodies and scripts passed as arguments are searched too. A command named
# through a variable is found only where its name is written out.
proc command_names {commands} {
    set found {}
    foreach command $commands {
        set first 1
        foreach word $command {
            lassign $word kind text inner
            if {$first && $kind ne "quoted" && [llength $inner] == 0} {
                lappend found $text
            }
            set first 0
            foreach part $inner {
                lappend found {*}[command_names [lindex [script_commands $part 0 0] 0]]
            }
            if {$kind eq "braced" && ![catch {script_commands $text 0 0} read]} {
                lappend found {*}[command_names [lindex $read 0]]
            }
            foreach name [regexp -all -inline {(?:::)?\mdoe::[A-Za-z_][A-Za-z0-9_:]*} $text] {
                lappend found [string trimleft $name :]
            }
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# Package order
# ------------------------------------------------------------------------------

# The parts of the package in the order that doe.tcl loads them
proc package_parts {folder} {
    set path [file join $folder doe.tcl]
    if {![file isfile $path]} {
        error "$path is missing"
    }
    if {![regexp {foreach part \{([^\}]*)\}} [read_file $path] -> parts]} {
        error "$path has no list of parts"
    }
    foreach part $parts {
        if {![file isfile [file join $folder $part.tcl]]} {
            error "$path loads $part, and $part.tcl is missing"
        }
    }
    foreach path [lsort [glob -directory $folder *.tcl]] {
        set part [file rootname [file tail $path]]
        if {$part ni [concat $parts doe pkgIndex]} {
            error "$path is not loaded by doe.tcl"
        }
    }
    return $parts
}

# Each proc of each part with its part and body, and the code of each part
# outside its procs
proc package_procs {folder parts} {
    set procs  [dict create]
    set bodies {}
    foreach part $parts {
        set text [read_file [file join $folder $part.tcl]]
        if {![info complete $text] || [catch {script_commands $text 0 0} read]} {
            error "$part.tcl does not read as a Tcl script"
        }
        set commands [lindex $read 0]
        set outside {}
        foreach command $commands {
            set words [lmap word $command {lindex $word 1}]
            if {[lindex $words 0] ne "proc"} {
                if {"proc" in [command_names [list $command]]} {
                    error "$part.tcl: a proc is defined inside another command"
                }
                lappend outside $command
                continue
            }
            if {[llength $words] != 4} {
                error "$part.tcl: a proc command of [llength $words] words"
            }
            set name [lindex $words 1]
            if {![string match ::doe::* $name]} {
                error "$part.tcl: proc $name is outside ::doe"
            }
            if {[dict exists $procs $name]} {
                error "$part.tcl: proc $name is defined in [dict get $procs $name].tcl too"
            }
            dict set procs $name $part
            if {[catch {script_commands [lindex $words 3] 0 0} read]} {
                error "$part.tcl: the body of $name does not read, $read"
            }
            lappend bodies $part $name [lindex $read 0]
        }
        lappend bodies $part "" $outside
    }
    return [list $procs $bodies]
}

# Every call from a part to a proc of a part that doe.tcl loads after it
proc upward_calls {folder} {
    set parts [package_parts $folder]
    lassign [package_procs $folder $parts] procs bodies
    set found {}
    foreach {part caller commands} $bodies {
        set space [expr {$caller eq "" ? "::doe" : [namespace qualifiers $caller]}]
        foreach name [lsort -unique [command_names $commands]] {
            set name [string trimleft $name :]
            if {[string match doe::* $name]} {
                set callee ::$name
            } elseif {[dict exists $procs ${space}::$name]} {
                set callee ${space}::$name
            } else {
                set callee ::doe::$name
            }
            if {![dict exists $procs $callee]} {
                continue
            }
            set home [dict get $procs $callee]
            if {[lsearch -exact $parts $home] > [lsearch -exact $parts $part]} {
                set from [expr {$caller eq "" ? "code outside its procs" : $caller}]
                lappend found "$part.tcl: $from calls $callee of $home.tcl, which doe.tcl loads after it"
            }
        }
    }
    return $found
}

# A copy of the package to plant a fault in
proc package_copy {name} {
    set copy [file join $::scratch $name]
    file delete -force $copy
    file mkdir $copy
    file copy $::package [file join $copy doe]
    return [file join $copy doe]
}

# ------------------------------------------------------------------------------
# The package as it stands
# ------------------------------------------------------------------------------

test package_calls_downward {every call of a doe proc goes to a file loaded before its own} -body {
    upward_calls $package
} -result {}

test package_loads_every_file {doe.tcl loads each file of doe/, and every proc read is defined} -body {
    set parts [package_parts $package]
    lassign [package_procs $package $parts] procs
    set child [interp create]
    $child eval [list lappend auto_path [file dirname $package]]
    $child eval {package require doe}
    set absent [lmap name [dict keys $procs] {
        if {[$child eval [list info procs $name]] ne ""} continue
        set name
    }]
    set defined [llength [$child eval {concat [info procs ::doe::*] [info procs ::doe::random::*]}]]
    interp delete $child
    list $absent [expr {$defined == [dict size $procs]}] \
        [expr {[llength $parts] + 2 == [llength [glob -directory $package *.tcl]]}]
} -result {{} 1 1}

test package_reader_forms {calls in brackets, bodies, scripts and -command lists} -body {
    set text {
        # pick in a comment
        proc ::doe::a {x} {
            set mean [first $x]
            foreach value $x {
                second "[third $value] and fourth"
            }
            about {fifth $x}
            lsort -command [list ::doe::sixth 1e-9] $x
            set lambda {{x} {expr {[::doe::seventh $x] + 1}}}
            random::eighth
            dict get $x ninth
            return "tenth [eleventh]"
        }
    }
    lsort -unique [lmap name [command_names [lindex [script_commands $text 0 0] 0]] {
        string trimleft $name :
    }]
} -result {about dict doe::a doe::seventh doe::sixth eleventh expr fifth first foreach list\
    lsort proc random::eighth return second set third x}

# ------------------------------------------------------------------------------
# Planted calls
# ------------------------------------------------------------------------------

test package_upward_call {statistics.tcl calling spread of rules.tcl, loaded just after it} -body {
    set copy [package_copy upward]
    exec patch -p1 -s -f -d [file dirname $copy] -i $fault
    upward_calls $copy
} -result {{statistics.tcl: ::doe::sample_sigma calls ::doe::spread of rules.tcl, which doe.tcl loads after it}}

test package_upward_call_swapped {the same call with rules.tcl loaded just before statistics.tcl} -body {
    set copy [package_copy swapped]
    exec patch -p1 -s -f -d [file dirname $copy] -i $fault
    set path [file join $copy doe.tcl]
    set text [read_file $path]
    if {[string first "statistics rules" $text] < 0} {
        error "doe.tcl loads no statistics rules"
    }
    write_file $path [string map {"statistics rules" "rules statistics"} $text]
    upward_calls $copy
} -result {}

test package_call_outside_procs {a call at load time counts too} -body {
    set copy [package_copy outside]
    set path [file join $copy table.tcl]
    write_file $path "[read_file $path]\nnamespace eval ::doe {\n    variable widths \[widths_text {}\]\n}\n"
    upward_calls $copy
} -result {{table.tcl: code outside its procs calls ::doe::widths_text of runner.tcl, which doe.tcl loads after it}}

# ------------------------------------------------------------------------------
# Missing and garbled files
# ------------------------------------------------------------------------------

test package_nested_proc {a proc inside namespace eval is refused, not passed over} -body {
    set copy [package_copy nested]
    set path [file join $copy table.tcl]
    write_file $path "[read_file $path]\nnamespace eval ::doe {\n    proc late {} {widths_text {}}\n}\n"
    catch {upward_calls $copy} message
    set message
} -result {table.tcl: a proc is defined inside another command}

test package_missing_part {doe.tcl loads a file that is not there} -body {
    set copy [package_copy missing]
    file delete [file join $copy fitting.tcl]
    catch {upward_calls $copy} message
    string map [list $copy COPY] $message
} -result {COPY/doe.tcl loads fitting, and fitting.tcl is missing}

test package_unloaded_file {a file of doe/ that doe.tcl does not load} -body {
    set copy [package_copy unloaded]
    file copy [file join $copy fitting.tcl] [file join $copy fitting_old.tcl]
    catch {upward_calls $copy} message
    string map [list $copy COPY] $message
} -result {COPY/fitting_old.tcl is not loaded by doe.tcl}

test package_no_parts {doe.tcl without its list of parts} -body {
    set copy [package_copy no_parts]
    set path [file join $copy doe.tcl]
    write_file $path [string map {"foreach part" "foreach piece"} [read_file $path]]
    catch {upward_calls $copy} message
    string map [list $copy COPY] $message
} -result {COPY/doe.tcl has no list of parts}

test package_garbled_part {a file cut inside a proc} -body {
    set copy [package_copy garbled]
    set path [file join $copy report.tcl]
    set text [read_file $path]
    write_file $path [string range $text 0 [expr {[string length $text] / 2}]]
    catch {upward_calls $copy} message
    set message
} -result {report.tcl does not read as a Tcl script}

test package_garbled_body {a body with a bracket that is never closed} -body {
    set copy [package_copy garbled_body]
    set path [file join $copy rules.tcl]
    set text [read_file $path]
    set cut  {    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]}
    if {[string first $cut $text] < 0} {
        error "rules.tcl holds no spread to cut"
    }
    write_file $path [string map [list $cut [string range $cut 0 end-1]] $text]
    catch {upward_calls $copy} message
    set message
} -match glob -result {rules.tcl: the body of ::doe::spread does not read, a bracket opened at offset * is never closed}

cleanupTests
