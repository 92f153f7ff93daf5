# ------------------------------------------------------------------------------
# snm.test : hold noise margin script on generated curve files
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

# The curve files come from tests/cases/snm/make_cases.tcl.
set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches snm.tcl]
set cases  [file join $root tests cases snm]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc case {name file} {
    return [file join $::cases $name $file]
}

proc pair {name} {
    return [list [case $name hold_q.txt] [case $name hold_qb.txt]]
}

# Status, stdout and stderr
proc run_snm {args} {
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

# Printed margins in mV
proc margins {args} {
    lassign [run_snm {*}$args] status output errors
    if {$status != 0 || $errors ne ""} {
        return "exit status $status, $errors"
    }
    set lines [split $output "\n"]
    set names {snm_q0 snm_q1 snm}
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
    lassign [run_snm {*}$args] status output errors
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

# Margins within 1 uV
proc within_microvolt {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {![string is double -strict $got] || abs($got - $want) > 0.001} {
            return 0
        }
    }
    return 1
}
customMatch within_microvolt within_microvolt

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

# Ideal step inverters give VDD/2 = 600 mV by hand. The sampled step has one
# sweep step of width, since the last high point sits at 595 mV and the point at
# 600 mV lies halfway down. The largest square in each lobe then spans from
# the corner (595 mV, 1200 mV) of one curve to (0, 605 mV) of the other, which
# gives 595 mV, and the two lobes match because both inverters are alike.
test snm_ideal_step_inverters {two step inverters at 1.2 V} -body {
    margins {*}[pair ideal]
} -match within_microvolt -result {595.000 595.000 595.000}

# Negating sweep_is_x in rotate swaps the axes of both curves at once, which
# mirrors the butterfly about x = y. That turns u into -u and keeps v, so each
# square keeps its size and the margins agree to the last bit of rounding, far
# below the printed 1 uV. No case can catch that change. A swap in one curve
# alone puts both sweeps on the same axis, so the two equal step curves above
# coincide and leave no margin, and that case catches it.
#
# Every value of the common grid lies between low and high, and high is the
# last u of the curve that ends first, so sample never meets a grid value past
# the last point of either curve. Letting its loop test one segment more, with
# segment <= last, changes nothing, and no case can catch it either.

# In q0_smaller the inverter driving qb ramps from 1.2 V at q = 400 mV to 0 at
# 500 mV, qb = 1.2 - 12 (q - 0.4), and the one driving q ramps from 1.2 V at
# qb = 600 mV to 0 at 700 mV, q = 1.2 - 12 (qb - 0.6). All breakpoints lie on
# the sweep grid, so the sampled curves are exact.
#
# Lobe of q = 0. The square with lower-left corner (0, 0.7) at the foot of the
# second ramp reaches the first ramp where 0.7 + s = 1.2 - 12 (s - 0.4), which
# gives 13 s = 5.3 and s = 407.692 mV. The corner (0.4, 1.2) of the first ramp
# allows only s = 0.4, and d is linear in u between these breakpoints.
#
# Lobe of q = 1. The square with lower-left corner (0.5, 0) at the foot of the
# first ramp reaches the second ramp where s = 0.6 + (1.2 - 0.5 - s) / 12, which
# gives 13 s = 7.9 and s = 607.692 mV. The corner (1.2, 0.6) allows only 0.6.
#
# q1_smaller swaps the inverters, which mirrors the plane about x = y and swaps
# the two lobes.
test snm_q0_lobe_smaller {lobe of q = 0 smaller than that of q = 1} -body {
    margins {*}[pair q0_smaller]
} -match within_microvolt -result [list [expr {5300.0 / 13}] [expr {7900.0 / 13}] [expr {5300.0 / 13}]]

test snm_q1_lobe_smaller {lobe of q = 1 smaller than that of q = 0} -body {
    margins {*}[pair q1_smaller]
} -match within_microvolt -result [list [expr {7900.0 / 13}] [expr {5300.0 / 13}] [expr {5300.0 / 13}]]

# The inverter driving qb reaches only 500 mV, so qb cannot hold a high level.
# The lobe of q = 1 keeps the corner (0.5, 0) of q0_smaller and its 607.692 mV.
test snm_monostable_cell {cell that can only hold q = 1} -body {
    margins {*}[pair monostable]
} -match within_microvolt -result [list 0.0 [expr {7900.0 / 13}] 0.0]

test snm_leading_and_trailing_blanks {tabs, spaces and blank lines at the end} -body {
    margins {*}[pair blanks]
} -match within_microvolt -result {595.000 595.000 595.000}

test snm_signoff_directory {curve files named by SIGNOFF_DIR} -setup {
    set ::env(SIGNOFF_DIR) [file join $cases ideal]
} -body {
    margins
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -match within_microvolt -result {595.000 595.000 595.000}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test snm_signoff_directory_unset {neither SIGNOFF_DIR nor file arguments} -setup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    refusal
} -result {snm.tcl: SIGNOFF_DIR is not set and no curve files are given}

test snm_one_argument {a single file argument} -body {
    refusal [case ideal hold_q.txt]
} -match glob -result {snm.tcl: usage is *}

test snm_missing_file {hold_qb.txt absent from the run folder} -setup {
    set ::env(SIGNOFF_DIR) [file join $cases missing]
} -body {
    refusal
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -match glob -result {snm.tcl: */missing/hold_qb.txt: no such file}

test snm_empty_file {hold_q.txt of zero bytes} -body {
    refusal {*}[pair empty]
} -match glob -result {snm.tcl: */empty/hold_q.txt: file is empty}

test snm_garbled_line {a word in place of a number} -body {
    refusal {*}[pair garbled]
} -match glob -result {snm.tcl: */garbled/hold_qb.txt line 101: field 'error' is not a number}

test snm_three_fields {a line with three fields} -body {
    refusal {*}[pair three_fields]
} -match glob -result {snm.tcl: */three_fields/hold_q.txt line 50: 3 fields, expected 2 numbers}

test snm_short_file {a curve of two points} -body {
    refusal {*}[pair short]
} -match glob -result {snm.tcl: */short/hold_qb.txt: 2 points, at least 3 needed}

test snm_non_monotonic_sweep {sweep column falls between two lines} -body {
    refusal {*}[pair non_monotonic]
} -match glob -result {snm.tcl: */non_monotonic/hold_q.txt line 81: sweep value * does not increase}

test snm_folded_curve {response glitch turns the curve back in u} -body {
    refusal {*}[pair folded]
} -match glob -result {snm.tcl: */folded/hold_q.txt line 30: u = * is not strictly monotonic*}

test snm_not_finite {nan in the response column} -body {
    refusal {*}[pair not_finite]
} -match glob -result {snm.tcl: */not_finite/hold_q.txt line 120: value nan is not finite}

test snm_no_overlap {curves with disjoint u ranges} -body {
    refusal {*}[pair no_overlap]
} -match glob -result {snm.tcl: */no_overlap/hold_q.txt and */no_overlap/hold_qb.txt: the curves do not overlap in u}

cleanupTests
