# ------------------------------------------------------------------------------
# doe.tcl : DOE sizing tool package
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::doe {
    variable root [file dirname [file normalize [info script]]]
}

# Each file calls only the files before it in this list.
foreach part {table random factors statistics rules screening model plans corner study runner
        fitting report specification pipeline compare worst analysis pick} {
    source [file join $::doe::root $part.tcl]
}
unset part

package provide doe 0.1
