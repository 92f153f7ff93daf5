# ------------------------------------------------------------------------------
# write_pulse.test : transient writes either side of the write margin
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

# The result files come from tests/cases/write_pulse/make_cases.tcl.
set root    [file dirname [file dirname [file normalize [info script]]]]
set script  [file join $root benches write_pulse.tcl]
set cases   [file join $root tests cases write_pulse]
set scratch [file join $root build tests write_pulse]
source [file join $root benches variants.tcl]

file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc case {name} {
    return [file join $::cases $name write_pulse.txt]
}

# Status, stdout and stderr
proc run_pulse {args} {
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

# Printed flags of the q and qb sides
proc outcome {args} {
    lassign [run_pulse {*}$args] status output errors
    if {$status != 0 || $errors ne ""} {
        return "exit status $status, $errors"
    }
    set lines [split $output "\n"]
    if {[llength $lines] != 2} {
        return "[llength $lines] lines printed"
    }
    set values {}
    foreach line $lines name {flipped_q flipped_qb} {
        if {![regexp "^$name = (\[01\])\$" $line -> value]} {
            return "unexpected line '$line'"
        }
        lappend values $value
    }
    return $values
}

# Message of a refused run
proc refusal {args} {
    lassign [run_pulse {*}$args] status output errors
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

test pulse_held_both {both sides at +1.08 V} -body {
    outcome [case held_both]
} -result {0 0}

test pulse_flipped_both {both sides at -1.08 V} -body {
    outcome [case flipped_both]
} -result {1 1}

test pulse_q_flipped {q side flipped, qb side held} -body {
    outcome [case q_flipped]
} -result {1 0}

test pulse_qb_flipped {q side held, qb side flipped} -body {
    outcome [case qb_flipped]
} -result {0 1}

# The decision lies at 90 % of the 1.2 V supply, 1.08 V either way.
test pulse_inside_decision {held at +1.0801 V and flipped at -1.0801 V} -body {
    outcome [case inside_decision]
} -result {0 1}

test pulse_signoff_directory {result file named by SIGNOFF_DIR} -setup {
    set ::env(SIGNOFF_DIR) [file join $cases q_flipped]
} -body {
    outcome
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result {1 0}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

test pulse_held_short {held side at +1.0799 V} -body {
    refusal [case held_short]
} -match glob -result {write_pulse.tcl: */held_short/write_pulse.txt: held_q of 1.0799 V is neither held nor flipped at a supply of 1.2 V}

test pulse_flipped_short {flipped side at -1.0799 V} -body {
    refusal [case flipped_short]
} -match glob -result {write_pulse.tcl: */flipped_short/write_pulse.txt: held_qb of -1.0799 V is neither held nor flipped at a supply of 1.2 V}

test pulse_zero_supply {supply of 0 V} -body {
    refusal [case zero_supply]
} -match glob -result {write_pulse.tcl: */zero_supply/write_pulse.txt: supply 0.0 V is not positive}

test pulse_missing_line {no held_qb line} -body {
    refusal [case missing_line]
} -match glob -result {write_pulse.tcl: */missing_line/write_pulse.txt: no value of held_qb}

test pulse_garbled_line {a letter O in a number} -body {
    refusal [case garbled]
} -match glob -result {write_pulse.tcl: */garbled/write_pulse.txt line 2: field '1.O8e+00' is not a number}

test pulse_not_finite {nan as held_qb} -body {
    refusal [case not_finite]
} -match glob -result {write_pulse.tcl: */not_finite/write_pulse.txt line 3: value nan is not finite}

test pulse_empty_file {write_pulse.txt of zero bytes} -body {
    refusal [case empty]
} -match glob -result {write_pulse.tcl: */empty/write_pulse.txt: file is empty}

test pulse_missing_file {no write_pulse.txt in the run folder} -setup {
    set ::env(SIGNOFF_DIR) $cases
} -body {
    refusal
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -match glob -result {write_pulse.tcl: */cases/write_pulse/write_pulse.txt: no such file}

test pulse_signoff_directory_unset {neither SIGNOFF_DIR nor a file argument} -setup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    refusal
} -result {write_pulse.tcl: SIGNOFF_DIR is not set and no result file is given}

# ------------------------------------------------------------------------------
# Simulation either side of the write margin
# ------------------------------------------------------------------------------

set config     signoff/sram8t_second.toml
set conditions {--corner ss --at vdd=1.08 --at temp=-40 --samples 0}
set offset     10.0

# Write margins in mV, then one pulse run for each pair of bitline levels
# 10 mV under and over them, as a list of wbl level, wblb level, flipped_q and
# flipped_qb, all printed
proc pulse_runs {} {
    global config conditions offset root
    if {[info exists ::pulse_runs]} {
        return $::pulse_runs
    }
    set summary [variant_benches $root $config write \
                     [concat $conditions --out build/tests/write_pulse/margin]]
    set where "write ss temp=-40.0 vdd=1.08"
    foreach name {wm_q wm_qb} {
        if {![dict exists $summary $where $name]} {
            error "signoff sim printed no $name at $where"
        }
        set $name [dict get $summary $where $name]
    }
    puts "write bench at ss, 1.08 V, -40 C, wm_q $wm_q mV, wm_qb $wm_qb mV"

    set levels {}
    foreach side {q qb} bitline {wbl wblb} {
        set margin [set wm_$side]
        set under  [format %.6f [expr {($margin - $offset) / 1000.0}]]
        set over   [format %.6f [expr {($margin + $offset) / 1000.0}]]
        lappend levels --at ${bitline}_level=$under,$over
    }
    set summary [variant_benches $root $config write_pulse \
                     [concat $conditions $levels --out build/tests/write_pulse/pulse]]
    set runs {}
    dict for {where figures} $summary {
        if {![regexp {^write_pulse ss temp=-40.0 vdd=1.08 wbl_level=(\S+) wblb_level=(\S+)$} \
                $where -> wbl wblb]} {
            error "unexpected summary line of $where"
        }
        set levels_mv [list [expr {1000.0 * $wbl}] [expr {1000.0 * $wblb}]]
        lappend runs [concat $levels_mv [dict get $figures flipped_q] [dict get $figures flipped_qb]]
        puts [format "write_pulse at wbl %.3f mV, wblb %.3f mV, flipped_q %d, flipped_qb %d" \
                  {*}[lindex $runs end]]
    }
    if {[llength $runs] != 4} {
        error "[llength $runs] pulse runs, expected 4"
    }
    set ::pulse_runs [list $wm_q $wm_qb $runs]
    return $::pulse_runs
}

# Runs whose side at the given offset from its margin did not end as expected
proc wrong_outcomes {sense expected} {
    lassign [pulse_runs] wm_q wm_qb runs
    set wrong {}
    foreach run $runs {
        lassign $run wbl wblb flipped_q flipped_qb
        foreach side {q qb} level [list $wbl $wblb] flipped [list $flipped_q $flipped_qb] {
            set difference [expr {$level - [set wm_$side]}]
            if {($sense eq "under" && $difference < 0) || ($sense eq "over" && $difference > 0)} {
                if {$flipped != $expected} {
                    lappend wrong "side $side at $level mV gave flipped_$side $flipped"
                }
            }
        }
    }
    return $wrong
}

test pulse_flips_under_margin {each side 10 mV under its write margin flips} -body {
    wrong_outcomes under 1
} -result {}

test pulse_holds_over_margin {each side 10 mV over its write margin holds} -body {
    wrong_outcomes over 0
} -result {}

cleanupTests
