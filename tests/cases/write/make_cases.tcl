# ------------------------------------------------------------------------------
# make_cases.tcl : sweep files for the write margin tests
# ------------------------------------------------------------------------------

# Every *.txt below this folder is written by this script and committed with it.
# The files carry no header because ngspice wrdata writes none, so rerun
# tclsh tests/cases/write/make_cases.tcl after a change here instead of editing them.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] case_files.tcl]

set vdd 1200

# ------------------------------------------------------------------------------
# Held differences in V against the bitline in mV
# ------------------------------------------------------------------------------

# Give the zero in tenths of a mV so that every printed point is exact.
proc linear {slope zero bitline} {
    return [expr {$slope * (10 * $bitline - $zero) / 10000.0}]
}

proc constant {value bitline} {
    return $value
}

# Smooth flip of a real cell
proc flip {high low midpoint width bitline} {
    set middle [expr {($high + $low) / 2.0}]
    set half   [expr {($high - $low) / 2.0}]
    return [expr {$middle + $half * tanh(($bitline / 1000.0 - $midpoint) / $width)}]
}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc volts {value} {
    return [format "% .8e" $value]
}

# Trailing space as ngspice wrdata writes it
proc point {bitline difference} {
    return "[volts [expr {$bitline / 1000.0}]] [volts $difference] "
}

proc sweep_lines {side} {
    set lines {}
    for {set bitline $::vdd} {$bitline >= 0} {incr bitline -1} {
        lappend lines [point $bitline [{*}$side $bitline]]
    }
    return $lines
}


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

set at_300      [sweep_lines {linear 2 3000}]
set at_313_7    [sweep_lines {linear 1 3137}]
set at_287_5    [sweep_lines {linear 1 2875}]
set already_low [sweep_lines {constant -1.15}]
set strong      [sweep_lines {linear 0.5 -12000}]
set real_q      [sweep_lines {flip 1.10 -1.20 0.3468 0.008}]
set real_qb     [sweep_lines {flip 1.12 -1.19 0.3553 0.011}]

write_case $here on_grid           write_q.txt  $at_300
write_case $here on_grid           write_qb.txt $at_300
write_case $here between_points    write_q.txt  $at_313_7
write_case $here between_points    write_qb.txt $at_313_7
write_case $here q_smaller         write_q.txt  $at_287_5
write_case $here q_smaller         write_qb.txt $at_300
write_case $here qb_smaller        write_q.txt  $at_300
write_case $here qb_smaller        write_qb.txt $at_287_5
write_case $here lost_at_start     write_q.txt  $already_low
write_case $here lost_at_start     write_qb.txt $at_300
write_case $here lost_by_microvolt write_q.txt  $at_300
write_case $here lost_by_microvolt write_qb.txt [lreplace $at_300 0 0 [point $vdd -1e-6]]
write_case $here kept_by_microvolt write_q.txt  $at_300
write_case $here kept_by_microvolt write_qb.txt [lreplace $at_300 0 0 [point $vdd 1e-6]]
write_case $here lost_at_zero      write_q.txt  $at_300
write_case $here lost_at_zero      write_qb.txt [lreplace $at_300 0 0 [point $vdd 0.0]]
write_case $here never_flips       write_q.txt  $at_300
write_case $here never_flips       write_qb.txt $strong
write_case $here realistic         write_q.txt  $real_q
write_case $here realistic         write_qb.txt $real_qb

# Start 1 uV above a supply of 0 V, where 1e-6 is a difference of two doubles
set from_microvolt [list [point 0.001 0.6] [point 0 0.6] [point -0.001 0.6]]
write_case $here microvolt_start   write_q.txt  $from_microvolt
write_case $here microvolt_start   write_qb.txt $from_microvolt

write_case $here missing           write_q.txt  $at_300

write_case $here empty             write_q.txt  {}
write_case $here empty             write_qb.txt $at_300

write_case $here garbled           write_q.txt  $at_300
write_case $here garbled           write_qb.txt [lreplace $at_300 100 100 "[volts 1.1] error "]

write_case $here three_fields      write_q.txt  [lreplace $at_300 49 49 "[lindex $at_300 49][volts 0] "]
write_case $here three_fields      write_qb.txt $at_300

write_case $here increasing        write_q.txt  [lreverse $at_300]
write_case $here increasing        write_qb.txt $at_300

# Line 50 repeated as line 51
write_case $here repeated          write_q.txt  [linsert $at_300 50 [lindex $at_300 49]]
write_case $here repeated          write_qb.txt $at_300

write_case $here short             write_q.txt  $at_300
write_case $here short             write_qb.txt [lrange $at_300 0 1]

write_case $here not_finite        write_q.txt  [lreplace $at_300 119 119 "[volts 1.081] nan "]
write_case $here not_finite        write_qb.txt $at_300
