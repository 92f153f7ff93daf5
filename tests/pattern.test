# ------------------------------------------------------------------------------
# pattern.test : read-back errors and read time of the array
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

# The tables come from tests/cases/pattern/make_cases.tcl.
set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches pattern.tcl]
set cases  [file join $root tests cases pattern]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Status, stdout and stderr
proc run_pattern {args} {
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

proc case {name} {
    return [list [file join $::cases $name pattern.txt] [file join $::cases $name pattern_reads.txt]]
}

# Printed figures, then the bits judged wrong
proc outcome {name} {
    lassign [run_pattern {*}[case $name]] status output errors
    if {$status != 0} {
        return "exit status $status, $errors"
    }
    set figures {}
    foreach line [split $output "\n"] {
        if {![regexp {^(errors|tread) = (\S+)$} $line -> figure value]} {
            return "unexpected line '$line'"
        }
        lappend figures $figure $value
    }
    set wrong {}
    foreach line [split $errors "\n"] {
        if {[regexp {^pattern.tcl: (row \d+ column \d+) at [0-9.]+ ns, (.*)$} $line -> bit reason]} {
            lappend wrong "$bit: $reason"
        } elseif {$line ne ""} {
            return "unexpected message '$line'"
        }
    }
    return [concat $figures $wrong]
}

# Message of a refused run
proc refusal {args} {
    lassign [run_pattern {*}$args] status output errors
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
# Outcomes
# ------------------------------------------------------------------------------

test pattern_clean {every bit read back, each discharge 0.2 ns after its wordline} -body {
    outcome clean
} -result {errors 0 tread 0.2000}

test pattern_slower_first {the slower read of 0.3 ns comes first} -body {
    outcome slower_first
} -result {errors 0 tread 0.3000}

test pattern_slower_second {the slower read of 0.3 ns comes second} -body {
    outcome slower_second
} -result {errors 0 tread 0.3000}

test pattern_flipped_one {one written 1 read as 0} -body {
    outcome flipped_one
} -result {errors 1 tread 0.2000 {row 1 column 0: read 0 where 1 was written}}

test pattern_flipped_zero {one written 0 read as 1} -body {
    outcome flipped_zero
} -result {errors 1 tread 0.2000 {row 0 column 0: read 1 where 0 was written}}

test pattern_strobe_before {strobe before the sense output leaves its precharged level} -body {
    outcome strobe_before
} -result {errors 1 tread 0.2000 {row 0 column 0: read 1 where 0 was written}}

test pattern_strobe_within {strobe half way up the sense output} -body {
    outcome strobe_within
} -result {errors 1 tread 0.2000 {row 0 column 0: sense0 at 0.6000 V has not settled}}

test pattern_no_wordline {a read whose wordline never rises} -body {
    outcome no_wordline
} -result {errors 2 tread 0.2000 {row 1 column 0: rwl1 did not rise before the strobe} {row 1 column 1: rwl1 did not rise before the strobe}}

test pattern_not_precharged {a sense output still high from the read before} -body {
    outcome not_precharged
} -result {errors 1 tread 0.2000 {row 1 column 0: sense0 was at 1.2000 V when the read began}}

test pattern_sense_early {a sense output crossing 0.03 ns before its wordline} -body {
    outcome sense_early
} -result {errors 1 tread 0.2000 {row 0 column 0: sense0 rose before rwl0}}

test pattern_all_ones {no bit discharges, so no read time} -body {
    outcome all_ones
} -result {errors 0}

# Settled means within 10 % of a rail, 0.12 and 1.08 V at 1.2 V.
test pattern_low_inside {a read 1 at 0.1199 V} -body {
    outcome low_inside
} -result {errors 0 tread 0.2000}

test pattern_low_outside {a read 1 at 0.1201 V} -body {
    outcome low_outside
} -result {errors 1 tread 0.2000 {row 0 column 1: sense1 at 0.1201 V has not settled}}

# The ramp to 1.0801 V crosses 0.6 V at 0.6/1.0801 of its 0.1 ns, 0.0056 ns
# later than a ramp to 1.2 V.
test pattern_high_inside {a read 0 at 1.0801 V} -body {
    outcome high_inside
} -result {errors 0 tread 0.2056}

test pattern_high_outside {a read 0 at 1.0799 V} -body {
    outcome high_outside
} -result {errors 1 tread 0.2000 {row 0 column 0: sense0 at 1.0799 V has not settled}}

test pattern_signoff_directory {tables found through SIGNOFF_DIR} -setup {
    set ::env(SIGNOFF_DIR) [file join $cases flipped_zero]
} -body {
    lassign [run_pattern] status output
    list $status $output
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result {0 {errors = 1
tread = 0.2000}}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test pattern_two_enables {two read enables high at one strobe} -body {
    refusal {*}[case two_enables]
} -match glob -result {pattern.tcl: */two_enables/pattern.txt: 2 read enables high at the strobe at 8.325 ns, expected 1}

test pattern_data_between {a data input at half the supply when its write ends} -body {
    refusal {*}[case data_between]
} -match glob -result {pattern.tcl: */data_between/pattern.txt: din0 is at 0.6 V at 4.525 ns, neither 0 nor 1}

test pattern_read_unwritten {a row read before any write of it} -body {
    refusal {*}[case read_unwritten]
} -match glob -result {pattern.tcl: */read_unwritten/pattern.txt: row 1 is read at 6.325 ns before any write of it}

test pattern_reads_short {three reads planned and two strobes in the table} -body {
    refusal {*}[case reads_short]
} -match glob -result {pattern.tcl: */reads_short/pattern.txt: 2 strobes, the deck planned 3}

test pattern_empty {pattern.txt of zero bytes} -body {
    refusal {*}[case empty]
} -match glob -result {pattern.tcl: */empty/pattern.txt: file is empty}

test pattern_header_only {a header and no time point} -body {
    refusal {*}[case header_only]
} -match glob -result {pattern.tcl: */header_only/pattern.txt: 0 time points, at least 2 needed}

test pattern_no_time {a header without time} -body {
    refusal {*}[case no_time]
} -match glob -result {pattern.tcl: */no_time/pattern.txt line 1: the header does not start with time}

test pattern_twice_named {sense0 named twice} -body {
    refusal {*}[case twice_named]
} -match glob -result {pattern.tcl: */twice_named/pattern.txt line 1: column sense0 is named twice}

test pattern_garbled {a letter O in a number} -body {
    refusal {*}[case garbled]
} -match glob -result {pattern.tcl: */garbled/pattern.txt line 6: field '1.30000000O-09' is not a number}

test pattern_not_finite {nan as a sense output} -body {
    refusal {*}[case not_finite]
} -match glob -result {pattern.tcl: */not_finite/pattern.txt line 6: value nan is not finite}

test pattern_short_line {a line with one field missing} -body {
    refusal {*}[case short_line]
} -match glob -result {pattern.tcl: */short_line/pattern.txt line 6: 12 fields, expected 13}

test pattern_time_back {two time points exchanged} -body {
    refusal {*}[case time_back]
} -match glob -result {pattern.tcl: */time_back/pattern.txt line 7: time 1.30000000e-09 does not increase}

test pattern_zero_supply {supply of 0 V} -body {
    refusal {*}[case zero_supply]
} -match glob -result {pattern.tcl: */zero_supply/pattern.txt: supply 0.0 V is not positive}

test pattern_no_sense1 {no column sense1} -body {
    refusal {*}[case no_sense1]
} -match glob -result {pattern.tcl: */no_sense1/pattern.txt: 1 sense columns for 2 data inputs}

test pattern_no_rwl1 {no column rwl1} -body {
    refusal {*}[case no_rwl1]
} -match glob -result {pattern.tcl: */no_rwl1/pattern.txt: 1 rwl columns for 2 rows}

test pattern_no_strobe {no column strobe} -body {
    refusal {*}[case no_strobe]
} -match glob -result {pattern.tcl: */no_strobe/pattern.txt: no column strobe}

test pattern_no_enables {no write enable columns} -body {
    refusal {*}[case no_enables]
} -match glob -result {pattern.tcl: */no_enables/pattern.txt: no columns we0 and din0}

test pattern_no_reads_file {no pattern_reads.txt beside the table} -body {
    refusal {*}[case no_reads_file]
} -match glob -result {pattern.tcl: */no_reads_file/pattern_reads.txt: no such file}

test pattern_reads_fraction {2.5 reads planned} -body {
    refusal {*}[case reads_fraction]
} -match glob -result {pattern.tcl: */reads_fraction/pattern_reads.txt: reads of 2.5 is not a whole number above 0}

test pattern_missing_table {no pattern.txt in the run folder} -setup {
    set ::env(SIGNOFF_DIR) $cases
} -body {
    refusal
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -match glob -result {pattern.tcl: */cases/pattern/pattern.txt: no such file}

test pattern_signoff_directory_unset {neither SIGNOFF_DIR nor file arguments} -setup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    refusal
} -result {pattern.tcl: SIGNOFF_DIR is not set and no waveform table is given}

test pattern_one_argument {a table without its reads file} -body {
    refusal [lindex [case clean] 0]
} -result {pattern.tcl: usage is tclsh benches/pattern.tcl ?pattern.txt pattern_reads.txt?}

cleanupTests
