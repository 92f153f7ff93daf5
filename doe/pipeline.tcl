# ------------------------------------------------------------------------------
# pipeline.tcl : screening, hypercube fit and held-out check of a study
# ------------------------------------------------------------------------------

namespace eval ::doe {
    # Added hypercube points when a model fails its held-out check, half the
    # hypercube each round, under seeds apart from the study's own.
    variable extra_rounds      2
    variable extra_seed_offset 100
    # The brute-force sweep the study replaces: five corners, three
    # temperatures, two supplies and 1,000 mismatch samples for each bench.
    variable brute_force_points [expr {5 * 3 * 2 * 1000}]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

# Coded points and the values of every response of a finished run table
proc ::doe::finished_table {study path} {
    set table [csv_read $path]
    refuse_unfinished $table
    set points [plan_read $path [dict get $study factors]]
    set values [dict create]
    foreach response [dict keys [dict get $study responses]] {
        dict set values $response [lmap row [csv_numbers $table $response] {lindex $row 0}]
    }
    return [dict create points $points values $values]
}

# Indices of the points a response may use: where its flag response reads 1
proc ::doe::usable {study table response} {
    set flag    [dict get $study responses $response flag]
    set indices {}
    set index   0
    foreach point [dict get $table points] {
        if {$flag eq "" || [lindex [dict get $table values $flag] $index] == 1.0} {
            lappend indices $index
        }
        incr index
    }
    return $indices
}

proc ::doe::pick {items indices} {
    return [lmap index $indices {lindex $items $index}]
}

proc ::doe::fitted_responses {study} {
    return [dict keys [dict filter [dict get $study responses] script {name settings} {
        expr {[dict get $settings role] eq "fitted"}
    }]]
}

proc ::doe::plan_of_kind {study kind} {
    dict for {name plan} [dict get $study plans] {
        if {[dict get $plan kind] eq $kind} {
            return $name
        }
    }
    error "[dict get $study path]: the study has no $kind plan"
}

# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

proc ::doe::stage_run {study root plan workers stages} {
    set started [clock milliseconds]
    puts "== plan $plan"
    flush stdout
    lassign [run_plan $study $root $plan $workers] path results ran
    set failed [dict keys [dict filter $results script {index result} {
        expr {[lindex $result 0] ne "ok"}
    }]]
    if {[llength $failed] > 0} {
        error "plan $plan has failed points [join $failed {, }], see $path"
    }
    # Points kept from an earlier run of the plan are not counted.
    set runs [expr {$ran * [llength [study_benches $study]]}]
    dict set stages $plan [dict create runs $runs \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}] path $path]
    return $stages
}

proc ::doe::screen {study table} {
    set names  [factor_names [dict get $study factors]]
    set corner {}
    set centre {}
    set index  0
    foreach point [dict get $table points] {
        if {[lsearch -exact -not [lmap value $point {expr {$value == 0.0}}] 1] < 0} {
            lappend centre $index
        } else {
            lappend corner $index
        }
        incr index
    }
    set result [dict create]
    foreach response [fitted_responses $study] {
        set usable [usable $study $table $response]
        set values [dict get $table values $response]
        if {[dict get $study responses $response transform] eq "log"} {
            set values [transform_values $values log]
        }
        set runs    [lmap index $corner {if {$index ni $usable} continue; set index}]
        set middles [lmap index $centre {if {$index ni $usable} continue; set index}]
        set effects [main_effects $names [pick [dict get $table points] $runs] [pick $values $runs]]
        set pse     [lenth_pse $effects]
        dict set result $response [dict create \
            effects   $effects \
            pse       $pse \
            kept      [kept_factors $effects $pse] \
            curvature [curvature [pick $values $runs] [pick $values $middles]] \
            left_out  [expr {[llength $corner] + [llength $centre] - [llength $runs] - [llength $middles]}]]
    }
    return $result
}

# Fit on the hypercube runs a response may use, judged on its usable
# held-out points
proc ::doe::fit_and_judge {study response kept fit_table heldout_table} {
    set names  [factor_names [dict get $study factors]]
    set usable [usable $study $fit_table $response]
    set values [pick [dict get $fit_table values $response] $usable]
    set model  [choose_model $names [pick [dict get $fit_table points] $usable] $values $kept \
        [dict get $study responses $response transform]]
    dict set model spread [spread $values]
    dict set model used [llength $usable]
    set held      [usable $study $heldout_table $response]
    set simulated [pick [dict get $heldout_table values $response] $held]
    set predicted [predict $model [pick [dict get $heldout_table points] $held]]
    set check [heldout_check $predicted $simulated [dict get $model spread]]
    # The worst point is named by its place in the held-out plan.
    dict set check worst_point [expr {[lindex $held [dict get $check worst_point]-1] + 1}]
    dict set model heldout $check
    dict set model heldout_used [llength $held]
    dict set model heldout_predicted $predicted
    dict set model heldout_simulated $simulated
    dict set model heldout_indices $held
    return $model
}

proc ::doe::join_tables {first second} {
    set joined [dict create points [concat [dict get $first points] [dict get $second points]]]
    dict for {response values} [dict get $first values] {
        dict set joined values $response [concat $values [dict get $second values $response]]
    }
    return $joined
}

# Points of each plan where a constraint response is not 1
proc ::doe::constraint_misses {study tables} {
    set misses [dict create]
    dict for {response settings} [dict get $study responses] {
        if {[dict get $settings role] ne "constraint"} {
            continue
        }
        dict for {plan table} $tables {
            set lost {}
            set index 0
            foreach value [dict get $table values $response] {
                incr index
                if {$value != 1.0} {
                    lappend lost $index
                }
            }
            dict set misses $response $plan $lost
        }
    }
    return $misses
}

# The smaller of the two side models against the smaller simulated side at
# each held-out point. The spread is taken over the runs of the side with
# more added points.
proc ::doe::judge_sides {study models fit_tables} {
    set figures [dict create]
    dict for {figure pair} [dict get $study sides] {
        lassign $pair first second
        set one   [dict get $models $first]
        set two   [dict get $models $second]
        set table [lindex $fit_tables [expr {max([dict get $one rounds], [dict get $two rounds])}]]
        if {[dict get $one heldout_indices] ne [dict get $two heldout_indices]
                || [usable $study $table $first] ne [usable $study $table $second]} {
            dict set figures $figure [dict create skipped "its two sides use different points"]
            continue
        }
        set used [usable $study $table $first]
        set both [smaller_of [pick [dict get $table values $first] $used] \
                             [pick [dict get $table values $second] $used]]
        dict set figures $figure [heldout_check \
            [smaller_of [dict get $one heldout_predicted] [dict get $two heldout_predicted]] \
            [smaller_of [dict get $one heldout_simulated] [dict get $two heldout_simulated]] \
            [spread $both]]
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Whole study
# ------------------------------------------------------------------------------

proc ::doe::study_run {study root workers} {
    variable extra_rounds
    variable extra_seed_offset
    set started [clock milliseconds]
    set stages  [dict create]
    set names   [factor_names [dict get $study factors]]

    set screening_plan [plan_of_kind $study screening]
    set hypercube_plan [plan_of_kind $study hypercube]
    set heldout_plan   [plan_of_kind $study heldout]
    if {[dict get $study plans $hypercube_plan seed] == [dict get $study plans $heldout_plan seed]} {
        error "[dict get $study path]: the held-out plan must be drawn under its own seed"
    }

    set stages    [stage_run $study $root $screening_plan $workers $stages]
    set screening [screen $study [finished_table $study [dict get $stages $screening_plan path]]]
    set kept [dict create]
    dict for {response result} $screening {
        dict set kept $response [dict get $result kept]
    }
    plan_size_check [dict get $study plans $hypercube_plan runs] $names $kept

    set stages [stage_run $study $root $hypercube_plan $workers $stages]
    set stages [stage_run $study $root $heldout_plan $workers $stages]
    set tables [dict create]
    foreach plan [list $screening_plan $hypercube_plan $heldout_plan] {
        dict set tables $plan [finished_table $study [dict get $stages $plan path]]
    }

    set fit_table [dict get $tables $hypercube_plan]
    set fit_tables [list $fit_table]
    set models [dict create]
    foreach response [fitted_responses $study] {
        set model [fit_and_judge $study $response [dict get $kept $response] \
            $fit_table [dict get $tables $heldout_plan]]
        dict set model rounds 0
        dict set models $response $model
    }

    # Rounds of added hypercube points for the models the held-out set rejects
    set base [dict get $study plans $hypercube_plan]
    for {set round 1} {$round <= $extra_rounds} {incr round} {
        set rejected [dict keys [dict filter $models script {response model} {
            expr {![dict get $model heldout accepted]}
        }]]
        if {[llength $rejected] == 0} {
            break
        }
        set plan "${hypercube_plan}_added$round"
        dict set study plans $plan [dict create kind heldout \
            runs [expr {[dict get $base runs] / 2}] \
            seed [expr {[dict get $base seed] + $extra_seed_offset + $round}] \
            candidates [dict get $base candidates]]
        set stages [stage_run $study $root $plan $workers $stages]
        dict set tables $plan [finished_table $study [dict get $stages $plan path]]
        set fit_table [join_tables $fit_table [dict get $tables $plan]]
        lappend fit_tables $fit_table
        foreach response $rejected {
            set model [fit_and_judge $study $response [dict get $kept $response] \
                $fit_table [dict get $tables $heldout_plan]]
            dict set model rounds $round
            dict set models $response $model
        }
    }

    set figures [judge_sides $study $models $fit_tables]

    set result [dict create study $study screening $screening models $models figures $figures \
        stages $stages constraints [constraint_misses $study $tables] \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}] \
        benches [llength [study_benches $study]]]
    dict set result report [write_text [file join $root build doe [dict get $study name] report.md] \
        "[study_report $result]\n"]
    return $result
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc ::doe::study_report {result} {
    variable brute_force_points
    set study  [dict get $result study]
    set lines  [list "# Study [dict get $study name]" ""]
    set responses [dict keys [dict get $result models]]

    lappend lines "## 1. Runs" "" "The plans ran as below, each point through\
        [dict get $result benches] benches. Times are wall times of this run."  ""
    lappend lines "| plan | ngspice runs | seconds |" "|---|---|---|"
    set total 0
    dict for {plan stage} [dict get $result stages] {
        lappend lines [format "| %s | %d | %.1f |" $plan [dict get $stage runs] [dict get $stage seconds]]
        incr total [dict get $stage runs]
    }
    set brute [expr {$brute_force_points * [dict get $result benches]}]
    lappend lines [format "| all | %d | %.1f |" $total [dict get $result seconds]] ""
    lappend lines [format "A brute-force sweep of five corners, three temperatures, two supplies and\
        1,000 mismatch samples through the same benches takes %d runs, %.0f times the %d of\
        this study." $brute [expr {double($brute) / $total}] $total] ""

    lappend lines "## 2. Screening" "" "Each response keeps the factors whose main effect exceeds\
        twice Lenth's pseudo standard error (PSE) or is among the five largest, at most ten.\
        Log responses are screened on their logarithm. Curvature is the mean of the two-level\
        runs minus that of the centre points, as a share of their spread." ""
    lappend lines "| response | PSE | kept factors | curvature | linear serves | runs left out |" \
        "|---|---|---|---|---|---|"
    dict for {response screen} [dict get $result screening] {
        set curvature [dict get $screen curvature]
        lappend lines [format "| %s | %.4g | %s | %.1f %% | %s | %d |" $response [dict get $screen pse] \
            [join [dict get $screen kept] ", "] [expr {100.0 * [dict get $curvature share]}] \
            [expr {[dict get $curvature linear] ? "yes" : "no"}] [dict get $screen left_out]]
    }
    lappend lines "" "The main effects are below, in the response's unit or its logarithm." ""
    lappend lines "| factor | [join [dict keys [dict get $result screening]] { | }] |" \
        "|---[string repeat {|---} [dict size [dict get $result screening]]]|"
    foreach name [factor_names [dict get $study factors]] {
        set row "| $name |"
        dict for {response screen} [dict get $result screening] {
            append row [format " %.4g |" [dict get $screen effects $name]]
        }
        lappend lines $row
    }
    lappend lines ""

    lappend lines "## 3. Models" ""
    set number 0
    dict for {response model} [dict get $result models] {
        incr number
        lappend lines "### 3.$number $response" ""
        set check [dict get $model heldout]
        lappend lines "The model is [dict get $model form] on [dict get $model used] runs, fitted\
            [expr {[dict get $model transform] eq "log" ? "on the logarithm" : "on the value"}]\
            with [dict get $model rounds] rounds of added points. The coefficients below are\
            in coded units, in the form of the reference paper's Table I." ""
        if {[dict exists $model press_plain]} {
            lappend lines "PRESS in the unit is [dict get $model press_plain] on the value and\
                [dict get $model press_log] on the logarithm." ""
        }
        lappend lines {*}[coefficient_lines $model] "" {*}[indicator_lines $model]
        lappend lines [format "| held-out points | %d |" [dict get $model heldout_used]]
        lappend lines [format "| largest held-out error | %.6g (%.1f %%, held-out point %d) |" \
            [dict get $check largest] [expr {100.0 * [dict get $check largest_share]}] \
            [dict get $check worst_point]]
        lappend lines [format "| RMS held-out error | %.6g (%.1f %%) |" [dict get $check rms] \
            [expr {100.0 * [dict get $check rms_share]}]]
        lappend lines "| verdict | [expr {[dict get $check accepted] ? "accepted" : "rejected"}] |" ""
        lappend lines {*}[candidate_lines $model] ""
    }

    lappend lines "## 4. Two-sided figures" ""
    if {[dict size [dict get $result figures]] == 0} {
        lappend lines "The study names no two-sided figure." ""
    }
    dict for {figure check} [dict get $result figures] {
        if {[dict exists $check skipped]} {
            lappend lines "$figure is not judged, because [dict get $check skipped]." ""
            continue
        }
        lappend lines [heldout_sentence "For $figure, the smaller of the two side models" $check] ""
    }

    lappend lines "## 5. Constraints" ""
    set constraints [dict get $result constraints]
    if {[dict size $constraints] == 0} {
        lappend lines "The study names no constraint response." ""
    }
    dict for {response plans} $constraints {
        dict for {plan lost} $plans {
            if {[llength $lost] == 0} {
                lappend lines "$response holds at every point of plan $plan." ""
            } else {
                lappend lines "$response is lost at [llength $lost] points of plan $plan:\
                    [join $lost {, }]. Responses flagged by it leave these points out." ""
            }
        }
    }

    lappend lines "## 6. Verdict" ""
    foreach {label want} {accepted 1 rejected 0} {
        set list [lmap response $responses {
            if {[dict get $result models $response heldout accepted] != $want} continue
            set response
        }]
        lappend lines "- $label: [expr {[llength $list] ? [join $list {, }] : {none}}]"
    }
    return [join $lines "\n"]
}
