# ------------------------------------------------------------------------------
# make_tables.tcl : screening tables of a polynomial with one interaction
# ------------------------------------------------------------------------------
# Writes folded_runs.csv, unfolded_runs.csv and garbled copies beside this
# script. The true factors a, b, c and d have linear terms of 0.1 and less, the
# others far smaller ones, and a*b enters at -1.0. The response w is y again,
# flagged off at point 3 by the constraint kept.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname [file dirname [file dirname [file dirname $here]]]]
package require doe
source [file join [file dirname [file dirname $here]] case_files.tcl]

set study [doe::study_read [file join $here study.tcl]]
set terms {
    a 0.1  b 0.08  c 0.06  d 0.05  e 0.004  f -0.003  g 0.002  h -0.002  i 0.001  j -0.001
}

proc respond {terms point} {
    lassign $point a b
    set sum [expr {-1.0 * $a * $b}]
    foreach {name coefficient} $terms value $point {
        set sum [expr {$sum + $coefficient * $value}]
    }
    return [format %.12g $sum]
}

foreach plan {folded unfolded} {
    set saved [doe::plan_write [file join $here $plan.plan] [dict get $study factors] \
        [doe::study_points $study $plan]]
    set table [doe::csv_read $saved]
    file delete $saved
    set rows {}
    foreach cells [dict get $table rows] {
        set point [lindex $cells 0]
        set value [respond $terms [lrange $cells 1 10]]
        set kept  [expr {$point == 3 ? 0 : 1}]
        lappend rows [concat $cells $value [expr {$kept ? $value : 0}] $kept]
    }
    set header [concat [dict get $table header] y w kept]
    write_table [file join $here ${plan}_runs.csv] $header $rows
    set written($plan) $rows
}

# Point 5 moved off its two levels, coded and physical alike
set row [lindex $rows 4]
write_table [file join $here off_level.csv] $header \
    [lreplace $rows 4 4 [lreplace [lreplace $row 1 1 0.5] 11 11 0.5]]

# The flag of point 5 of the folded table written as 7, which is neither
# kept nor lost
set row [lindex $written(folded) 4]
write_table [file join $here flag_seven.csv] $header \
    [lreplace $written(folded) 4 4 [lreplace $row end end 7]]
