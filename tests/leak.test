# ------------------------------------------------------------------------------
# leak.test : standby leakage script on generated print files
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

# The leakage files come from tests/cases/leak/make_cases.tcl.
set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches leak.tcl]
set cases  [file join $root tests cases leak]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc case {name} {
    return [file join $::cases $name leak_sides.txt]
}

# Status, stdout and stderr
proc run_leak {args} {
    lassign [chan pipe] error_read error_write
    set channel [open |[list [info nameofexecutable] $::script {*}$args 2>@ $error_write] r]
    close $error_write
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status $code
    }
    set errors [read $error_read]
    close $error_read
    return [list $status [string trimright $output] [string trimright $errors]]
}

# Printed leakages in pA, as text
proc leakages {args} {
    lassign [run_leak {*}$args] status output errors
    if {$status != 0 || $errors ne ""} {
        return "exit status $status, $errors"
    }
    set lines [split $output "\n"]
    set names {ileak_q0 ileak_q1 ileak}
    if {[llength $lines] != 3} {
        return "[llength $lines] lines printed"
    }
    set values {}
    foreach line $lines name $names {
        if {![regexp "^$name = (-?\[0-9\]+\\.\[0-9\]+)\$" $line -> value]} {
            return "unexpected line '$line'"
        }
        lappend values $value
    }
    return $values
}

# Message of a refused run
proc refusal {args} {
    lassign [run_leak {*}$args] status output errors
    if {$status != 1} {
        return "exit status $status"
    }
    if {$output ne ""} {
        return "figures printed, $output"
    }
    if {[llength [split $errors "\n"]] != 1} {
        return "message of [llength [split $errors "\n"]] lines"
    }
    return $errors
}

# ------------------------------------------------------------------------------
# Leakages
# ------------------------------------------------------------------------------

# The script prints 0.1 fA steps, so the expected values are the file values
# rounded by hand and compared as text.
#   3.4706856689e+01 pA  34.7069
#   2.5567086306e+01 pA  25.5671
#   3.0125000000e+01 pA  30.1250
test leak_q0_larger {stored 0 leaks more} -body {
    leakages [case q0_larger]
} -result {34.7069 25.5671 34.7069}

test leak_q1_larger {stored 1 leaks more} -body {
    leakages [case q1_larger]
} -result {25.5671 34.7069 34.7069}

test leak_equal_sides {both stored values leak alike} -body {
    leakages [case equal]
} -result {30.1250 30.1250 30.1250}

test leak_zero_leakage {no leakage with 0 stored} -body {
    leakages [case zero_leakage]
} -result {0.0000 25.5671 25.5671}

# The largest double is finite, so the script takes it and prints it in full.
test leak_largest_double {leakage with 1 stored at the largest double} -body {
    leakages [case largest_leakage]
} -result [list 34.7069 {*}[lrepeat 2 [format %.4f 1.7976931348623157e+308]]]

test leak_leading_zero {a value with a leading zero reads as decimal} -body {
    leakages [case leading_zero]
} -result {34.7069 100.0000 100.0000}

test leak_signoff_directory {leakage file named by SIGNOFF_DIR} -setup {
    set ::env(SIGNOFF_DIR) [file join $cases q1_larger]
} -body {
    leakages
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result {25.5671 34.7069 34.7069}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test leak_held_q1_negative {stored 1 flipped} -body {
    refusal [case held_q1_negative]
} -match glob -result {leak.tcl: */held_q1_negative/leak_sides.txt: the stored 1 did not hold}

# The held difference must be above zero, so exactly 0 V counts as lost.
test leak_held_zero {stored 0 held at exactly 0 V} -body {
    refusal [case zero_held]
} -match glob -result {leak.tcl: */zero_held/leak_sides.txt: the stored 0 did not hold}

test leak_negative_leakage {current flowing back into the sources} -body {
    refusal [case negative_leakage]
} -match glob -result {leak.tcl: */negative_leakage/leak_sides.txt: leakage with 1 stored is negative}

test leak_missing_line {held_q1 line absent} -body {
    refusal [case missing_line]
} -match glob -result {leak.tcl: */missing_line/leak_sides.txt: no value of held_q1}

test leak_garbled_value {letter O in place of a zero} -body {
    refusal [case garbled]
} -match glob -result {leak.tcl: */garbled/leak_sides.txt line 3: field '2.5567O86306e+01' is not a number}

test leak_empty_file {leak_sides.txt of zero bytes} -body {
    refusal [case empty]
} -match glob -result {leak.tcl: */empty/leak_sides.txt: file is empty}

test leak_missing_file {no leakage file in the run folder} -setup {
    set ::env(SIGNOFF_DIR) [file join $cases missing]
} -body {
    refusal
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -match glob -result {leak.tcl: */missing/leak_sides.txt: no such file}

test leak_signoff_directory_unset {neither SIGNOFF_DIR nor a file argument} -setup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    refusal
} -result {leak.tcl: SIGNOFF_DIR is not set and no leakage file is given}

test leak_two_arguments {two file arguments} -body {
    refusal [case q0_larger] [case q1_larger]
} -match glob -result {leak.tcl: usage is *}

cleanupTests
