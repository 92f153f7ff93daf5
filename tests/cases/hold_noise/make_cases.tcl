# ------------------------------------------------------------------------------
# make_cases.tcl : sweep files and netlists for the noise margin tests
# ------------------------------------------------------------------------------

# Every *.txt and *.spice below this folder is written by this script and
# committed with it. The files carry no header because ngspice wrdata and
# xschem write none, so rerun tclsh tests/cases/hold_noise/make_cases.tcl
# after a change here instead of editing them.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] case_files.tcl]

set vdd  1200
set step 5

# ------------------------------------------------------------------------------
# Sweeps in mV
# ------------------------------------------------------------------------------

proc volts {millivolts} {
    return [format "% .8e" [expr {$millivolts / 1000.0}]]
}

# Trailing space as ngspice wrdata writes it
proc point {noise held} {
    return "[volts $noise] [volts $held] "
}

# The held difference falls slowly with the noise up to the last point that
# holds, then jumps to the other state, as in the bench's sweeps. The sweep of
# q = 0 runs to negative noise.
proc sweep_lines {sign last_held} {
    set lines {}
    for {set noise 0} {$noise <= $::vdd} {incr noise $::step} {
        if {$noise <= $last_held} {
            set held [expr {1080 - $noise / 2}]
        } else {
            set held -1080
        }
        lappend lines [point [expr {$sign * $noise}] $held]
    }
    return $lines
}

# Line of the point at the given noise
proc line_of {noise} {
    return [expr {$noise / $::step}]
}

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

# The schematic netlist as xschem writes it for the sizes of the datasheet
set cell {** sch_path: cells/sram8t/sram8t_cell.sch
.subckt sram8t_cell wwl wbl wblb rwl rbl vdd vss
*.PININFO wwl:I wbl:B wblb:B rwl:I rbl:B vdd:B vss:B
XMpu_l q qb vdd vdd sg13_lv_pmos w=0.15u l=0.45u ng=1 m=1
XMpu_r qb q vdd vdd sg13_lv_pmos w=0.15u l=0.45u ng=1 m=1
XMpd_l q qb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMpd_r qb q vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMax_l wbl wwl q vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMax_r wblb wwl qb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMrd rmid qb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMra rbl rwl rmid vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends}
set cell [split $cell "\n"]

proc replaced {lines pattern replacement} {
    set index [lsearch -glob $lines $pattern]
    if {$index < 0} {
        error "no line $pattern"
    }
    return [lreplace $lines $index $index {*}$replacement]
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

write_case $here equal             noise_q0.txt [sweep_lines -1 355]
write_case $here equal             noise_q1.txt [sweep_lines  1 355]
write_case $here q0_smaller        noise_q0.txt [sweep_lines -1 300]
write_case $here q0_smaller        noise_q1.txt [sweep_lines  1 400]
write_case $here q1_smaller        noise_q0.txt [sweep_lines -1 400]
write_case $here q1_smaller        noise_q1.txt [sweep_lines  1 300]
write_case $here lost_at_zero      noise_q0.txt [sweep_lines -1 -5]
write_case $here lost_at_zero      noise_q1.txt [sweep_lines  1 400]

# A difference of exactly 0 counts as flipped, one of 1 uV as held.
set at_zero [lreplace [sweep_lines 1 300] [line_of 305] [line_of 305] [point 305 0]]
write_case $here flip_at_zero      noise_q0.txt [sweep_lines -1 400]
write_case $here flip_at_zero      noise_q1.txt $at_zero
set microvolt [lreplace [sweep_lines 1 300] [line_of 305] [line_of 305] [point 305 0.001]]
write_case $here held_by_microvolt noise_q0.txt [sweep_lines -1 400]
write_case $here held_by_microvolt noise_q1.txt $microvolt

set again [lreplace [sweep_lines -1 300] [line_of 350] [line_of 350] [point -350 900]]
write_case $here holds_again       noise_q0.txt $again
write_case $here holds_again       noise_q1.txt [sweep_lines 1 400]
write_case $here never_flips       noise_q0.txt [sweep_lines -1 400]
write_case $here never_flips       noise_q1.txt [sweep_lines  1 $vdd]
write_case $here not_at_zero       noise_q0.txt [sweep_lines -1 400]
write_case $here not_at_zero       noise_q1.txt [lrange [sweep_lines 1 400] 1 end]
write_case $here wrong_direction   noise_q0.txt [sweep_lines  1 400]
write_case $here wrong_direction   noise_q1.txt [sweep_lines  1 400]

write_case $here missing           noise_q0.txt [sweep_lines -1 400]

write_case $here empty             noise_q0.txt {}
write_case $here empty             noise_q1.txt [sweep_lines 1 400]

set typical [sweep_lines 1 400]
write_case $here garbled           noise_q0.txt [sweep_lines -1 400]
write_case $here garbled           noise_q1.txt [lreplace $typical 100 100 "[volts 500] error "]
write_case $here not_finite        noise_q0.txt [lreplace [sweep_lines -1 400] 119 119 "[volts -595] nan "]
write_case $here not_finite        noise_q1.txt $typical
write_case $here short             noise_q0.txt [sweep_lines -1 400]
write_case $here short             noise_q1.txt [lrange $typical 0 1]

write_case $here cell              cells.spice $cell
write_case $here missing_pd_r      cells.spice [replaced $cell "XMpd_r *" {}]
write_case $here wrong_gate        cells.spice [replaced $cell "XMpu_r *" \
    [list "XMpu_r qb qb vdd vdd sg13_lv_pmos w=0.15u l=0.45u ng=1 m=1"]]
write_case $here pd_l_twice        cells.spice [replaced $cell "XMpd_l *" \
    [list [lindex $cell [lsearch -glob $cell "XMpd_l *"]] \
          "XMpd_l q qb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1"]]
write_case $here other_cell        cells.spice [replaced $cell ".subckt *" \
    [list ".subckt sram6t_cell wwl wbl wblb rwl rbl vdd vss"]]

# Header of a made-up kit whose model file does not exist
write_case $here nokit             header.spice [list "* nokit" ".include nokit.lib" \
    ".temp 27" ".param vdd=1.2"]

# pd_l 0.15 um wide and 1 um long, so that a stored 0 holds worse than a 1
write_case $here weak_pulldown     cells.spice [replaced $cell "XMpd_l *" \
    [list "XMpd_l q qb vss vss sg13_lv_nmos w=0.15u l=1.00u ng=1 m=1"]]
