# ------------------------------------------------------------------------------
# wm_q_attempts.tcl : refits of the q-side write margin with other kept factors
# ------------------------------------------------------------------------------
# Run from the repository root. Fits wm_q on the committed design-point tables
# with the study's kept factors and three other sets, each judged on the same
# 100 held-out points, and prints the largest and RMS held-out errors.

set root [pwd]
lappend auto_path $root
package require doe

set here    [file join $root tests cases doe sram8t_point]
set study   [doe::study_read [file join $root studies sram8t_point.tcl]]
set fitted  [doe::study_run $study $root 1 [dict create tables $here report "" \
    pending [file join $root signoff pending]]]
set table   [lindex [dict get $fitted fit_tables] [dict get $fitted models wm_q rounds]]
set kept    [dict get $fitted screening wm_q kept]
set effects [dict get $fitted screening wm_q effects]
set largest [lmap entry [lsort -real -decreasing -index 1 \
    [lmap {name effect} $effects {list $name [expr {abs($effect)}]}]] {lindex $entry 0}]

set attempts [list \
    "kept by screening"          $kept \
    "ten largest effects"        [lrange $largest 0 9] \
    "kept and the pull-ups"      [concat $kept dvt_pu_l dvt_pu_r dbeta_pu_l dw_pu_l dl_pu_l] \
    "kept factors of wm_qb"      [dict get $fitted screening wm_qb kept]]

foreach {label factors} $attempts {
    set model [doe::fit_and_judge $study wm_q $factors $table [dict get $fitted heldout_table]]
    set check [dict get $model heldout]
    puts [format "%-24s %-24s largest %.2f mV (%.1f %%), RMS %.2f mV" $label [dict get $model form] \
        [dict get $check largest] [expr {100.0 * [dict get $check largest_share]}] [dict get $check rms]]
}
