# ------------------------------------------------------------------------------
# report.tcl : fitting a study's run table and its report
# ------------------------------------------------------------------------------

# Fits every response of the study to the run table, and judges it on the
# held-out table when one is given. Flagged points are left out as in a study.
proc ::doe::fit_study {study table_path {heldout_path ""}} {
    set names [factor_names [dict get $study factors]]
    set kept  [study_kept $study]
    # The ten factors that judge the size rule are no screening result, so a
    # fit of many factors needs each response's -keep.
    foreach response [fitted_responses $study] {
        if {[llength [dict get $study responses $response keep]] > 0} {
            continue
        }
        if {[llength $names] > $::doe::most_kept} {
            error "[dict get $study path]: response $response names no -keep, and the study has\
                [llength $names] factors, more than ten; doe study screens them"
        }
        dict set kept $response $names
    }
    set table [finished_table $study $table_path]
    plan_size_check [llength [dict get $table points]] $names $kept
    if {$heldout_path ne ""} {
        set heldout [finished_table $study $heldout_path]
    }
    set results [dict create]
    foreach response [fitted_responses $study] {
        if {$heldout_path ne ""} {
            set model [fit_and_judge $study $response [dict get $kept $response] $table $heldout]
        } else {
            set usable [usable $study $table $response]
            set values [pick [dict get $table values $response] $usable]
            set model  [choose_model $names [pick [dict get $table points] $usable] $values \
                [dict get $kept $response] [dict get $study responses $response transform]]
            dict set model spread [spread $values]
            dict set model used [llength $usable]
        }
        dict set model rounds 0
        dict set results $response $model
    }
    if {[dict size $results] == 0} {
        error "[dict get $study path]: the study names no response"
    }
    set figures [dict create]
    if {$heldout_path ne ""} {
        set figures [judge_sides $study $results [list $table]]
    }
    return [dict create results $results figures $figures runs [llength [dict get $table points]]]
}

# A run table with a failed or missing point is never fitted.
proc ::doe::refuse_unfinished {table} {
    if {"status" ni [dict get $table header]} {
        return
    }
    set status [csv_column $table status]
    set reason [expr {"reason" in [dict get $table header] ? [csv_column $table reason] : -1}]
    set point  [csv_column $table point]
    set bad {}
    foreach row [dict get $table rows] {
        if {[lindex $row $status] ne "ok"} {
            set text "point [lindex $row $point] [lindex $row $status]"
            if {$reason >= 0 && [lindex $row $reason] ne ""} {
                append text " ([lindex $row $reason])"
            }
            lappend bad $text
        }
    }
    if {[llength $bad] > 0} {
        error "[dict get $table path]: not fitted, [join $bad {; }]"
    }
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc ::doe::fit_report {study fitted} {
    set lines [list "# Fit of study [dict get $study name]" ""]
    set number 0
    dict for {response model} [dict get $fitted results] {
        incr number
        lappend lines "## $number. $response" ""
        lappend lines "The model is [dict get $model form] on [dict get $model used] runs,\
            transform [dict get $model transform], with coefficients in coded units." ""
        lappend lines {*}[coefficient_lines $model] "" "The fit indicators are below." ""
        lappend lines {*}[indicator_lines $model] \
            [format "| PRESS in the unit | %.6g |" [dict get $model press_in_unit]]
        lappend lines "" {*}[candidate_lines $model]
        if {[dict exists $model heldout]} {
            lappend lines "" [heldout_sentence "The held-out check" [dict get $model heldout]]
        }
        lappend lines ""
    }
    dict for {figure check} [dict get $fitted figures] {
        if {[dict exists $check skipped]} {
            lappend lines "$figure is not judged, because [dict get $check skipped]." ""
            continue
        }
        lappend lines [heldout_sentence "The smaller of the two sides of $figure" $check] ""
    }
    return [join $lines "\n"]
}

# Table I of the reference paper, term and coefficient in coded units
proc ::doe::coefficient_lines {model} {
    set lines {"| term | coefficient |" "|---|---|"}
    foreach term [dict get $model terms] coefficient [dict get $model coefficients] {
        lappend lines [format "| %s | %.6g |" $term $coefficient]
    }
    return $lines
}

proc ::doe::indicator_lines {model} {
    set lines {"| indicator | value |" "|---|---|"}
    foreach {label key} {R2 r2 "adjusted R2" adjusted_r2 Q2 q2 "RMS residual" rms \
            "condition number" condition "spread of the fitted runs" spread} {
        lappend lines [format "| %s | %.6g |" $label [dict get $model $key]]
    }
    return $lines
}

# The four forms of a selection, each with its PRESS or why it was refused
proc ::doe::candidate_lines {model} {
    set lines [list "The forms tried are below." "" "| form | terms | PRESS in the unit |" "|---|---|---|"]
    foreach entry [dict get $model candidates] {
        if {[dict exists $entry refused]} {
            set value "refused, [dict get $entry refused]"
        } else {
            set value [format %.6g [dict get $entry press_in_unit]]
        }
        lappend lines "| [dict get $entry form] | [dict get $entry terms] | $value |"
    }
    return $lines
}

proc ::doe::heldout_sentence {subject check} {
    set verdict [expr {[dict get $check accepted] ? "accepts" : "rejects"}]
    return [format "%s %s the model. The largest error is %.6g (%.1f %% of the spread,\
        at held-out point %d) and the RMS error %.6g (%.1f %%)." \
        $subject $verdict [dict get $check largest] \
        [expr {100.0 * [dict get $check largest_share]}] [dict get $check worst_point] \
        [dict get $check rms] [expr {100.0 * [dict get $check rms_share]}]]
}
