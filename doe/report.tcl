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
    if {[catch {plan_size_check [llength [dict get $table points]] $names $kept} message]} {
        error "$table_path: $message"
    }
    if {$heldout_path ne ""} {
        set heldout [finished_table $study $heldout_path]
        heldout_apart $study $table $heldout
    }
    set results [dict create]
    foreach response [fitted_responses $study] {
        if {$heldout_path ne ""} {
            set model [fit_and_judge $study $response [dict get $kept $response] $table \
                [dict create heldout $heldout]]
        } else {
            set model [fit_response $study $response [dict get $kept $response] $table]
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

# A held-out table holds every point of the study's held-out plan and no
# point of the fit table, or it judges nothing.
proc ::doe::heldout_apart {study table heldout} {
    set fit_path [dict get $table path]
    set path     [dict get $heldout path]
    if {[catch {plan_of_kind $study heldout} plan]} {
        error "$path cannot judge the fit of $fit_path: $plan"
    }
    set planned  [study_points $study $plan]
    set given    [dict get $heldout points]
    if {[llength $given] != [llength $planned]} {
        error "$path holds [llength $given] points and the held-out plan $plan\
            [llength $planned], so it cannot judge the fit of $fit_path"
    }
    set index 0
    foreach point $given expected $planned source [dict get $heldout sources] {
        incr index
        foreach a $point b $expected {
            if {abs($a - $b) > 1e-11 * max(1.0, abs($b))} {
                error "$source: point $index is not point $index of the held-out plan $plan,\
                    so the table cannot judge the fit of $fit_path"
            }
        }
    }
    foreach point $given source [dict get $heldout sources] {
        foreach other [dict get $table points] other_source [dict get $table sources] {
            set same 1
            foreach a $point b $other {
                if {abs($a - $b) > 1e-11 * max(1.0, abs($b))} {
                    set same 0
                    break
                }
            }
            if {$same} {
                error "$source: the held-out point is the fit table's point at $other_source,\
                    so the held-out table cannot judge the fit"
            }
        }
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
            "condition number" condition "spread of the hypercube runs" spread} {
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
    set place "held-out point [dict get $check worst_point]"
    if {[dict exists $check worst_group]} {
        set place "point [dict get $check worst_point] of [dict get $check worst_group]"
    }
    return [format "%s %s the model. The largest error is %.6g (%.1f %% of the spread,\
        at %s) and the RMS error %.6g (%.1f %%)." \
        $subject $verdict [dict get $check largest] \
        [expr {100.0 * [dict get $check largest_share]}] $place \
        [dict get $check rms] [expr {100.0 * [dict get $check rms_share]}]]
}

# ------------------------------------------------------------------------------
# Screening
# ------------------------------------------------------------------------------

# A section for each response, its title from a format of number and name
proc ::doe::screening_lines {screening title} {
    set lines  {}
    set number 0
    dict for {response screen} $screening {
        incr number
        set curvature [dict get $screen curvature]
        set pse       [dict get $screen pse]
        lappend lines [format $title $number $response] ""
        lappend lines "The main effects come from [dict get $screen runs] two-level runs,\
            [expr {[dict get $screen folded] ? "folded over" : "not folded over"}], and\
            [dict get $screen centres] centre points, with [dict get $screen left_out] runs\
            left out. A global factor's effect spans its range and a local factor's -1 to\
            +1 sigma. The spread added is the standard deviation that the factor adds over\
            the distribution the hypercube samples, the effect over the square root of 12\
            for a global factor and over 2 for a local one." ""
        lappend lines "| factor | effect | spread added | kept |" "|---|---|---|---|"
        dict for {name effect} [dict get $screen effects] {
            lappend lines [format "| %s | %.6g | %.6g | %s |" $name $effect \
                [dict get $screen spreads $name] \
                [expr {$name in [dict get $screen kept] ? "yes" : "no"}]]
        }
        lappend lines "" [format "The pseudo standard error of the spreads is %.6g, and twice\
            it %.6g." $pse [expr {2.0 * $pse}]]
        lappend lines [format "The curvature is %.6g, %.1f %% of the spread of the two-level\
            runs, so a linear model %s." [dict get $curvature difference] \
            [expr {100.0 * [dict get $curvature share]}] \
            [expr {[dict get $curvature linear] ? "serves" : "does not serve"}]] ""
    }
    return $lines
}

proc ::doe::screen_report {study screening path} {
    set lines [list "# Screening of study [dict get $study name]" "" \
        "The run table is $path. Each response keeps the factors whose added spread exceeds\
        twice Lenth's pseudo standard error of the spreads or is among the five largest, at\
        most ten.\
        Log responses are screened on their logarithm. The curvature is the mean of the\
        two-level runs minus that of the centre points." ""]
    lappend lines {*}[screening_lines $screening "## %d. %s"]
    return [join $lines "\n"]
}

# ------------------------------------------------------------------------------
# Model file
# ------------------------------------------------------------------------------

# The fitted models of a study and its two-sided figures, as a Tcl dict that
# the sizing step reads without fitting again
proc ::doe::models_text {result command} {
    set models [dict create]
    dict for {response model} [dict get $result models] {
        dict set models $response [dict create \
            names        [dict get $model names] \
            terms        [dict get $model terms] \
            coefficients [dict get $model coefficients] \
            transform    [dict get $model transform] \
            form         [dict get $model form] \
            spread       [dict get $model spread] \
            accepted     [dict get $model heldout accepted] \
            largest      [dict get $model heldout largest] \
            share        [dict get $model heldout largest_share]]
    }
    set figures [dict create]
    dict for {figure check} [dict get $result figures] {
        if {[dict exists $check skipped]} {
            dict set figures $figure [dict create accepted 0 largest Inf share Inf]
            continue
        }
        dict set figures $figure [dict create accepted [dict get $check accepted] \
            largest [dict get $check largest] share [dict get $check largest_share]]
    }
    return "# models of study [dict get $result study name], written by $command\n[list models $models figures $figures]\n"
}
