# ------------------------------------------------------------------------------
# write_margin.test : write margin script on generated sweep files
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

# The sweep files come from tests/cases/write/make_cases.tcl.
set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches write_margin.tcl]
set cases  [file join $root tests cases write]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc case {name file} {
    return [file join $::cases $name $file]
}

proc pair {name} {
    return [list [case $name write_q.txt] [case $name write_qb.txt]]
}

# Status, stdout and stderr
proc run_write {args} {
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

# Printed margins in mV, then kept
proc margins {args} {
    lassign [run_write {*}$args] status output errors
    if {$status != 0 || $errors ne ""} {
        return "exit status $status, $errors"
    }
    set lines [split $output "\n"]
    set names {wm_q wm_qb wm}
    if {[llength $lines] != 4} {
        return "[llength $lines] lines printed"
    }
    set values {}
    foreach line [lrange $lines 0 2] name $names {
        if {![regexp "^$name = (-?\[0-9\]+\\.\[0-9\]+)\$" $line -> value]} {
            return "unexpected line '$line'"
        }
        lappend values $value
    }
    if {![regexp {^kept = ([01])$} [lindex $lines 3] -> kept]} {
        return "unexpected line '[lindex $lines 3]'"
    }
    lappend values $kept
    return $values
}

# Message of a refused run
proc refusal {args} {
    lassign [run_write {*}$args] status output errors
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

# Margins within 0.1 uV and kept exact
proc within_tenth_microvolt {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want [lrange $expected 0 end-1] got [lrange $actual 0 end-1] {
        if {![string is double -strict $got] || abs($got - $want) > 0.0001} {
            return 0
        }
    }
    return [expr {[lindex $actual end] eq [lindex $expected end]}]
}
customMatch within_tenth_microvolt within_tenth_microvolt

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

# d = 2 (v - 0.300) is exactly 0 at the sweep point v = 300 mV. The script
# interpolates between 301 mV (d = 2 mV) and 300 mV (d = 0), which lands on
# 300 mV itself. Both sides give 300.000 mV.
test write_margin_zero_on_sweep_point {held difference zero on a sweep point} -body {
    margins {*}[pair on_grid]
} -match within_tenth_microvolt -result {300.000 300.000 300.000 1}

# d = v - 0.3137 is +0.3 mV at 314 mV and -0.7 mV at 313 mV, so the crossing
# is 314 - 1 * 0.3 / (0.3 + 0.7) = 313.700 mV on both sides.
test write_margin_zero_between_sweep_points {interpolated crossing} -body {
    margins {*}[pair between_points]
} -match within_tenth_microvolt -result {313.700 313.700 313.700 1}

# d = v - 0.2875 is +0.5 mV at 288 mV and -0.5 mV at 287 mV, which gives
# 287.500 mV. The other side is d = 2 (v - 0.300) at 300.000 mV.
test write_margin_unequal_sides_q_smaller {q side flips at the lower bitline} -body {
    margins {*}[pair q_smaller]
} -match within_tenth_microvolt -result {287.500 300.000 287.500 1}

test write_margin_unequal_sides_qb_smaller {qb side flips at the lower bitline} -body {
    margins {*}[pair qb_smaller]
} -match within_tenth_microvolt -result {300.000 287.500 287.500 1}

# The q side holds d = -1.15 V over the whole sweep, so it lost its value with
# both bitlines at VDD and scores 0. The qb side keeps its 300.000 mV.
test write_margin_side_lost_at_first_point {q side already flipped at the first point} -body {
    margins {*}[pair lost_at_start]
} -match within_tenth_microvolt -result {0.000 300.000 0.000 0}

# The qb side starts at d = -1 uV and then follows d = 2 (v - 0.300). Any
# difference not above zero at the first point counts as lost, so it scores 0.
test write_margin_lost_by_one_microvolt {qb side at -1 uV on the first point} -body {
    margins {*}[pair lost_by_microvolt]
} -match within_tenth_microvolt -result {300.000 0.000 0.000 0}

test write_margin_lost_at_zero {qb side at exactly 0 V on the first point} -body {
    margins {*}[pair lost_at_zero]
} -match within_tenth_microvolt -result {300.000 0.000 0.000 0}

test write_margin_kept_by_one_microvolt {qb side at +1 uV on the first point} -body {
    margins {*}[pair kept_by_microvolt]
} -match within_tenth_microvolt -result {300.000 300.000 300.000 1}

# d = (v + 1.2) / 2 on the qb side falls only to 600 mV at the end of the sweep.
test write_margin_side_never_flips {qb side not written over the sweep} -body {
    margins {*}[pair never_flips]
} -match within_tenth_microvolt -result {300.000 0.000 0.000 1}

# Each side falls as a tanh of (v - c) / w, from +1.10 V to -1.20 V with
# c = 346.8 mV and w = 8 mV on the q side, and from +1.12 V to -1.19 V with
# c = 355.3 mV and w = 11 mV on the qb side. The crossings from the points in
# the files are
#   q   348 - 0.121217789 / (0.121217789 + 0.0212559881)  = 347.149192 mV
#   qb  356 - 0.0384009456 / (0.0384009456 + 0.0664921924) = 355.633904 mV
# against the zeros of the tanh curves at 347.148 and 355.633 mV. The script
# prints 1 uV steps, so the expected values are these crossings rounded.
test write_margin_realistic_cell {smooth flip near 350 mV on both sides} -body {
    margins {*}[pair realistic]
} -match within_tenth_microvolt -result {347.149 355.634 347.149 1}

test write_margin_signoff_directory {sweep files named by SIGNOFF_DIR} -setup {
    set ::env(SIGNOFF_DIR) [file join $cases between_points]
} -body {
    margins
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -match within_tenth_microvolt -result {313.700 313.700 313.700 1}

# ------------------------------------------------------------------------------
# Supply check
# ------------------------------------------------------------------------------

test write_margin_sweep_starts_at_vdd {SIGNOFF_VDD of 1.2 V} -setup {
    set ::env(SIGNOFF_VDD) 1.2
} -body {
    margins {*}[pair on_grid]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -match within_tenth_microvolt -result {300.000 300.000 300.000 1}

test write_margin_sweep_within_microvolt_of_vdd {SIGNOFF_VDD 0.9 uV above the first point} -setup {
    set ::env(SIGNOFF_VDD) 1.2000009
} -body {
    margins {*}[pair on_grid]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -match within_tenth_microvolt -result {300.000 300.000 300.000 1}

test write_margin_sweep_past_microvolt_of_vdd {SIGNOFF_VDD 1.1 uV above the first point} -setup {
    set ::env(SIGNOFF_VDD) 1.2000011
} -body {
    refusal {*}[pair on_grid]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -match glob -result {write_margin.tcl: */on_grid/write_q.txt: the sweep starts at 1.2 V, not at VDD}

# Near 1.2 V no two doubles differ by exactly the double 1e-6, so this sweep
# starts at 1 uV against a SIGNOFF_VDD of 0, right on the tolerance. Both sides
# hold 600 mV over the sweep and score 0.
test write_margin_sweep_at_microvolt_of_vdd {first point exactly 1 uV above SIGNOFF_VDD} -setup {
    set ::env(SIGNOFF_VDD) 0
} -body {
    margins {*}[pair microvolt_start]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -match within_tenth_microvolt -result {0.000 0.000 0.000 1}

test write_margin_garbled_supply {SIGNOFF_VDD that is not a number} -setup {
    set ::env(SIGNOFF_VDD) abc
} -body {
    refusal {*}[pair on_grid]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -result {write_margin.tcl: SIGNOFF_VDD: field 'abc' is not a number}

test write_margin_sweep_not_at_vdd {SIGNOFF_VDD of 1.08 V against a 1.2 V sweep} -setup {
    set ::env(SIGNOFF_VDD) 1.08
} -body {
    refusal {*}[pair on_grid]
} -cleanup {
    unset ::env(SIGNOFF_VDD)
} -match glob -result {write_margin.tcl: */on_grid/write_q.txt: the sweep starts at 1.2 V, not at VDD}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test write_margin_signoff_directory_unset {neither SIGNOFF_DIR nor file arguments} -setup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    refusal
} -result {write_margin.tcl: SIGNOFF_DIR is not set and no sweep files are given}

test write_margin_one_argument {a single file argument} -body {
    refusal [case on_grid write_q.txt]
} -match glob -result {write_margin.tcl: usage is *}

test write_margin_missing_file {write_qb.txt absent from the run folder} -setup {
    set ::env(SIGNOFF_DIR) [file join $cases missing]
} -body {
    refusal
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -match glob -result {write_margin.tcl: */missing/write_qb.txt: no such file}

test write_margin_empty_file {write_q.txt of zero bytes} -body {
    refusal {*}[pair empty]
} -match glob -result {write_margin.tcl: */empty/write_q.txt: file is empty}

test write_margin_garbled_line {a word in place of a number} -body {
    refusal {*}[pair garbled]
} -match glob -result {write_margin.tcl: */garbled/write_qb.txt line 101: field 'error' is not a number}

test write_margin_three_fields {a line with three fields} -body {
    refusal {*}[pair three_fields]
} -match glob -result {write_margin.tcl: */three_fields/write_q.txt line 50: 3 fields, expected 2 numbers}

test write_margin_increasing_sweep {bitline swept from 0 up to VDD} -body {
    refusal {*}[pair increasing]
} -match glob -result {write_margin.tcl: */increasing/write_q.txt line 2: sweep value 1.00000000e-03 does not decrease}

test write_margin_repeated_sweep_value {the same bitline on lines 50 and 51} -body {
    refusal {*}[pair repeated]
} -match glob -result {write_margin.tcl: */repeated/write_q.txt line 51: sweep value 1.15100000e+00 does not decrease}

test write_margin_short_file {a sweep of two points} -body {
    refusal {*}[pair short]
} -match glob -result {write_margin.tcl: */short/write_qb.txt: 2 points, at least 3 needed}

test write_margin_not_finite {nan in the held difference} -body {
    refusal {*}[pair not_finite]
} -match glob -result {write_margin.tcl: */not_finite/write_q.txt line 120: value nan is not finite}

cleanupTests
