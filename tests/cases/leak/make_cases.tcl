# ------------------------------------------------------------------------------
# make_cases.tcl : leakage files for the leakage tests
# ------------------------------------------------------------------------------

# Every leak_sides.txt below this folder is written by this script and committed
# with it. The files carry no header because ngspice print writes none, so rerun
# tclsh tests/cases/leak/make_cases.tcl after a change here instead of editing them.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] case_files.tcl]

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

proc figure {name value} {
    return [format "%s = %.10e" $name $value]
}

# Leakage in pA and held difference in V for each stored value
proc sides {ileak_q0 held_q0 ileak_q1 held_q1} {
    return [list [figure ileak_q0 $ileak_q0] [figure held_q0 $held_q0] \
                 [figure ileak_q1 $ileak_q1] [figure held_q1 $held_q1]]
}


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

set typical [sides 34.706856689 1.1999995984 25.567086306 1.1999996848]

write_case $here q0_larger         leak_sides.txt $typical
write_case $here q1_larger         leak_sides.txt [sides 25.567086306 1.1999995984 34.706856689 1.1999996848]
write_case $here equal             leak_sides.txt [sides 30.125       1.1999995984 30.125       1.1999996848]
write_case $here held_q1_negative  leak_sides.txt [sides 34.706856689 1.1999995984 25.567086306 -1.1999996848]
write_case $here negative_leakage  leak_sides.txt [sides 34.706856689 1.1999995984 -0.0021      1.1999996848]
write_case $here zero_leakage      leak_sides.txt [sides 0.0          1.1999995984 25.567086306 1.1999996848]
write_case $here zero_held         leak_sides.txt [sides 34.706856689 0.0          25.567086306 1.1999996848]
write_case $here missing_line      leak_sides.txt [lrange $typical 0 2]
write_case $here garbled           leak_sides.txt [lreplace $typical 2 2 "ileak_q1 = 2.5567O86306e+01"]
write_case $here empty             leak_sides.txt {}

# Write the largest double in full, since %.10e rounds it up past the range.
write_case $here largest_leakage   leak_sides.txt [lreplace $typical 2 2 "ileak_q1 = 1.7976931348623157e+308"]

# A leading zero, which expr would read as octal 64
write_case $here leading_zero      leak_sides.txt [lreplace $typical 2 2 "ileak_q1 = 0100"]
