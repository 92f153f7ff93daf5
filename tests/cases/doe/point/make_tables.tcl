# ------------------------------------------------------------------------------
# make_tables.tcl : run and check tables of the analysis tests
# ------------------------------------------------------------------------------
# Writes the run tables of study.tcl, with the two rounds of added points that
# doe study draws for a rejected model, and its widths file into tables/, and
# the check tables of its two analysis points into checks/ and, with the
# dvt_pd_l effect of exact moved by 20 mV, into missed/. The response exact is
# a quadratic, which the fit meets, and rough grows as exp(2.5 dvt_pd_l),
# which no quadratic follows.
#
# For compare.tcl it writes into compare_runs/ the check tables, kit tables
# whose local offsets are unit normals drawn here, and paired tables, into
# compare_missed/ the same with the kit offsets doubled and 5 mV added to
# every paired run and to the runs of the local rounds, and into
# compare_stuck/ the same with 5 mV added to the paired runs alone. For
# compare_rough.tcl it writes the check and kit tables into compare_rough/.
# For worst.tcl it writes the check and worst-case tables into worst_runs/
# and, with 30 mV added at the worst set, into worst_off/.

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

proc respond {point shift {bias 0.0}} {
    lassign $point v t x y
    set exact [expr {100.0 + 20.0 * $v - 10.0 * $t + 30.0 * $x - 5.0 * $y + 8.0 * $v * $x \
        + 4.0 * $x * $x}]
    if {$shift && $x == 1.0} {
        set exact [expr {$exact + 20.0}]
    }
    set exact [expr {$exact + $bias}]
    set rough [expr {10.0 * exp(2.5 * $x) * (1.0 + 0.2 * $v)}]
    return [dict create exact [format %.12g $exact] rough [format %.12g $rough]]
}

# The rows of a plan with the responses at the given coded points, which are
# the plan's own unless a list is given
proc table {study plan responses shift {bias 0.0} {at {}} {seeds {}}} {
    set saved [doe::plan_write [file join $::here $plan.plan] [dict get $study factors] \
        [doe::study_points $study $plan]]
    set table [doe::csv_read $saved]
    file delete $saved
    set rows {}
    set index 0
    foreach cells [dict get $table rows] {
        set point [lrange $cells 1 4]
        if {[llength $at] > 0} {
            set point [lindex $at $index]
        }
        set values [respond $point $shift $bias]
        lappend rows [concat $cells [list [lindex $seeds $index] ok {}] \
            [lmap response $responses {dict get $values $response}]]
        incr index
    }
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
set channel [open [file join $here tables widths.tcl] w]
puts -nonewline $channel [doe::widths_text [doe::design_sizes $study $root]]
close $channel

# ------------------------------------------------------------------------------
# Comparisons
# ------------------------------------------------------------------------------

set compare [doe::study_read [file join $here compare.tcl]]
set paired  [dict get $compare paired]
set indices [doe::local_indices $compare]
set order 0
dict for {name entry} [dict get $compare compares] {
    incr order
    set point [dict get $compare points [dict get $entry point]]
    set coded [dict get $point coded]
    set sides [doe::compare_check $compare $entry]
    set tag   [dict get $entry figure]_[dict get $entry point]
    foreach {folder scale bias local_bias} {
        compare_runs   1.0  0.0  0.0
        compare_missed 2.0  5.0  5.0
        compare_stuck  1.0  5.0  0.0
    } {
        file mkdir [file join $here $folder]
        set plan [doe::check_plan $compare [dict get $fitted models] $point]
        set derived [doe::check_study $compare [dict get $entry point] $point [dict get $plan points]]
        lassign [table $derived check_[dict get $entry point] [dict get $point responses] 0] header rows
        write_table [file join $here $folder check_[dict get $entry point]_runs.csv] $header $rows

        set settings [dict get $compare montecarlo]
        set kit_study [doe::figure_study $compare $sides kit_$tag [dict create kind montecarlo \
            runs [dict get $settings runs] seed [dict get $settings first] corner tt \
            physical [doe::decode_point [dict get $compare factors] $coded]]]
        set drawn [doe::local_sets [dict get $settings runs] [llength $indices] [expr {70 + $order}]]
        set at [lmap offsets $drawn {
            doe::drawn_point $compare $coded $indices [lmap z $offsets {expr {$scale * $z}}]
        }]
        set seeds [lmap offsets $drawn {expr {[dict get $settings first] + [incr count($folder$tag)] - 1}}]
        lassign [table $kit_study kit_$tag $sides 0 0.0 $at $seeds] header rows
        write_table [file join $here $folder kit_${tag}_runs.csv] $header $rows

        set sets [doe::local_sets [dict get $paired runs] [llength $indices] [dict get $paired seed]]
        set points [lmap offsets $sets {doe::drawn_point $compare $coded $indices $offsets}]
        set paired_study [doe::figure_study $compare $sides paired_$tag \
            [dict create kind paired points $points]]
        lassign [table $paired_study paired_$tag $sides 0 $bias] header rows
        write_table [file join $here $folder paired_${tag}_runs.csv] $header $rows

        if {$bias != 0.0} {
            foreach round {1 2} {
                set local_study [doe::figure_study $compare $sides local_${tag}_$round \
                    [dict create kind coded points \
                        [doe::local_round_points $compare $coded $paired $round $order]]]
                lassign [table $local_study local_${tag}_$round $sides 0 $local_bias] header rows
                write_table [file join $here $folder local_${tag}_${round}_runs.csv] $header $rows
            }
        }
    }
}

# The kit runs of compare_rough.tcl, whose model is rejected, with its checks
set rough [doe::study_read [file join $here compare_rough.tcl]]
set point [dict get $rough points hot]
file mkdir [file join $here compare_rough]
foreach name {cold hot} {
    set at [dict get $rough points $name]
    set plan [doe::check_plan $rough [dict get $fitted models] $at]
    set derived [doe::check_study $rough $name $at [dict get $plan points]]
    lassign [table $derived check_$name [dict get $at responses] 0] header rows
    write_table [file join $here compare_rough check_${name}_runs.csv] $header $rows
}
set settings [dict get $rough montecarlo]
set kit_study [doe::figure_study $rough rough kit_rough_hot [dict create kind montecarlo \
    runs [dict get $settings runs] seed [dict get $settings first] corner tt \
    physical [doe::decode_point [dict get $rough factors] [dict get $point coded]]]]
set drawn [doe::local_sets [dict get $settings runs] 2 80]
set at [lmap offsets $drawn {doe::drawn_point $rough [dict get $point coded] {2 3} $offsets}]
set seeds [lmap offsets $drawn {expr {[incr rough_seed]}}]
lassign [table $kit_study kit_rough_hot rough 0 0.0 $at $seeds] header rows
write_table [file join $here compare_rough kit_rough_hot_runs.csv] $header $rows

# The worst-case runs of worst.tcl at tt
set worst [doe::study_read [file join $here worst.tcl]]
lassign [doe::worst_geometry $worst 3] box sphere radius half
set found [doe::worst_case [dict get $fitted models exact] [doe::corner_base $worst tt] $box $sphere $radius]
set points [doe::scan_points [dict get $found point] $sphere $half]
set derived [doe::figure_study $worst exact worst_exact_tt [dict create kind coded points $points]]
foreach {folder offset} {worst_runs 0.0 worst_off 30.0} {
    file mkdir [file join $here $folder]
    foreach name {cold hot} {
        set at [dict get $worst points $name]
        set plan [doe::check_plan $worst [dict get $fitted models] $at]
        set checks [doe::check_study $worst $name $at [dict get $plan points]]
        lassign [table $checks check_$name [dict get $at responses] 0] header rows
        write_table [file join $here $folder check_${name}_runs.csv] $header $rows
    }
    lassign [table $derived worst_exact_tt exact 0] header rows
    set column [lsearch -exact $header exact]
    lset rows 0 $column [format %.12g [expr {[lindex $rows 0 $column] + $offset}]]
    write_table [file join $here $folder worst_exact_tt_runs.csv] $header $rows
}
