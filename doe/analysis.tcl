# ------------------------------------------------------------------------------
# analysis.tcl : design-point ranking and its ngspice check
# ------------------------------------------------------------------------------

namespace eval ::doe {
    # A predicted effect agrees with its simulation within 10 % of the
    # simulated effect plus twice the model's RMS held-out error.
    variable check_share     0.10
    variable check_rms_times 2.0
    variable checked_effects 2
    # Effects this close, relative to the larger, tie and share a rank.
    variable tie_tolerance   1e-9
}

# ------------------------------------------------------------------------------
# Ranking
# ------------------------------------------------------------------------------

# The model's change in its unit as each factor goes from coded -1 to +1 with
# the others at the point, largest first. Ties keep the study's order.
proc ::doe::factor_effects {model coded} {
    variable tie_tolerance
    set names [dict get $model names]
    if {[llength $coded] != [llength $names]} {
        error "a point of [llength $coded] values for [llength $names] factors"
    }
    set effects {}
    set index 0
    foreach name $names {
        lassign [predict $model [list [lreplace $coded $index $index -1.0] \
            [lreplace $coded $index $index 1.0]]] low high
        lappend effects [list $name [expr {$high - $low}] $index]
        incr index
    }
    set sorted [lsort -command [list ::doe::effect_order $tie_tolerance] $effects]
    set ranked {}
    set rank   0
    set place  0
    set last   ""
    foreach entry $sorted {
        lassign $entry name effect
        incr place
        if {$last eq "" || [effect_order $tie_tolerance [list x $last] [list x $effect]] != 0} {
            set rank $place
        }
        set last $effect
        lappend ranked [dict create factor $name effect $effect rank $rank]
    }
    return $ranked
}

proc ::doe::effect_order {tolerance first second} {
    set a [expr {abs([lindex $first 1])}]
    set b [expr {abs([lindex $second 1])}]
    if {abs($a - $b) <= $tolerance * max($a, $b)} {
        return 0
    }
    return [expr {$a > $b ? -1 : 1}]
}

# ------------------------------------------------------------------------------
# ngspice check
# ------------------------------------------------------------------------------

# The coded points that set each of the largest effects of the point's
# accepted models at -1 and +1, and the comparisons they serve
proc ::doe::check_plan {study models point} {
    variable checked_effects
    set coded  [dict get $point coded]
    set names  [factor_names [dict get $study factors]]
    set points {}
    set checks {}
    foreach response [dict get $point responses] {
        set model [dict get $models $response]
        if {![dict get $model heldout accepted]} {
            continue
        }
        foreach entry [lrange [factor_effects $model $coded] 0 [expr {$checked_effects - 1}]] {
            set index [lsearch -exact $names [dict get $entry factor]]
            set ends {}
            foreach level {-1.0 1.0} {
                set setting [lreplace $coded $index $index $level]
                set place [lsearch -exact $points $setting]
                if {$place < 0} {
                    lappend points $setting
                    set place [expr {[llength $points] - 1}]
                }
                lappend ends $place
            }
            lappend checks [dict create response $response factor [dict get $entry factor] \
                predicted [dict get $entry effect] low [lindex $ends 0] high [lindex $ends 1] \
                rms [dict get $model heldout rms]]
        }
    }
    return [dict create points $points checks $checks]
}

# The study cut down to the point's responses and their flags, with the check
# plan as its only plan, so that only their benches run
proc ::doe::check_study {study name point points} {
    return [figure_study $study [dict get $point responses] check_$name \
        [dict create kind coded points $points]]
}

# Each check against the simulated effect, a miss where they part by more
# than the allowance or where a flag leaves an end out
proc ::doe::judge_checks {study checks table} {
    variable check_share
    variable check_rms_times
    set judged {}
    foreach check $checks {
        set response [dict get $check response]
        set flag     [dict get $study responses $response flag]
        set ends     [list [dict get $check low] [dict get $check high]]
        set lost {}
        foreach index $ends {
            if {$flag ne "" && [lindex [dict get $table values $flag] $index] != 1.0} {
                lappend lost [expr {$index + 1}]
            }
        }
        if {[llength $lost] > 0} {
            dict set check simulated ""
            dict set check allowed ""
            dict set check agrees 0
            dict set check reason "$flag is lost at check point [join $lost { and }]"
            lappend judged $check
            continue
        }
        lassign [lmap index $ends {lindex [dict get $table values $response] $index}] low high
        set simulated [expr {$high - $low}]
        set allowed   [expr {$check_share * abs($simulated) + $check_rms_times * [dict get $check rms]}]
        dict set check simulated $simulated
        dict set check allowed $allowed
        dict set check agrees [expr {abs([dict get $check predicted] - $simulated) <= $allowed}]
        dict set check reason ""
        lappend judged $check
    }
    return $judged
}

# ------------------------------------------------------------------------------
# Whole analysis
# ------------------------------------------------------------------------------

# Options are tables, the folder of the study's run tables, checks, a folder
# of the analysis's own run tables that stand in for running them, report
# and pending.
proc ::doe::analyse_run {study root workers {options {}}} {
    set build [file join $root build doe [dict get $study name]]
    set options [dict merge [dict create tables $build checks "" \
        report  [file join $build analysis.md] \
        pending [file join $root signoff pending]] $options]
    if {[llength [dict get $study design]] == 0} {
        error "[dict get $study path]: the study holds no design widths, so it has no analysis"
    }
    if {[dict size [dict get $study points]] == 0} {
        error "[dict get $study path]: the study names no analysis point"
    }
    widths_check $study $root [dict get $options tables]
    set fitted [study_run $study $root $workers [dict create tables [dict get $options tables] \
        report "" pending [dict get $options pending]]]
    set models [dict get $fitted models]
    set rows   [pending_read [dict get $options pending]]
    set runs   [dict get $options checks]

    set points [dict create]
    dict for {name point} [dict get $study points] {
        set plan  [check_plan $study $models $point]
        set entry [dict create point $point checks {}]
        if {[llength [dict get $plan checks]] > 0} {
            set derived [check_study $study $name $point [dict get $plan points]]
            set table   [analysis_table $derived $root check_$name $workers $runs]
            dict set entry checks [judge_checks $derived [dict get $plan checks] $table]
            dict set entry table [dict get $table path]
        }
        dict set points $name $entry
    }
    set result [dict create study $study fitted $fitted points $points \
        sizes [design_sizes $study $root] checks $runs compares {} plots [dict create] \
        report_folder [file dirname [dict get $options report]]]
    if {[dict size [dict get $study compares]] > 0} {
        set compares [compare_run $study $root $workers $fitted $runs]
        dict set result compares $compares
        set folder [file join $build plots]
        dict for {name entry} [dict get $compares results] {
            if {[dict exists $entry polynomial]} {
                dict set result plots $name [compare_plots $folder [string map {: _} $name] $entry \
                    [unit_of $study [lindex [dict get $entry sides] 0]]]
            }
        }
    }
    dict set result worsts [dict create]
    if {[dict size [dict get $study worsts]] > 0} {
        dict set result worsts [worst_run $study $root $workers $fitted $runs]
    }
    dict set result verdict [analyse_verdict $result $rows [dict get $options pending]]
    dict set result report [write_text [dict get $options report] "[analyse_report $result]\n"]
    return $result
}

# Every miss of the analysis as its pending key and the phrases its row
# must give
proc ::doe::analysis_misses {result} {
    set misses [dict create]
    dict for {name entry} [dict get $result points] {
        foreach check [dict get $entry checks] {
            if {![dict get $check agrees]} {
                dict lappend misses "doe:analyse:rank:[dict get $check response]:$name" \
                    [dict get $check factor]
            }
        }
    }
    dict for {name entry} [dict get $result worsts] {
        set corner [dict get $entry corner]
        dict for {side found} [dict get $entry sides] {
            if {[llength [dict get $found phrases]] > 0} {
                dict set misses doe:analyse:worst:$side:$corner [dict get $found phrases]
            }
        }
        if {[llength [dict get $entry phrases]] > 0} {
            dict set misses doe:analyse:worst:$name [dict get $entry phrases]
        }
    }
    if {[dict size [dict get $result compares]] == 0} {
        return $misses
    }
    dict for {name entry} [dict get $result compares results] {
        if {[dict exists $entry skipped]} {
            dict set misses doe:analyse:mc:$name [list [dict get $entry skipped]]
            continue
        }
        if {![dict get $entry comparison agrees]} {
            dict set misses doe:analyse:mc:$name [dict get $entry comparison phrases]
        }
        if {![dict get $entry paired agrees]} {
            dict set misses doe:analyse:paired:$name [dict get $entry paired phrases]
        }
    }
    return $misses
}

# Every key that a miss of the study's analysis can take, by kind
proc ::doe::analysis_keys {study} {
    set keys [dict create rank {} mc {} paired {} worst {}]
    dict for {name point} [dict get $study points] {
        foreach response [dict get $point responses] {
            dict lappend keys rank doe:analyse:rank:$response:$name
        }
    }
    foreach name [dict keys [dict get $study compares]] {
        dict lappend keys mc doe:analyse:mc:$name
        dict lappend keys paired doe:analyse:paired:$name
    }
    dict for {figure worst} [dict get $study worsts] {
        foreach corner [dict get $study worstcase corners] {
            foreach name [lsort -unique [concat $figure [figure_sides $study $figure]]] {
                dict lappend keys worst doe:analyse:worst:$name:$corner
            }
        }
    }
    return $keys
}

# PASS when every check and comparison agrees, OPEN when each miss stands in
# the pending list under its key (doe:analyse:rank:RESPONSE:POINT,
# doe:analyse:mc:FIGURE:POINT, doe:analyse:paired:FIGURE:POINT or
# doe:analyse:worst:FIGURE:CORNER) with a
# reason that gives each of its figures, FAIL otherwise. A row under these
# keys that covers no miss is stale and fails. A rejected model is not
# ranked, so the study's OPEN leaves the analysis OPEN too.
proc ::doe::analyse_verdict {result rows pending} {
    set misses   [analysis_misses $result]
    set problems {}
    set listed   {}
    dict for {key phrases} $misses {
        set covering [lmap row $rows {
            if {![string match [dict get $row key] $key]} continue
            set row
        }]
        if {[llength $covering] == 0} {
            lappend problems "the analysis misses at $key ([join $phrases {, }]) and\
                $pending has no row $key"
            continue
        }
        set row [lindex $covering 0]
        set unnamed [lmap phrase $phrases {
            if {[string first $phrase [dict get $row reason]] >= 0} continue
            set phrase
        }]
        if {[llength $unnamed] > 0} {
            lappend problems "$pending line [dict get $row line]: the row [dict get $row key]\
                does not give [join $unnamed {, }]"
        } else {
            lappend listed [list $key [dict get $row key]]
        }
    }
    set keys [analysis_keys [dict get $result study]]
    foreach row $rows {
        set key [dict get $row key]
        if {![regexp {^doe:analyse:(rank|mc|paired|worst):} $key -> kind]} {
            continue
        }
        if {[llength [lsearch -all -glob -inline [dict get $keys $kind] $key]] == 0} {
            set named [dict get {rank "response at an analysis point" mc comparison
                paired comparison worst "searched figure or side at a corner"} $kind]
            lappend problems "$pending line [dict get $row line]: the row $key names no $named\
                of the study"
            continue
        }
        set covers 0
        foreach missed [dict keys $misses] {
            if {[string match $key $missed]} {
                set covers 1
            }
        }
        if {!$covers} {
            lappend problems "$pending line [dict get $row line]: the row $key is stale, the\
                analysis agrees there"
        }
    }
    if {[dict get $result fitted verdict verdict] eq "FAIL"} {
        lappend problems "the study's own verdict on its models is DOE FAIL"
    }
    set verdict PASS
    if {[llength $problems] > 0} {
        set verdict FAIL
    } elseif {[dict size $misses] > 0 || [dict get $result fitted verdict verdict] eq "OPEN"} {
        set verdict OPEN
    }
    return [dict create verdict $verdict misses $misses listed $listed problems $problems]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# The settings of a point other than the local factors, in physical values
proc ::doe::point_description {study point} {
    set parts {}
    if {[dict get $point corner] ne ""} {
        lappend parts [dict get $point corner]
    }
    foreach factor [dict get $study factors] value [dict get $point coded] {
        set kind [dict get $factor kind]
        if {$kind eq "local" || ($kind eq "process" && [dict get $point corner] ne "")} {
            continue
        }
        set unit [dict get {size " um" supply " V" temperature " C" process ""} $kind]
        lappend parts "[dict get $factor name] [format_number [decode $factor $value]]$unit"
    }
    return [join $parts ", "]
}

proc ::doe::unit_of {study response} {
    set unit [dict get $study responses $response unit]
    return [expr {$unit eq "" ? "" : " $unit"}]
}

proc ::doe::analyse_report {result} {
    set study  [dict get $result study]
    set models [dict get $result fitted models]
    set lines  [list "# Analysis of [dict get $study name]" ""]

    lappend lines "## 1. Sensitivity ranking" ""
    set sizes [dict get $result sizes]
    lappend lines "The models are those of the study's held-out check, fitted on the run tables in\
        [dict get $result fitted tables] at the design widths of\
        [dict get $study cell sizes] below." "" "| size | um |" "|---|---|"
    dict for {name value} $sizes {
        lappend lines "| $name | [format_number $value] |"
    }
    lappend lines "" "The effect of a factor is the model's change in the response's unit as the\
        factor goes from coded -1 to +1 with every other factor at the analysis point, where the\
        local factors sit at zero offset. Factors are listed by the size of their effect, and\
        effects that tie share a rank." ""
    set number 0
    dict for {name entry} [dict get $result points] {
        incr number
        set point [dict get $entry point]
        lappend lines "### 1.$number $name" "" "The point is [point_description $study $point]." ""
        foreach response [dict get $point responses] {
            set model [dict get $models $response]
            set check [dict get $model heldout]
            if {![dict get $check accepted]} {
                lappend lines [format "%s is not ranked, because the held-out rule rejects its\
                    model, whose largest error is %.4g%s, %.1f %% of its spread." $response \
                    [dict get $check largest] [unit_of $study $response] \
                    [expr {100.0 * [dict get $check largest_share]}]] ""
                continue
            }
            lappend lines "The factors of $response rank as below." "" \
                "| rank | factor | effect[unit_of $study $response] |" "|---|---|---|"
            foreach effect [factor_effects $model [dict get $point coded]] {
                lappend lines [format "| %d | %s | %+.4g |" [dict get $effect rank] \
                    [dict get $effect factor] [dict get $effect effect]]
            }
            lappend lines ""
        }
    }
    incr number
    lappend lines "### 1.$number Models" "" "The coefficients of each accepted model are in coded\
        units, in the form of the reference paper's Table I." ""
    dict for {response model} $models {
        if {![dict get $model heldout accepted]} {
            continue
        }
        lappend lines [format "%s is %s on %d runs, fitted %s, with an RMS held-out error of\
            %.4g%s." $response [dict get $model form] [dict get $model used] \
            [expr {[dict get $model transform] eq "log" ? "on the logarithm" : "on the value"}] \
            [dict get $model heldout rms] [unit_of $study $response]] ""
        lappend lines {*}[coefficient_lines $model] ""
    }

    lappend lines "## 2. ngspice check of the largest effects" ""
    if {[dict get $result checks] ne ""} {
        lappend lines "The check runs were read from the tables in [dict get $result checks],\
            and nothing was run." ""
    }
    lappend lines "The two largest effects of each ranked response are simulated with the factor\
        at -1 and +1 and the others at the point. A check agrees when the predicted and simulated\
        effects differ by no more than 10 % of the simulated effect plus twice the model's RMS\
        held-out error." "" \
        "| point | response | factor | predicted | simulated | difference | allowed | verdict |" \
        "|---|---|---|---|---|---|---|---|"
    dict for {name entry} [dict get $result points] {
        foreach check [dict get $entry checks] {
            if {[dict get $check simulated] eq ""} {
                lappend lines [format "| %s | %s | %s | %+.4g | | | | miss, %s |" $name \
                    [dict get $check response] [dict get $check factor] \
                    [dict get $check predicted] [dict get $check reason]]
                continue
            }
            lappend lines [format "| %s | %s | %s | %+.4g | %+.4g | %.4g | %.4g | %s |" $name \
                [dict get $check response] [dict get $check factor] [dict get $check predicted] \
                [dict get $check simulated] \
                [expr {abs([dict get $check predicted] - [dict get $check simulated])}] \
                [dict get $check allowed] [expr {[dict get $check agrees] ? "agrees" : "miss"}]]
        }
    }
    lappend lines ""

    if {[dict size [dict get $result compares]] > 0} {
        lappend lines {*}[compare_report $result]
    } else {
        lappend lines "## 3. Monte Carlo at the analysis points" "" \
            "The study names no Monte Carlo comparison, so none is made." ""
    }
    if {[dict size [dict get $result worsts]] > 0} {
        lappend lines {*}[worst_report $result 4]
    } else {
        lappend lines "## 4. Worst-case factor sets" "" "The study searches no worst case." ""
    }
    set number 4

    set verdict [dict get $result verdict]
    set fitted  [dict get $result fitted verdict]
    incr number
    lappend lines "## $number. Verdict" "" "The study's own verdict on its models is\
        DOE [dict get $fitted verdict]."
    foreach problem [dict get $fitted problems] {
        lappend lines "- $problem"
    }
    lappend lines ""
    foreach entry [dict get $verdict listed] {
        lassign $entry key row
        lappend lines "- the analysis misses at $key, which stands in the pending row $row"
    }
    foreach problem [dict get $verdict problems] {
        lappend lines "- $problem"
    }
    lappend lines "" "ANALYSIS [dict get $verdict verdict]"
    return [join $lines "\n"]
}
