# ------------------------------------------------------------------------------
# make_cases.tcl : curve files for the hold noise margin tests
# ------------------------------------------------------------------------------

# Every *.txt below this folder is written by this script and committed with it.
# The files carry no header because ngspice wrdata writes none, so rerun
# tclsh tests/cases/snm/make_cases.tcl after a change here instead of editing them.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] case_files.tcl]

set vdd  1200
set step 5

# ------------------------------------------------------------------------------
# Inverters in mV
# ------------------------------------------------------------------------------

# Put the point at exactly VDD/2 on the middle of the step so both lobes match.
proc step_inverter {input} {
    set half [expr {$::vdd / 2}]
    if {$input < $half} {
        return $::vdd
    }
    if {$input == $half} {
        return $half
    }
    return 0
}

proc ramp_inverter {high start stop input} {
    if {$input <= $start} {
        return $high
    }
    if {$input >= $stop} {
        return 0
    }
    return [expr {$high * ($stop - $input) / ($stop - $start)}]
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc volts {millivolts} {
    return [format "% .8e" [expr {$millivolts / 1000.0}]]
}

proc sweep_lines {inverter {stop ""}} {
    if {$stop eq ""} {
        set stop $::vdd
    }
    set lines {}
    for {set input 0} {$input <= $stop} {incr input $::step} {
        lappend lines "[volts $input] [volts [{*}$inverter $input]]"
    }
    return $lines
}


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

set step_curve  [sweep_lines step_inverter]
set early_curve [sweep_lines {ramp_inverter 1200 400 500}]
set late_curve  [sweep_lines {ramp_inverter 1200 600 700}]
set weak_curve  [sweep_lines {ramp_inverter  500 400 500}]

write_case $here ideal        hold_q.txt  $step_curve
write_case $here ideal        hold_qb.txt $step_curve
write_case $here q0_smaller   hold_q.txt  $early_curve
write_case $here q0_smaller   hold_qb.txt $late_curve
write_case $here q1_smaller   hold_q.txt  $late_curve
write_case $here q1_smaller   hold_qb.txt $early_curve
write_case $here monostable   hold_q.txt  $weak_curve
write_case $here monostable   hold_qb.txt $late_curve

set spaced {}
foreach line $step_curve {
    lassign $line sweep response
    lappend spaced "   $sweep\t  $response  "
}
write_case $here blanks       hold_q.txt  $spaced
write_case $here blanks       hold_qb.txt [concat $spaced [list "" "  "]]

write_case $here missing      hold_q.txt  $step_curve

write_case $here empty        hold_q.txt  {}
write_case $here empty        hold_qb.txt $step_curve

write_case $here garbled      hold_q.txt  $step_curve
write_case $here garbled      hold_qb.txt [lreplace $step_curve 100 100 "[volts 500] error"]

write_case $here three_fields hold_q.txt  [lreplace $step_curve 49 49 "[lindex $step_curve 49] [volts 0]"]
write_case $here three_fields hold_qb.txt $step_curve

write_case $here short        hold_q.txt  $step_curve
write_case $here short        hold_qb.txt [lrange $step_curve 0 1]

# Lines 80 and 81 swapped
write_case $here non_monotonic hold_q.txt  [lreplace $step_curve 79 80 \
                                         [lindex $step_curve 80] [lindex $step_curve 79]]
write_case $here non_monotonic hold_qb.txt $step_curve

# Glitch of 100 mV at line 30
write_case $here folded       hold_q.txt  [lreplace $step_curve 29 29 "[volts 145] [volts 1300]"]
write_case $here folded       hold_qb.txt $step_curve

write_case $here not_finite   hold_q.txt  [lreplace $step_curve 119 119 "[volts 595] nan"]
write_case $here not_finite   hold_qb.txt $step_curve

set low_corner {}
for {set input 200} {$input <= 300} {incr input $step} {
    lappend low_corner "[volts $input] [volts 0]"
}
write_case $here no_overlap   hold_q.txt  $low_corner
write_case $here no_overlap   hold_qb.txt [sweep_lines {ramp_inverter 0 0 0} 100]
