# ------------------------------------------------------------------------------
# make_tables.tcl : run and check tables of the analysis tests
# ------------------------------------------------------------------------------
# Writes the run tables of study.tcl, with the two rounds of added points that
# doe study draws for a rejected model, into tables/, and the check tables of
# its two analysis points into checks/ and, with the dvt_pd_l effect of exact
# moved by 20 mV, into missed/. The response exact is a quadratic, which the
# fit meets, and rough grows as exp(2.5 dvt_pd_l), which no quadratic follows.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname [file dirname $here]]]]
lappend auto_path $root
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

proc respond {point shift} {
    lassign $point v t x y
    set exact [expr {100.0 + 20.0 * $v - 10.0 * $t + 30.0 * $x - 5.0 * $y + 8.0 * $v * $x \
        + 4.0 * $x * $x}]
    if {$shift && $x == 1.0} {
        set exact [expr {$exact + 20.0}]
    }
    set rough [expr {10.0 * exp(2.5 * $x) * (1.0 + 0.2 * $v)}]
    return [dict create exact [format %.12g $exact] rough [format %.12g $rough]]
}

proc table {study plan responses shift} {
    set saved [doe::plan_write [file join $::here $plan.plan] [dict get $study factors] \
        [doe::study_points $study $plan]]
    set table [doe::csv_read $saved]
    file delete $saved
    set rows [lmap cells [dict get $table rows] {
        set values [respond [lrange $cells 1 4] $shift]
        concat $cells {{} ok {}} [lmap response $responses {dict get $values $response}]
    }]
    return [list [concat [dict get $table header] seed status reason $responses] $rows]
}

foreach plan {screening hypercube heldout hypercube_added1 hypercube_added2} {
    lassign [table $study $plan {exact rough} 0] header rows
    write_table [file join $here tables ${plan}_runs.csv] $header $rows
}

# The check points come from the models fitted on the tables just written.
set fitted [doe::study_run $study $root 1 [dict create tables [file join $here tables] \
    report "" pending [file join $here pending_point]]]
dict for {name point} [dict get $study points] {
    set plan    [doe::check_plan $study [dict get $fitted models] $point]
    set derived [doe::check_study $study $name $point [dict get $plan points]]
    foreach {folder shift} {checks 0 missed 1} {
        lassign [table $derived check_$name [dict get $point responses] $shift] header rows
        write_table [file join $here $folder check_${name}_runs.csv] $header $rows
    }
}
