# ------------------------------------------------------------------------------
# make_tables.tcl : run tables of the study verdict tests
# ------------------------------------------------------------------------------
# Writes the run tables of study.tcl, with the two rounds of added points that
# doe study draws for a rejected model, into complete/, copies with one fault
# each into failed/, unfinished/ and absent/, and the tables of accepted.tcl
# into accepted/. The response exact is a quadratic, which the fit meets, and
# rough grows as exp(2.5 a), which no quadratic follows to 10 % of its spread.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname [file dirname [file dirname [file dirname $here]]]]
package require doe
source [file join [file dirname [file dirname $here]] case_files.tcl]

set study [doe::study_read [file join $here study.tcl]]
set base  [dict get $study plans hypercube]
foreach round {1 2} {
    dict set study plans hypercube_added$round [dict create kind heldout \
        runs [expr {[dict get $base runs] / 2}] \
        seed [expr {[dict get $base seed] + $::doe::extra_seed_offset + $round}] \
        candidates [dict get $base candidates]]
}

proc respond {point} {
    lassign $point a b c
    set exact [expr {1.0 + 0.5 * $a - 0.3 * $b + 0.2 * $c + 0.1 * $a * $b - 0.05 * $c * $c}]
    set rough [expr {exp(2.5 * $a) * (1.0 + 0.2 * $b)}]
    return [list [format %.12g $exact] [format %.12g $rough]]
}

proc table {study plan} {
    set saved [doe::plan_write [file join $::here $plan.plan] [dict get $study factors] \
        [doe::study_points $study $plan]]
    set table [doe::csv_read $saved]
    file delete $saved
    set rows [lmap cells [dict get $table rows] {
        concat $cells {{} ok {}} [respond [lrange $cells 1 3]]
    }]
    return [list [concat [dict get $table header] seed status reason exact rough] $rows]
}

set plans {screening hypercube heldout hypercube_added1 hypercube_added2}
foreach plan $plans {
    lassign [table $study $plan] header rows
    foreach folder {complete failed unfinished absent} {
        set written $rows
        if {$folder eq "failed" && $plan eq "hypercube"} {
            set written [lreplace $rows 3 3 [lreplace [lindex $rows 3] 7 11 {} failed \
                {ngspice exited with 1 on bench hold} {} {}]]
        }
        if {$folder eq "unfinished" && $plan eq "heldout"} {
            set written [lreplace $rows 6 6 [lreplace [lindex $rows 6] 7 11 {} missing {} {} {}]]
        }
        if {$folder eq "absent" && $plan eq "heldout"} {
            continue
        }
        write_table [file join $here $folder ${plan}_runs.csv] $header $written
    }
    # The same points in the columns of accepted.tcl, which lacks rough
    if {$plan in {screening hypercube heldout}} {
        write_table [file join $here accepted ${plan}_runs.csv] [lrange $header 0 end-1] \
            [lmap row $rows {lrange $row 0 end-1}]
    }
}
