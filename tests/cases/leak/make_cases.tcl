# ------------------------------------------------------------------------------
# make_cases.tcl : leakage files for the leakage tests
# ------------------------------------------------------------------------------

# Every leak_sides.txt below this folder is written by this script and committed
# with it. The files carry no header because ngspice print writes none, so rerun
# tclsh tests/cases/leak/make_cases.tcl after a change here instead of editing them.

set here [file dirname [file normalize [info script]]]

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

proc write_case {name lines} {
    set folder [file join $::here $name]
    file mkdir $folder
    set channel [open [file join $folder leak_sides.txt] w]
    fconfigure $channel -translation lf
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

set typical [sides 34.706856689 1.1999995984 25.567086306 1.1999996848]

write_case q0_larger        $typical
write_case q1_larger        [sides 25.567086306 1.1999995984 34.706856689 1.1999996848]
write_case equal            [sides 30.125       1.1999995984 30.125       1.1999996848]
write_case held_q1_negative [sides 34.706856689 1.1999995984 25.567086306 -1.1999996848]
write_case negative_leakage [sides 34.706856689 1.1999995984 -0.0021      1.1999996848]
write_case zero_leakage     [sides 0.0          1.1999995984 25.567086306 1.1999996848]
write_case zero_held        [sides 34.706856689 0.0          25.567086306 1.1999996848]
write_case missing_line     [lrange $typical 0 2]
write_case garbled          [lreplace $typical 2 2 "ileak_q1 = 2.5567O86306e+01"]
write_case empty            {}
