# ------------------------------------------------------------------------------
# make_cases.tcl : result files for the write pulse tests
# ------------------------------------------------------------------------------

# Every write_pulse.txt below this folder is written by this script and
# committed with it. The files carry no header because ngspice print writes
# none, so rerun tclsh tests/cases/write_pulse/make_cases.tcl after a change
# here instead of editing them.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] case_files.tcl]

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc figure {name value} {
    return [format "%s = %.10e" $name $value]
}

# Supply and held difference of each side in V
proc result {supply held_q held_qb} {
    return [list [figure supply $supply] [figure held_q $held_q] [figure held_qb $held_qb]]
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

set held 1.0799999705

write_case $here held_both       write_pulse.txt [result 1.08 $held $held]
write_case $here flipped_both    write_pulse.txt [result 1.08 -$held -$held]
write_case $here q_flipped       write_pulse.txt [result 1.08 -$held $held]
write_case $here qb_flipped      write_pulse.txt [result 1.08 $held -$held]

# 90 % of a 1.2 V supply is 1.08 V, and each case lies 0.1 mV from it.
write_case $here inside_decision write_pulse.txt [result 1.2 1.0801 -1.0801]
write_case $here held_short      write_pulse.txt [result 1.2 1.0799 -1.0801]
write_case $here flipped_short   write_pulse.txt [result 1.2 1.0801 -1.0799]

write_case $here zero_supply     write_pulse.txt [result 0.0 $held $held]
write_case $here missing_line    write_pulse.txt [lrange [result 1.08 $held $held] 0 1]
write_case $here garbled         write_pulse.txt [lreplace [result 1.08 $held $held] 1 1 "held_q = 1.O8e+00"]
write_case $here not_finite      write_pulse.txt [lreplace [result 1.08 $held $held] 2 2 "held_qb = nan"]
write_case $here empty           write_pulse.txt {}
