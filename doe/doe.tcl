# ------------------------------------------------------------------------------
# doe.tcl : DOE sizing tool package
# ------------------------------------------------------------------------------

package require Tcl 8.6

namespace eval ::doe {
    variable root [file dirname [file normalize [info script]]]
}

foreach part {random table factors corner plans model rules study report runner screening pipeline statistics compare worst analysis pick} {
    source [file join $::doe::root $part.tcl]
}
unset part

package provide doe 0.1
