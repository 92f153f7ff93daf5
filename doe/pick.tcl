# ------------------------------------------------------------------------------
# pick.tcl : sizing step, least area over the width grid
# ------------------------------------------------------------------------------

namespace eval ::doe {
    # The kit draws widths on a 5 nm grid.
    variable kit_grid_nm 5
    # Guard band of a mismatch row in the row's sigmas, two standard errors
    # of the mean minus 3 sigma of 40 samples (design review DR-41)
    variable pick_guard_sigmas 0.75
}

# ------------------------------------------------------------------------------
# Model file
# ------------------------------------------------------------------------------

# Models and figures of a model file, each model checked before use
proc ::doe::models_read {path} {
    set text [read_text $path "model file"]
    set body [join [lmap line [split $text "\n"] {
        if {[string index [string trim $line] 0] eq "#"} continue
        set line
    }] "\n"]
    if {[catch {dict size $body}] || [lsort [dict keys $body]] ne {figures models}} {
        error "$path: not a model file, it holds no models and figures"
    }
    dict for {response model} [dict get $body models] {
        if {[catch {dict size $model}]} {
            error "$path: model $response is no dict"
        }
        foreach key {names terms coefficients transform form spread accepted largest share} {
            if {![dict exists $model $key]} {
                error "$path: model $response has no $key"
            }
        }
        if {[llength [dict get $model terms]] != [llength [dict get $model coefficients]]} {
            error "$path: model $response has [llength [dict get $model terms]] terms and\
                [llength [dict get $model coefficients]] coefficients"
        }
        foreach coefficient [dict get $model coefficients] {
            if {![string is double -strict $coefficient]} {
                error "$path: model $response has the coefficient '$coefficient', which is no number"
            }
        }
        foreach key {spread largest} {
            if {![string is double -strict [dict get $model $key]] || [dict get $model $key] < 0.0} {
                error "$path: model $response has $key '[dict get $model $key]', which is no size"
            }
        }
        if {[dict get $model transform] ni {none log}} {
            error "$path: model $response has the transform '[dict get $model transform]'"
        }
        if {[dict get $model accepted] ni {0 1}} {
            error "$path: model $response is neither accepted nor rejected"
        }
        if {[catch {model_quadratic $model} message]} {
            error "$path: model $response: $message"
        }
    }
    dict for {figure check} [dict get $body figures] {
        foreach key {accepted largest} {
            if {[catch {dict get $check $key}]} {
                error "$path: figure $figure has no $key"
            }
        }
    }
    return $body
}

# ------------------------------------------------------------------------------
# Specification rows
# ------------------------------------------------------------------------------

# A TOML value as a list: a string, a number or an array of them
proc ::doe::toml_list {text} {
    set text [string trim $text]
    if {[string index $text 0] eq "\["} {
        if {[string index $text end] ne "\]"} {
            error "array '$text' does not end"
        }
        set text [string range $text 1 end-1]
        return [lmap item [split $text ","] {
            set item [string trim [string trim $item] {"}]
            if {$item eq ""} continue
            set item
        }]
    }
    return [list [string trim $text {"}]]
}

# An inline TOML table such as {vdd = 1.08, temp = [-40, 125]} as a dict of
# lists
proc ::doe::toml_inline {text} {
    set text [string trim $text]
    if {[string index $text 0] ne "\{" || [string index $text end] ne "\}"} {
        error "inline table '$text' is not in braces"
    }
    set text [string range $text 1 end-1]
    set result [dict create]
    while {[string trim $text] ne ""} {
        if {![regexp {^\s*([a-z_]+)\s*=\s*(\[[^\]]*\]|[^,]+)\s*(,|$)(.*)$} $text -> key value -> rest]} {
            error "inline table entry '[string trim $text]' does not read"
        }
        dict set result $key [toml_list $value]
        set text $rest
    }
    return $result
}

# The binding rows of the study's cell as the sizing step judges them: the
# figure or response of the study that each holds, its conditions, its bound
# and whether it samples mismatch. Stretch rows gate nothing and are left out.
proc ::doe::pick_rows {study root} {
    set config  [file join $root [dict get $study cell benches]]
    set specs   [spec_rows $config $root]
    set corners [config_tables $config $root corner]
    set cell    [dict get $study cell name]
    if {[dict size $corners] == 0} {
        error "$config names no corner"
    }
    dict for {name corner} $corners {
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$config line [dict get $corner line]: corner $name has no $key"
            }
        }
    }
    set rows {}
    dict for {name spec} $specs {
        if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
            continue
        }
        set figure [dict get $spec figure]
        lassign [row_limit $specs $name] sense limit unit
        set row [dict create name $name sense $sense limit $limit unit $unit line [dict get $spec line]]
        if {$figure eq "$cell.area_um2"} {
            dict set row kind outline
            lappend rows $row
            continue
        }
        if {![dict exists $spec cell] || [dict get $spec cell] ne $cell} {
            continue
        }
        lassign [split $figure .] bench printed
        set found ""
        dict for {side_figure pair} [dict get $study sides] {
            if {$side_figure eq $printed
                    && [dict get $study responses [lindex $pair 0] bench] eq $bench} {
                set found [list figure $pair]
            }
        }
        if {$found eq "" && [dict exists $study responses $printed]
                && [dict get $study responses $printed bench] eq $bench} {
            set role [dict get $study responses $printed role]
            set found [list [expr {$role eq "constraint" ? "constraint" : "figure"}] [list $printed]]
        }
        if {$found eq ""} {
            error "$config line [dict get $spec line]: row $name holds $figure, which is no figure of\
                [dict get $study path]"
        }
        lassign $found kind sides
        if {$kind eq "figure" && $sense eq "max"} {
            error "$config line [dict get $spec line]: row $name holds $figure from above,\
                and the sizing step searches for the least"
        }
        dict set row kind $kind
        dict set row figure $printed
        dict set row sides $sides
        dict set row mismatch [dict exists $spec samples]
        if {[dict get $row mismatch] && $kind eq "figure"
                && (![dict exists $spec statistic] || [dict get $spec statistic] ne "3sigma")} {
            error "$config line [dict get $spec line]: row $name samples mismatch with no 3sigma statistic"
        }
        set names [dict keys $corners]
        if {[dict exists $spec corners]} {
            set names [toml_list [dict get $spec corners]]
        }
        set at [expr {[dict exists $spec at] ? [toml_inline [dict get $spec at]] : [dict create]}]
        dict for {key values} $at {
            if {$key ni {vdd temp}} {
                error "$config line [dict get $spec line]: row $name sets $key, which the study does not vary"
            }
        }
        set conditions {}
        foreach corner $names {
            if {![dict exists $corners $corner]} {
                error "$config line [dict get $spec line]: row $name names corner $corner, which is not defined"
            }
            set supplies [expr {[dict exists $at vdd] ? [dict get $at vdd] : [dict get $corners $corner vdd]}]
            set temperatures [expr {[dict exists $at temp] ? [dict get $at temp] : [dict get $corners $corner temp]}]
            foreach vdd $supplies {
                foreach temp $temperatures {
                    lappend conditions [dict create corner $corner \
                        process [dict get $corners $corner process] vdd $vdd temp $temp]
                }
            }
        }
        dict set row conditions $conditions
        lappend rows $row
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Width grid
# ------------------------------------------------------------------------------

# The values of each size factor on the grid of the given step, from the low
# end up to the high end
proc ::doe::pick_grid {study step} {
    variable kit_grid_nm
    set step_nm [expr {round($step * 1000.0)}]
    if {!($step > 0.0) || abs($step * 1000.0 - $step_nm) > 1e-6 || $step_nm % $kit_grid_nm} {
        error "pick step $step um is not a whole number of the kit's $kit_grid_nm nm grid"
    }
    set grid [dict create]
    foreach index [factor_columns [dict get $study factors] size] {
        set factor [lindex [dict get $study factors] $index]
        set low  [expr {round([dict get $factor low] * 1000.0)}]
        set high [expr {round([dict get $factor high] * 1000.0)}]
        if {$low % $kit_grid_nm || $high % $kit_grid_nm} {
            error "size factor [dict get $factor name] has an end off the kit's $kit_grid_nm nm grid"
        }
        if {($high - $low) % $step_nm} {
            error "size factor [dict get $factor name]: its high end [dict get $factor high] um is\
                not on the $step um grid from its low end [dict get $factor low] um"
        }
        set values {}
        for {set value $low} {$value <= $high} {incr value $step_nm} {
            lappend values [format_number [expr {$value / 1000.0}]]
        }
        dict set grid [dict get $factor name] $values
    }
    if {[dict size $grid] == 0} {
        error "[dict get $study path]: the study varies no size, so there is nothing to pick"
    }
    return $grid
}

# Every combination of the grid's values, the last factor changing fastest
proc ::doe::pick_candidates {grid} {
    set candidates {{}}
    dict for {name values} $grid {
        set grown {}
        foreach candidate $candidates {
            foreach value $values {
                lappend grown [concat $candidate [list $name $value]]
            }
        }
        set candidates $grown
    }
    return $candidates
}

# ------------------------------------------------------------------------------
# Predicted worst cases
# ------------------------------------------------------------------------------

# What the search needs of the study and its models: the quadratic form of
# each model, the eigenbasis of its local part, which is the same at every
# candidate, and the sphere of the local factors
proc ::doe::pick_problem {study models figures rows radius} {
    lassign [worst_geometry $study $radius] box sphere coded_radius half
    set forms [dict create]
    dict for {response model} $models {
        set form [model_quadratic $model]
        set local_hessian [lmap i $sphere {lmap j $sphere {lindex [dict get $form hessian] $i $j}}]
        lassign [symmetric_eigen $local_hessian] values vectors
        dict set forms $response [dict create form $form hessian $local_hessian \
            values $values vectors $vectors \
            transform [dict get $model transform] accepted [dict get $model accepted] \
            largest [dict get $model largest]]
    }
    return [dict create study $study rows $rows forms $forms figures $figures sphere $sphere \
        radius $coded_radius half $half sigmas $radius]
}

# The coded point of a candidate's sizes at a row's condition, the local
# factors at zero
proc ::doe::pick_point {study sizes condition} {
    lassign [dict get $::doe::corner_positions [dict get $condition process]] nproc pproc
    return [lmap factor [dict get $study factors] {
        set name [dict get $factor name]
        switch [dict get $factor kind] {
            size        {code $factor [dict get $sizes $name]}
            supply      {code $factor [dict get $condition vdd]}
            temperature {code $factor [dict get $condition temp]}
            process     {code $factor [set $name]}
            local       {expr {0.0}}
            default     {error "factor $name of kind [dict get $factor kind] has no value at a condition"}
        }
    }]
}

# A response's value at the point, and with mismatch its least over the
# local sphere, solved in the eigenbasis of the local part
proc ::doe::pick_side {entry point sphere radius mismatch} {
    set form    [dict get $entry form]
    set nominal [quadratic_value $form $point]
    set worst   $nominal
    if {$mismatch} {
        set gradient [quadratic_gradient $form $point]
        set local    [lmap index $sphere {lindex $gradient $index}]
        lassign [trust_region $local [dict get $entry hessian] $radius \
            [list [dict get $entry values] [dict get $entry vectors]]] step value
        set worst [expr {$nominal + $value}]
    }
    set transform [dict get $entry transform]
    return [list [untransform $nominal $transform] [untransform $worst $transform]]
}

# The row's predicted worst case at a candidate, over its conditions, with
# the condition, the nominal value there and the row's sigma
proc ::doe::pick_row_worst {problem row sizes} {
    set study [dict get $problem study]
    set best {}
    foreach condition [dict get $row conditions] {
        set point [pick_point $study $sizes $condition]
        set nominal Inf
        set worst   Inf
        foreach side [dict get $row sides] {
            lassign [pick_side [dict get $problem forms $side] $point [dict get $problem sphere] \
                [dict get $problem radius] [dict get $row mismatch]] value least
            set nominal [expr {min($nominal, $value)}]
            set worst   [expr {min($worst, $least)}]
        }
        if {$best eq "" || $worst < [dict get $best worst]} {
            set best [dict create worst $worst nominal $nominal condition $condition]
        }
    }
    # The drop to the 3 sigma worst case is 3 sigma for a linear local part.
    dict set best sigma [expr {[dict get $row mismatch] ?
        ([dict get $best nominal] - [dict get $best worst]) / [dict get $problem sigmas] : 0.0}]
    return $best
}

# Whether every side and the two-sided figure of a row are accepted, and the
# largest held-out error among them
proc ::doe::pick_row_model {problem row} {
    set accepted 1
    set largest  0.0
    foreach side [dict get $row sides] {
        set entry [dict get $problem forms $side]
        if {![dict get $entry accepted]} {
            set accepted 0
        }
        set largest [expr {max($largest, [dict get $entry largest])}]
    }
    set figure [dict get $row figure]
    if {[llength [dict get $row sides]] > 1} {
        if {![dict exists $problem figures $figure] || ![dict get $problem figures $figure accepted]} {
            set accepted 0
        } else {
            set largest [expr {max($largest, [dict get $problem figures $figure largest])}]
        }
    }
    return [list $accepted $largest]
}

# Each row at a candidate: predicted worst case, the model's largest
# held-out error, the guard band, the margin in the unit and relative to the
# limit, and how it is judged
proc ::doe::pick_evaluate {problem candidate area guards lost} {
    variable pick_guard_sigmas
    set judged [dict create]
    set feasible 1
    set least Inf
    foreach row [dict get $problem rows] {
        set name  [dict get $row name]
        set extra [expr {[dict exists $guards $name] ? [dict get $guards $name] : 0.0}]
        switch [dict get $row kind] {
            outline {
                set margin [expr {[dict get $row sense] eq "max" ?
                    [dict get $row limit] - $area : $area - [dict get $row limit]}]
                set entry [dict create how outline predicted $area error 0.0 guard 0.0 margin $margin]
            }
            constraint {
                set refused [pick_lost_refuses $candidate $lost]
                set entry [dict create how constraint refused $refused]
                if {$refused ne ""} {
                    set feasible 0
                }
                dict set judged $name $entry
                continue
            }
            figure {
                lassign [pick_row_model $problem $row] accepted largest
                if {!$accepted} {
                    dict set judged $name [dict create how "design point"]
                    continue
                }
                set found [pick_row_worst $problem $row $candidate]
                set guard [expr {$pick_guard_sigmas * [dict get $found sigma] + $extra}]
                set predicted [dict get $found worst]
                set margin [expr {[dict get $row sense] eq "min" ?
                    $predicted - $largest - $guard - [dict get $row limit] :
                    [dict get $row limit] - $predicted - $largest - $guard}]
                set entry [dict create how model predicted $predicted error $largest guard $guard \
                    margin $margin condition [dict get $found condition] sigma [dict get $found sigma]]
            }
        }
        set relative [expr {$margin / abs([dict get $row limit])}]
        dict set entry relative $relative
        dict set judged $name $entry
        set least [expr {min($least, $relative)}]
        if {$margin < 0.0} {
            set feasible 0
        }
    }
    return [dict create rows $judged feasible $feasible least $least]
}

# A point of the sizing study that lost its value in half select refuses
# every candidate with an access device at least as wide and a pull-down at
# most as wide, the two widths whose ratio sets the half-select fight.
proc ::doe::pick_lost_refuses {candidate lost} {
    foreach point $lost {
        if {[dict get $candidate w_ax] >= [dict get $point w_ax] - 1e-9
                && [dict get $candidate w_pd] <= [dict get $point w_pd] + 1e-9} {
            return [dict get $point source]
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

# The area classes of the candidates, least first, each with its candidates
# in grid order
proc ::doe::pick_classes {candidates areas} {
    set classes [dict create]
    foreach candidate $candidates area $areas {
        dict lappend classes [format %.6f $area] $candidate
    }
    return [lmap key [lsort -real [dict keys $classes]] {
        list $key [dict get $classes $key]
    }]
}

# The least area class that holds a feasible candidate, and in it the
# candidate with the largest least margin, the first in grid order on a tie.
# Excluded candidates are skipped. Whole classes are judged, and no class is
# begun that would take the count past the limit, so that a grid with no
# feasible candidate ends in a bounded time. Returns the pick or none, the
# best of the infeasible ones, the count of candidates and of classes judged.
proc ::doe::pick_search {problem classes guards excluded lost {limit Inf}} {
    set judged 0
    set searched 0
    set best_miss ""
    foreach class $classes {
        lassign $class area candidates
        if {$searched > 0 && $judged + [llength $candidates] > $limit} {
            break
        }
        incr searched
        set best ""
        foreach candidate $candidates {
            if {$candidate in $excluded} {
                continue
            }
            set result [pick_evaluate $problem $candidate $area $guards $lost]
            incr judged
            set entry [dict create sizes $candidate area $area result $result]
            if {[dict get $result feasible]} {
                if {$best eq "" || [dict get $result least] > [dict get $best result least]} {
                    set best $entry
                }
            } elseif {$best_miss eq "" || [dict get $result least] > [dict get $best_miss result least]} {
                set best_miss $entry
            }
        }
        if {$best ne ""} {
            return [dict create pick $best miss $best_miss judged $judged classes $searched]
        }
    }
    return [dict create pick "" miss $best_miss judged $judged classes $searched]
}

# Rounds of search and candidate check. The check command is called with the
# round and the pick, and returns its misses as a dict of row to shortfall
# and whether the candidate can be decided at all. A shortfall grows that
# row's guard band and the search starts again, and a candidate that cannot
# be decided is left out of later rounds.
proc ::doe::pick_rounds {problem classes lost rounds check {limit Inf}} {
    set guards   [dict create]
    set excluded {}
    set history  {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set found [pick_search $problem $classes $guards $excluded $lost $limit]
        set entry [dict create round $round guards $guards judged [dict get $found judged] \
            classes [dict get $found classes] pick [dict get $found pick] miss [dict get $found miss]]
        if {[dict get $found pick] eq ""} {
            lappend history $entry
            set reason "no candidate of the grid is feasible"
            if {[dict get $found classes] < [llength $classes]} {
                set reason "no candidate of the [dict get $found judged] judged in the\
                    [dict get $found classes] least area classes is feasible"
            }
            return [dict create taken "" history $history reason $reason]
        }
        set outcome [{*}$check $round [dict get $found pick]]
        dict set entry check $outcome
        lappend history $entry
        if {![dict get $outcome decided]} {
            lappend excluded [dict get $found pick sizes]
            continue
        }
        if {[dict size [dict get $outcome misses]] == 0} {
            return [dict create taken [dict get $found pick] history $history reason ""]
        }
        dict for {row shortfall} [dict get $outcome misses] {
            set before [expr {[dict exists $guards $row] ? [dict get $guards $row] : 0.0}]
            dict set guards $row [expr {$before + $shortfall}]
        }
    }
    return [dict create taken "" history $history reason "the $rounds rounds ran out"]
}

# ------------------------------------------------------------------------------
# Sizes table
# ------------------------------------------------------------------------------

proc ::doe::sizes_text {sizes command} {
    set lines [list \
        "# ------------------------------------------------------------------------------" \
        "# sizes.tcl : drawn widths and lengths of the 8T bitcell, um" \
        "# ------------------------------------------------------------------------------" \
        "# Generated by $command, which picked the widths" \
        "# (\"doe, the DOE sizing tool method\", sizing step). Do not edit." \
        ""]
    dict for {name value} $sizes {
        lappend lines [format "set %-4s %s" $name [format_number $value]]
    }
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Candidate check
# ------------------------------------------------------------------------------

# The candidate's design-point study and analyses, and the rows' own runs on
# its extracted cell through signoff. A candidate whose design-point model of
# a binding figure is rejected, or whose Monte Carlo comparison disagrees,
# cannot be decided. A simulated worst case or a sign-off figure under its
# row's limit is a miss by the shortfall.
proc ::doe::pick_check {study root workers problem round pick} {
    set folder [file join $root build doe pick round_$round]
    file delete -force $folder
    file mkdir $folder
    set sizes [dict merge [cell_sizes $study $root] [dict get $pick sizes]]
    set sizes_path [file normalize [file join $folder sizes.tcl]]
    write_text $sizes_path [sizes_text $sizes "doe pick [dict get $study path], round $round"]
    set pending [write_text [file join $folder pending] "# no rows: the candidate's misses are read here\n"]

    # The kept sizes are those of the design-point study that make doe has
    # just run, so their plans resume from its run tables.
    set point [study_read [file join $root [dict get $study pick point]]]
    if {$round ne "kept"} {
        dict set point name "[dict get $point name]_round$round"
        dict set point cell sizes $sizes_path
    }
    study_run $point $root $workers [dict create report [file join $folder study.md] pending $pending]
    set analysis [analyse_run $point $root $workers \
        [dict create report [file join $folder analysis.md] pending $pending]]
    set outcome [pick_judge_analysis $problem $analysis]
    dict set outcome folder $folder
    if {![dict get $outcome decided]} {
        return $outcome
    }
    set figures [pick_signoff $root $folder $sizes_path]
    dict set outcome signoff $figures
    foreach row [dict get $problem rows] {
        set name [dict get $row name]
        if {[dict get $row kind] ni {figure constraint} || ![dict exists $figures $name]} {
            continue
        }
        set value [dict get $figures $name]
        set shortfall [expr {[dict get $row sense] eq "min" ?
            [dict get $row limit] - $value : $value - [dict get $row limit]}]
        if {$shortfall > 0.0} {
            dict set outcome misses $name [expr {max($shortfall,
                [dict exists $outcome misses $name] ? [dict get $outcome misses $name] : 0.0)}]
        }
    }
    return $outcome
}

# What the design-point analysis says of a candidate: whether every model of
# a binding figure is accepted and every comparison agrees, and each row's
# least simulated worst case, a miss where it lies under the limit
proc ::doe::pick_judge_analysis {problem analysis} {
    set fitted  [dict get $analysis fitted]
    set reasons {}
    foreach row [dict get $problem rows] {
        if {[dict get $row kind] ne "figure"} {
            continue
        }
        foreach side [dict get $row sides] {
            if {![dict get $fitted models $side heldout accepted]} {
                lappend reasons "the design-point model of $side is rejected"
            }
        }
        set figure [dict get $row figure]
        if {[llength [dict get $row sides]] > 1 && (![dict exists $fitted figures $figure accepted]
                || ![dict get $fitted figures $figure accepted])} {
            lappend reasons "the design-point figure $figure is rejected"
        }
    }
    if {[dict size [dict get $analysis compares]] > 0} {
        dict for {name entry} [dict get $analysis compares results] {
            if {[dict exists $entry skipped]} {
                lappend reasons "the comparison $name is not made"
            } elseif {![dict get $entry comparison agrees] || ![dict get $entry paired agrees]} {
                lappend reasons "the comparison $name disagrees"
            }
        }
    }
    set simulated [dict create]
    dict for {name entry} [dict get $analysis worsts] {
        set row [dict get $entry row]
        set least Inf
        dict for {side found} [dict get $entry sides] {
            foreach value [lindex [dict get $found simulated] 0] figure [lindex [dict get $found figures] 0] {
                if {$figure ne ""} {
                    set least [expr {min($least, $value)}]
                }
            }
        }
        if {![dict exists $simulated $row] || $least < [dict get $simulated $row]} {
            dict set simulated $row $least
        }
    }
    set misses [dict create]
    foreach row [dict get $problem rows] {
        set name [dict get $row name]
        if {![dict exists $simulated $name]} {
            continue
        }
        set value [dict get $simulated $name]
        set shortfall [expr {[dict get $row sense] eq "min" ?
            [dict get $row limit] - $value : $value - [dict get $row limit]}]
        if {$shortfall > 0.0} {
            dict set misses $name $shortfall
        }
    }
    return [dict create decided [expr {[llength $reasons] == 0}] reasons $reasons \
        simulated $simulated misses $misses]
}

# The candidate's cell built in a copy of the project and judged by the
# rows of signoff's spec group, each row's figure read from its report
proc ::doe::pick_signoff {root folder sizes_path} {
    set tree [file join $folder tree]
    file mkdir $tree
    foreach entry [glob -nocomplain -tails -directory $root *] {
        if {$entry ni {build}} {
            file copy -force [file join $root $entry] $tree
        }
    }
    file copy -force $sizes_path [file join $tree cells sram8t sizes.tcl]
    set log [file join $folder signoff.log]
    if {[catch {exec make -C $tree build/netlist/sram8t_cell.spice build/mag/sram8t_cell.mag >& $log} message]} {
        error "the candidate's cell did not build, see $log"
    }
    set here [pwd]
    cd $tree
    try {
        catch {exec signoff run signoff/sram8t.toml --only spec >>& $log}
    } finally {
        cd $here
    }
    set report [file join $tree build signoff sram8t report.json]
    if {![file isfile $report]} {
        error "signoff wrote no report for the candidate, see $log"
    }
    package require json
    set data [::json::json2dict [read_text $report "signoff report"]]
    if {![dict exists $data checks spec figures]} {
        error "$report holds no spec figures"
    }
    set figures [dict create]
    dict for {key figure} [dict get $data checks spec figures] {
        if {[string match spec.* $key] && [dict exists $figure value]
                && [string is double -strict [dict get $figure value]]} {
            dict set figures [string range $key 5 end] [dict get $figure value]
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Whole step
# ------------------------------------------------------------------------------

# Points of the study's run tables where a constraint response did not read
# 1, with the widths that the half-select rule compares
proc ::doe::pick_lost {study root} {
    set folder [file join $root build doe [dict get $study name]]
    set constraints [dict keys [dict filter [dict get $study responses] script {name settings} {
        expr {[dict get $settings role] eq "constraint"}
    }]]
    set lost {}
    foreach path [lsort [glob -nocomplain -directory $folder *_runs.csv]] {
        set table [finished_table $study $path]
        foreach point [dict get $table points] source [dict get $table sources] index [range [llength [dict get $table points]]] {
            foreach response $constraints {
                if {[lindex [dict get $table values $response] $index] != 1.0} {
                    set widths [dict create source $source]
                    foreach factor [dict get $study factors] value $point {
                        dict set widths [dict get $factor name] [decode $factor $value]
                    }
                    lappend lost $widths
                }
            }
        }
    }
    return $lost
}

# Options are models, the model file of the study, report, pending, sizes,
# the sizes table that a taken pick rewrites, check, a command that stands in
# for the candidate check, and outline, one that stands in for the layout's
# area.
proc ::doe::pick_run {study root workers {options {}}} {
    variable pick_guard_sigmas
    set build [file join $root build doe [dict get $study name]]
    set options [dict merge [dict create \
        models  [file join $build models.tcl] \
        report  [file join $build pick.md] \
        pending [file join $root signoff pending] \
        sizes   [file join $root [dict get $study cell sizes]] \
        check   "" outline ""] $options]
    if {[dict size [dict get $study pick]] == 0} {
        error "[dict get $study path]: the study has no pick line"
    }
    set settings [dict get $study pick]
    set pick_guard_sigmas [dict get $settings guard]
    set started [clock milliseconds]
    set saved   [models_read [dict get $options models]]
    set rows    [pick_rows $study $root]
    set problem [pick_problem $study [dict get $saved models] [dict get $saved figures] $rows \
        [dict get $settings radius]]
    set kept_sizes [cell_sizes $study $root]

    set outline [dict get $options outline]
    if {$outline eq ""} {
        set outline [list ::doe::pick_outline $kept_sizes]
    }
    set candidates [pick_candidates [pick_grid $study [dict get $settings step]]]
    set clock_start [clock milliseconds]
    set areas [lmap candidate $candidates {{*}$outline $candidate}]
    set outline_seconds [expr {([clock milliseconds] - $clock_start) / 1000.0}]
    set classes [pick_classes $candidates $areas]
    set lost [pick_lost $study $root]

    set check [dict get $options check]
    if {$check eq ""} {
        set check [list ::doe::pick_check_round $study $root $workers $problem]
    }
    set search_start [clock milliseconds]
    set outcome [pick_rounds $problem $classes $lost [dict get $settings rounds] $check \
        [dict get $settings judge]]
    set search_seconds [expr {([clock milliseconds] - $search_start) / 1000.0}]

    # The widths the table keeps, judged by the same models beside the pick
    set kept_widths [dict filter $kept_sizes script {name value} {
        expr {$name in [dict keys [pick_grid $study [dict get $settings step]]]}
    }]
    set kept_area [{*}$outline $kept_widths]
    set kept_result [pick_evaluate $problem $kept_widths $kept_area [dict create] $lost]
    set kept_check ""
    if {[dict get $outcome taken] eq ""} {
        set kept_check [{*}$check kept [dict create sizes $kept_widths area $kept_area]]
    }

    set written ""
    if {[dict get $outcome taken] ne ""} {
        set sizes [dict merge $kept_sizes [dict get $outcome taken sizes]]
        set written [write_text [dict get $options sizes] \
            [sizes_text $sizes "bin/doe pick [dict get $study path]"]]
        set read_back [bitcell::read_sizes $written]
        dict for {name value} $sizes {
            if {abs([dict get $read_back $name] - $value) > 1e-9} {
                error "$written: $name reads back as [dict get $read_back $name], not $value"
            }
        }
    }
    set result [dict create study $study settings $settings outcome $outcome rows $rows \
        candidates [llength $candidates] classes [llength $classes] \
        outline_seconds $outline_seconds search_seconds $search_seconds \
        seconds [expr {([clock milliseconds] - $started) / 1000.0}] \
        kept [dict create sizes $kept_widths area $kept_area result $kept_result check $kept_check] \
        written $written models [dict get $options models] lost [llength $lost]]
    dict set result verdict [pick_verdict $result [pending_read [dict get $options pending]] \
        [dict get $options pending]]
    if {[dict get $options report] ne ""} {
        dict set result report [write_text [dict get $options report] "[pick_report $result]\n"]
    }
    return $result
}

# The layout's area of a candidate, its lengths from the sizes table
proc ::doe::pick_outline {sizes candidate} {
    return [dict get [bitcell::outline [dict merge $sizes $candidate]] area]
}

# The real check of a round, with its bench counts on stdout
proc ::doe::pick_check_round {study root workers problem round pick} {
    puts "== pick round $round: [join [lmap {name value} [dict get $pick sizes] {string cat $name " " $value}] {, }]"
    flush stdout
    set build [file join $root build doe]
    file mkdir $build
    set stamp [file join $build pick_round_$round.stamp]
    write_text $stamp "$round\n"
    set started [clock milliseconds]
    set outcome [pick_check $study $root $workers $problem $round $pick]
    dict set outcome seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    # The ngspice runs of the check are the run folders written since it began.
    set runs [exec find $build -name ngspice.status -newer $stamp]
    dict set outcome runs [llength [split [string trim $runs] "\n"]]
    file delete $stamp
    return $outcome
}

# PASS when a candidate is taken, OPEN when none is and a pending row
# doe:pick gives the best least margin, FAIL otherwise
proc ::doe::pick_verdict {result rows pending} {
    set outcome [dict get $result outcome]
    if {[dict get $outcome taken] ne ""} {
        set stale [lmap row $rows {
            if {![string match doe:pick* [dict get $row key]]} continue
            set row
        }]
        if {[llength $stale] > 0} {
            return [dict create verdict FAIL problems [list "$pending line [dict get [lindex $stale 0] line]:\
                the row [dict get [lindex $stale 0] key] is stale, a candidate is taken"]]
        }
        return [dict create verdict PASS problems {}]
    }
    set best [pick_best_miss $outcome]
    set figure [expr {$best eq "" ? "" : [format "%.1f %%" [expr {100.0 * [dict get $best result least]}]]}]
    set covering [lmap row $rows {
        if {![string match [dict get $row key] doe:pick]} continue
        set row
    }]
    if {[llength $covering] == 0} {
        return [dict create verdict FAIL problems [list "no candidate is taken and $pending has no row doe:pick"]]
    }
    set row [lindex $covering 0]
    if {$figure ne "" && [string first $figure [dict get $row reason]] < 0} {
        return [dict create verdict FAIL problems [list "$pending line [dict get $row line]: the row\
            [dict get $row key] does not give the best least margin, $figure"]]
    }
    return [dict create verdict OPEN problems {}]
}

# The infeasible candidate with the largest least margin over every round
proc ::doe::pick_best_miss {outcome} {
    set best ""
    foreach entry [dict get $outcome history] {
        set miss [dict get $entry miss]
        if {$miss ne "" && ($best eq "" || [dict get $miss result least] > [dict get $best result least])} {
            set best $miss
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc ::doe::pick_report {result} {
    set study    [dict get $result study]
    set settings [dict get $result settings]
    set outcome  [dict get $result outcome]
    set rows     [dict get $result rows]
    set lines [list "# Sizing step of [dict get $study name]" ""]

    lappend lines "## 1. Search" ""
    lappend lines [format "The widths run over a grid of %s um within the study's box, %d candidates\
        in %d area classes. The outline took %.1f s for all of them, and the search and checks\
        %.1f s. The rows' predictions come from the models in %s. A row of a model is\
        feasible when its worst case over the row's conditions, with the local factors within\
        %s sigma for a mismatch row, minus the model's largest held-out error and the guard\
        band still meets the limit. A mismatch row's guard band starts at %s of its sigma, a\
        third of the drop to its %s sigma worst case. A row whose model is rejected is judged\
        at the candidate through its design-point study. Half select refuses a candidate\
        beside a run that lost its value with an access device at least as wide and a\
        pull-down at most as wide, and %d such runs were found." \
        [dict get $settings step] [dict get $result candidates] [dict get $result classes] \
        [dict get $result outline_seconds] [dict get $result search_seconds] \
        [dict get $result models] [dict get $settings radius] [dict get $settings guard] \
        [dict get $settings radius] [dict get $result lost]] ""

    lappend lines "## 2. Rounds" ""
    foreach entry [dict get $outcome history] {
        set round [dict get $entry round]
        set guards [dict get $entry guards]
        lappend lines "### 2.$round Round $round" ""
        lappend lines "[dict get $entry judged] candidates of the [dict get $entry classes] least area\
            classes were judged, at most [dict get $settings judge] being allowed. The added guard bands are\
            [expr {[dict size $guards] ? [join [lmap {row value} $guards {format "%s %.4g" $row $value}] {, }] : "none"}]." ""
        if {[dict get $entry pick] eq ""} {
            lappend lines "No candidate is feasible." ""
        } else {
            lappend lines {*}[pick_candidate_lines "The pick of round $round" $rows \
                [dict get $entry pick] [expr {[dict exists $entry check] ? [dict get $entry check] : ""}]]
        }
        if {[dict get $entry miss] ne ""} {
            lappend lines {*}[pick_candidate_lines "The infeasible candidate with the largest least\
                margin" $rows [dict get $entry miss] ""]
        }
    }

    lappend lines "## 3. Sizes" ""
    set kept [dict get $result kept]
    lappend lines {*}[pick_candidate_lines "The sizes table before the step" $rows \
        [dict create sizes [dict get $kept sizes] area [dict get $kept area] \
            result [dict get $kept result]] [dict get $kept check]]
    if {[dict get $outcome taken] ne ""} {
        lappend lines "The pick is taken and written to [dict get $result written]." ""
    } else {
        lappend lines "No candidate is taken, because [dict get $outcome reason], and the sizes\
            table stays as it was." ""
        set binding {}
        set best [pick_best_miss $outcome]
        if {$best ne ""} {
            dict for {name entry} [dict get $best result rows] {
                if {[dict exists $entry margin] && [dict get $entry margin] < 0.0} {
                    lappend binding $name
                }
            }
            lappend lines "The rows that bind at the best candidate are [join $binding {, }]." ""
        }
    }

    set verdict [dict get $result verdict]
    lappend lines "## 4. Verdict" ""
    foreach problem [dict get $verdict problems] {
        lappend lines "- $problem"
    }
    lappend lines "" "PICK [dict get $verdict verdict]"
    return [join $lines "\n"]
}

# A candidate's rows: predicted worst case, error, guard band, simulated
# worst case and margin
proc ::doe::pick_candidate_lines {title rows entry check} {
    set sizes [dict get $entry sizes]
    set lines [list "$title has [join [lmap {name value} $sizes {string cat $name " " $value " um"}] {, }],\
        an outline of [format %.4g [dict get $entry area]] um2 and a least margin of\
        [format %.1f [expr {100.0 * [dict get $entry result least]}]] %." ""]
    if {$check ne ""} {
        if {![dict get $check decided]} {
            lappend lines "Its design-point check cannot decide it: [join [dict get $check reasons] {, }]." ""
        }
        if {[dict exists $check folder]} {
            lappend lines "Its design-point worst cases come from the analysis in [dict get $check folder]\
                of its design-point study, and its sign-off figures from ``signoff run signoff/sram8t.toml\
                --only spec`` in [file join [dict get $check folder] tree]." ""
        }
    }
    lappend lines "| row | judged by | predicted | error | guard | margin | design-point worst | signoff |" \
        "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        set name [dict get $row name]
        set judged [dict get $entry result rows $name]
        set cells [list [dict get $judged how] - - - -]
        if {[dict exists $judged margin]} {
            set cells [list [dict get $judged how] [format %.4g [dict get $judged predicted]] \
                [format %.4g [dict get $judged error]] [format %.4g [dict get $judged guard]] \
                [format "%.4g (%.1f %%)" [dict get $judged margin] [expr {100.0 * [dict get $judged relative]}]]]
        } elseif {[dict exists $judged refused] && [dict get $judged refused] ne ""} {
            lset cells 4 "refused by [dict get $judged refused]"
        }
        set simulated -
        set signed -
        if {$check ne ""} {
            if {[dict exists $check simulated $name]} {
                set simulated [format %.4g [dict get $check simulated $name]]
            }
            if {[dict exists $check signoff $name]} {
                set signed [format %.4g [dict get $check signoff $name]]
            }
        }
        lappend lines "| $name | [join $cells { | }] | $simulated | $signed |"
    }
    lappend lines ""
    if {$check ne "" && [dict size [dict get $check misses]] > 0} {
        lappend lines "Its misses are [join [lmap {row value} [dict get $check misses] {format "%s by %.4g" $row $value}] {, }]." ""
    }
    return $lines
}
