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

# Points at an analysis point with each kept local factor of its responses at
# -sigma and +sigma alone, in the study's factor order
proc ::doe::tail_points {study kept point sigma} {
    variable local_sigmas
    set factors [dict get $study factors]
    set names   [factor_names $factors]
    set local   {}
    foreach response [dict get $point responses] {
        foreach name [dict get $kept $response] {
            set index [lsearch -exact $names $name]
            if {[dict get [lindex $factors $index] kind] eq "local" && $index ni $local} {
                lappend local $index
            }
        }
    }
    set coded [expr {$sigma / $local_sigmas}]
    set points {}
    foreach index [lsort -integer $local] {
        foreach level [list [expr {-$coded}] $coded] {
            lappend points [lreplace [dict get $point coded] $index $index $level]
        }
    }
    return $points
}

# Two run tables one after the other, in the given responses or in all of
# the first's
proc ::doe::join_tables {first second {responses {}}} {
    if {[llength $responses] == 0} {
        set responses [dict keys [dict get $first values]]
    }
    set joined [dict create \
        path    "[dict get $first path] and [dict get $second path]" \
        points  [concat [dict get $first points] [dict get $second points]] \
        sources [concat [dict get $first sources] [dict get $second sources]]]
    foreach response $responses {
        dict set joined values $response [concat [dict get $first values $response] \
            [dict get $second values $response]]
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

# ------------------------------------------------------------------------------
# Screening
# ------------------------------------------------------------------------------

# Main effects, kept factors and curvature of each fitted response. Where a
# flag leaves a two-level run out of a folded design, its mirror run goes too,
# because one run of a pair alone brings the two-factor aliases back.
proc ::doe::screen {study table} {
    set factors [dict get $study factors]
    set names   [factor_names $factors]
    set levels  [screening_levels $factors]
    set corner  {}
    set centre  {}
    set index   0
    # Each run in units of its factors' screening levels, so that a local
    # factor at 1 sigma reads as -1 or +1
    set units {}
    foreach point [dict get $table points] source [dict get $table sources] {
        set zero      1
        set two_level 1
        set unit      {}
        foreach value $point level $levels {
            set value [expr {$value / $level}]
            if {abs(abs($value) - 1.0) < 1e-9} {
                set value [expr {$value > 0.0 ? 1.0 : -1.0}]
            }
            lappend unit $value
            if {$value != 0.0} {
                set zero 0
            }
            if {abs($value) != 1.0} {
                set two_level 0
            }
        }
        lappend units $unit
        if {$zero} {
            lappend centre $index
        } elseif {$two_level} {
            lappend corner $index
        } else {
            error "$source: point [expr {$index + 1}] is neither a two-level run nor a centre point"
        }
        incr index
    }
    if {[llength $corner] == 0 || [llength $centre] == 0} {
        error "[dict get $table path]: a screening table needs two-level runs and at least one\
            centre point, it has [llength $corner] and [llength $centre]"
    }
    set mirrors [mirror_pairs $units $corner]
    set result [dict create]
    foreach response [fitted_responses $study] {
        set usable  [usable $study $table $response]
        set dropped [lmap index $corner {if {$index in $usable} continue; set index}]
        foreach index $dropped {
            if {[dict exists $mirrors $index]} {
                lappend dropped [dict get $mirrors $index]
            }
        }
        set runs    [lmap index $corner {if {$index in $dropped} continue; set index}]
        set middles [lmap index $centre {if {$index ni $usable} continue; set index}]
        set values  [response_values $study $table $response $runs]
        set centres [response_values $study $table $response $middles]
        set effects [about_table $table "response $response" {
            main_effects $names [pick $units $runs] $values
        }]
        set keep [screening_keep $effects $factors]
        dict set result $response [dict create \
            effects   $effects \
            spreads   [dict get $keep spreads] \
            pse       [dict get $keep pse] \
            kept      [dict get $keep kept] \
            curvature [about_table $table "response $response" {curvature $values $centres}] \
            runs      [llength $runs] \
            centres   [llength $middles] \
            folded    [expr {[dict size $mirrors] > 0}] \
            left_out  [expr {[llength $corner] + [llength $centre] - [llength $runs] - [llength $middles]}]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Whole study
# ------------------------------------------------------------------------------

# Options are tables, a folder of run tables that stand in for running the
# plans, report, the report's path, and pending, the pending list.
proc ::doe::study_run {study root workers {options {}}} {
    variable extra_rounds
    variable extra_seed_offset
    set options [dict merge [dict create tables "" \
        report  [file join $root build doe [dict get $study name] report.md] \
        pending [file join $root signoff pending]] $options]
    set tables  [dict get $options tables]
    set started [clock milliseconds]
    set stages  [dict create]
    set names   [factor_names [dict get $study factors]]

    set screening_plan [plan_of_kind $study screening]
    set hypercube_plan [plan_of_kind $study hypercube]
    set heldout_plan   [plan_of_kind $study heldout]
    if {[dict get $study plans $hypercube_plan seed] == [dict get $study plans $heldout_plan seed]} {
        error "[dict get $study path]: the held-out plan must be drawn under its own seed"
    }
    set rows  [pending_read [dict get $options pending]]
    set sizes [design_sizes $study $root]
    if {$tables eq "" && [dict size $sizes] > 0} {
        write_widths $study $root $sizes
    }

    set stages    [stage_run $study $root $screening_plan $workers $stages $tables]
    set screening [screen $study [finished_table $study [dict get $stages $screening_plan path]]]
    set kept [dict create]
    dict for {response result} $screening {
        dict set kept $response [dict get $result kept]
    }
    plan_size_check [dict get $study plans $hypercube_plan runs] $names $kept

    set stages [stage_run $study $root $hypercube_plan $workers $stages $tables]
    set stages [stage_run $study $root $heldout_plan $workers $stages $tables]
    set vertex_plans  [plans_of_kind $study vertices]
    set drawn_plans   [plans_of_kind $study heldout_vertices]
    set tail_plans    [plans_of_kind $study tails]
    foreach plan [concat $vertex_plans $drawn_plans] {
        set stages [stage_run $study $root $plan $workers $stages $tables]
    }
    set run_tables [dict create]
    foreach plan [concat [list $screening_plan $hypercube_plan $heldout_plan] $vertex_plans $drawn_plans] {
        dict set run_tables $plan [finished_table $study [dict get $stages $plan path] \
            [plan_reach $study $plan]]
    }

    # Held-out groups, each judged apart: the held-out hypercube, the drawn
    # vertices and the tail points of each analysis point
    set groups [dict create $heldout_plan [dict get $run_tables $heldout_plan]]
    foreach plan $drawn_plans {
        dict set groups $plan [dict get $run_tables $plan]
    }
    foreach plan $tail_plans {
        dict for {name point} [dict get $study points] {
            set points [tail_points $study $kept $point [dict get $study plans $plan sigma]]
            if {[llength $points] == 0} {
                continue
            }
            set derived [figure_study $study [dict get $point responses] ${plan}_$name \
                [dict create kind coded points $points]]
            set stages [stage_run $derived $root ${plan}_$name $workers $stages $tables]
            dict set groups ${plan}_$name [finished_table $derived \
                [dict get $stages ${plan}_$name path]]
        }
    }

    # The vertices join the fit, and the spread comes from the hypercube alone.
    set spread_table [dict get $run_tables $hypercube_plan]
    set fit_table    $spread_table
    foreach plan $vertex_plans {
        set fit_table [join_tables $fit_table [dict get $run_tables $plan]]
    }
    set fit_tables    [list $fit_table]
    set spread_tables [list $spread_table]
    set models [dict create]
    foreach response [fitted_responses $study] {
        set model [fit_and_judge $study $response [dict get $kept $response] \
            $fit_table $groups $spread_table]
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
            candidates [dict get $base candidates] local [dict get $base local]]
        set stages [stage_run $study $root $plan $workers $stages $tables]
        dict set run_tables $plan [finished_table $study [dict get $stages $plan path]]
        set fit_table    [join_tables $fit_table [dict get $run_tables $plan]]
        set spread_table [join_tables $spread_table [dict get $run_tables $plan]]
        lappend fit_tables $fit_table
        lappend spread_tables $spread_table
        foreach response $rejected {
            set model [fit_and_judge $study $response [dict get $kept $response] \
                $fit_table $groups $spread_table]
            dict set model rounds $round
            dict set models $response $model
        }
    }

    set result [dict create study $study screening $screening models $models \
        figures [judge_sides $study $models $spread_tables] stages $stages tables $tables \
        constraints [constraint_misses $study $run_tables] \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}] \
        benches [expr {$tables eq "" ? [llength [study_benches $study]] : 0}] sizes $sizes \
        fit_tables $fit_tables spread_tables $spread_tables heldout_groups $groups]
    dict set result verdict [study_verdict $result $rows [dict get $options pending]]
    if {[dict get $options report] ne ""} {
        dict set result report [write_text [dict get $options report] "[study_report $result]\n"]
        write_text [file join [file dirname [dict get $options report]] models.tcl] \
            [models_text $result "doe study [dict get $study path]"]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

# PASS when every model and two-sided figure is accepted, OPEN when each
# rejected one stands in the pending list as doe:fit:NAME with its largest
# held-out share in the reason, FAIL otherwise. A doe:fit row that covers
# only accepted ones is stale and fails too, because the list holds unmet
# figures alone. A design-point study looks up its own rows,
# doe:fit:point:NAME, and no others.
proc ::doe::study_verdict {result rows pending} {
    set judged   [dict create]
    set problems {}
    set prefix   [expr {[dict size [dict get $result sizes]] > 0 ? "doe:fit:point:" : "doe:fit:"}]
    set rows [lmap row $rows {
        set key [dict get $row key]
        if {[string first $prefix $key] != 0
                || ($prefix eq "doe:fit:" && [string first doe:fit:point: $key] == 0)} continue
        set row
    }]
    dict for {response model} [dict get $result models] {
        dict set judged $response [list [dict get $model heldout accepted] \
            [dict get $model heldout largest_share]]
    }
    dict for {figure check} [dict get $result figures] {
        if {[dict exists $check skipped]} {
            lappend problems "$figure is not judged, because [dict get $check skipped]"
            continue
        }
        dict set judged $figure [list [dict get $check accepted] [dict get $check largest_share]]
    }
    set rejected {}
    set listed   {}
    dict for {name entry} $judged {
        lassign $entry accepted share
        if {$accepted} {
            continue
        }
        lappend rejected $name
        set figure   [format "%.1f %%" [expr {100.0 * $share}]]
        set covering [lmap row $rows {
            if {![string match [dict get $row key] $prefix$name]} continue
            set row
        }]
        set giving [lmap row $covering {
            if {[string first $figure [dict get $row reason]] < 0} continue
            set row
        }]
        if {[llength $covering] == 0} {
            lappend problems "$name is rejected at $figure of its spread and $pending has\
                no row $prefix$name"
        } elseif {[llength $giving] == 0} {
            set row [lindex $covering 0]
            lappend problems "$pending line [dict get $row line]: the row [dict get $row key]\
                does not give the figure of $name, $figure of its spread"
        } else {
            lappend listed [list $name [dict get [lindex $giving 0] key] $figure]
        }
    }
    set names [concat [dict keys [dict get $result models]] [dict keys [dict get $result figures]]]
    foreach row $rows {
        set key [dict get $row key]
        if {[llength [lmap name $names {
                if {![string match $key $prefix$name]} continue
                set name
            }]] == 0} {
            lappend problems "$pending line [dict get $row line]: the row $key names no response\
                or two-sided figure of the study"
            continue
        }
        set covers_rejected 0
        set covers_accepted {}
        dict for {name entry} $judged {
            if {![string match $key $prefix$name]} {
                continue
            }
            if {[lindex $entry 0]} {
                lappend covers_accepted $name
            } else {
                set covers_rejected 1
            }
        }
        if {!$covers_rejected && [llength $covers_accepted] > 0} {
            lappend problems "$pending line [dict get $row line]: the row $key is stale,\
                [join $covers_accepted {, }] is accepted"
        }
    }
    set verdict PASS
    if {[llength $problems] > 0} {
        set verdict FAIL
    } elseif {[llength $rejected] > 0} {
        set verdict OPEN
    }
    return [dict create verdict $verdict rejected $rejected listed $listed problems $problems]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc ::doe::study_report {result} {
    variable brute_force_points
    set study  [dict get $result study]
    set lines  [list "# Study [dict get $study name]" ""]
    set responses [dict keys [dict get $result models]]

    lappend lines "## 1. Runs" ""
    if {[dict size [dict get $result sizes]] > 0} {
        lappend lines "The design widths are held at the values of [dict get $study cell sizes]:\
            [join [lmap {name value} [dict get $result sizes] {
                string cat $name " " [format_number $value] " um"
            }] {, }]." ""
    }
    if {[dict get $result tables] ne ""} {
        lappend lines "The plans were read from the run tables in [dict get $result tables],\
            and nothing was run." "" "| plan | run table |" "|---|---|"
        dict for {plan stage} [dict get $result stages] {
            lappend lines "| $plan | [dict get $stage path] |"
        }
        lappend lines ""
    } else {
        lappend lines "The plans ran as below, each point through [dict get $result benches]\
            benches. Times are wall times of this run." "" \
            "| plan | ngspice runs | seconds |" "|---|---|---|"
        set total 0
        dict for {plan stage} [dict get $result stages] {
            lappend lines [format "| %s | %d | %.1f |" $plan [dict get $stage runs] \
                [dict get $stage seconds]]
            incr total [dict get $stage runs]
        }
        lappend lines [format "| all | %d | %.1f |" $total [dict get $result seconds]] ""
        if {$total > 0} {
            set brute [expr {$brute_force_points * [dict get $result benches]}]
            lappend lines [format "A brute-force sweep of five corners, three temperatures, two\
                supplies and 1,000 mismatch samples through the same benches takes %d runs,\
                %.0f times the %d of this study." $brute [expr {double($brute) / $total}] $total] ""
        }
    }

    lappend lines "## 2. Screening" "" "Each response keeps the factors whose added spread\
        exceeds twice Lenth's pseudo standard error (PSE) of the spreads or is among the five\
        largest, at most ten. Log responses are screened on their logarithm." ""
    lappend lines {*}[screening_lines [dict get $result screening] "### 2.%d %s"]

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
        lappend lines [format "| largest held-out error | %.6g (%.1f %%, %s point %d) |" \
            [dict get $check largest] [expr {100.0 * [dict get $check largest_share]}] \
            [dict get $check worst_group] [dict get $check worst_point]]
        lappend lines [format "| RMS held-out error | %.6g (%.1f %%) |" [dict get $check rms] \
            [expr {100.0 * [dict get $check rms_share]}]]
        lappend lines "| verdict | [expr {[dict get $check accepted] ? "accepted" : "rejected"}] |" ""
        lappend lines {*}[group_lines [dict get $model groups]] ""
        lappend lines {*}[largest_lines $study [dict get $model largest_errors]] ""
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
        lappend lines {*}[group_lines [dict get $check groups]] ""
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

    set verdict [dict get $result verdict]
    lappend lines "## 6. Verdict" ""
    foreach {label want} {accepted 1 rejected 0} {
        set list [lmap response $responses {
            if {[dict get $result models $response heldout accepted] != $want} continue
            set response
        }]
        lappend lines "- $label: [expr {[llength $list] ? [join $list {, }] : {none}}]"
    }
    foreach entry [dict get $verdict listed] {
        lassign $entry name key figure
        lappend lines "- $name, rejected at $figure of its spread, stands in the pending row $key"
    }
    foreach problem [dict get $verdict problems] {
        lappend lines "- $problem"
    }
    lappend lines "" "DOE [dict get $verdict verdict]"
    return [join $lines "\n"]
}

# Each held-out group's verdict, the spread being that of the hypercube runs
proc ::doe::group_lines {groups} {
    set lines [list "Each held-out group is judged apart against 10 % of the spread of the\
        hypercube runs." "" "| group | points | largest error | share | at point | RMS error | verdict |" \
        "|---|---|---|---|---|---|---|"]
    dict for {group check} $groups {
        lappend lines [format "| %s | %d | %.6g | %.1f %% | %d | %.6g | %s |" $group \
            [dict get $check used] [dict get $check largest] \
            [expr {100.0 * [dict get $check largest_share]}] [dict get $check worst_point] \
            [dict get $check rms] [expr {[dict get $check accepted] ? "accepted" : "rejected"}]]
    }
    return $lines
}

# The largest held-out errors with the conditions of their points
proc ::doe::largest_lines {study errors} {
    set lines [list "The largest held-out errors are below, with the local radius in sigma." "" \
        "| group | point | error | share | vdd | temp | nproc | pproc | local radius |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach entry $errors {
        set conditions [point_conditions $study [dict get $entry coded]]
        lappend lines [format "| %s | %d | %.6g | %.1f %% | %s | %s | %s | %s | %s |" \
            [dict get $entry group] [dict get $entry point] [dict get $entry error] \
            [expr {100.0 * [dict get $entry share]}] {*}[lmap name {vdd temp nproc pproc radius} {
                dict get $conditions $name
            }]]
    }
    return $lines
}

# Supply, temperature, process and local radius of a coded point, each "-"
# where the study has no such factor
proc ::doe::point_conditions {study coded} {
    set conditions [dict create vdd - temp - nproc - pproc - radius -]
    set squares 0.0
    set local   0
    foreach factor [dict get $study factors] value $coded {
        set physical [decode $factor $value]
        switch -- [dict get $factor kind] {
            supply      {dict set conditions vdd [format %.4g $physical]}
            temperature {dict set conditions temp [format %.4g $physical]}
            process     {dict set conditions [dict get $factor name] [format %.3g $physical]}
            local {
                set squares [expr {$squares + $physical * $physical}]
                incr local
            }
        }
    }
    if {$local > 0} {
        dict set conditions radius [format %.2f [expr {sqrt($squares)}]]
    }
    return $conditions
}
