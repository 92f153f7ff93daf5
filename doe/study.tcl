# ------------------------------------------------------------------------------
# study.tcl : reading study files
# ------------------------------------------------------------------------------

namespace eval ::doe {
    variable study {}
    # Line of the study command that runs, for messages that come later
    variable study_line 0
    variable plan_kinds {screening hypercube heldout vertices heldout_vertices tails factorial montecarlo points}
    # (nproc, pproc) of the kit's five lv MOS libraries
    variable corner_positions {tt {0 0} ss {-1 -1} ff {1 1} sf {-0.5 0.5} fs {0.5 -0.5}}
}

# A study file is a Tcl script run in a safe interpreter with the commands
# below under Study commands.
proc ::doe::study_read {path} {
    variable study
    variable study_line
    set script [read_text $path study]
    refuse_byte_order_mark $path $script
    set study [dict create \
        name      [file rootname [file tail $path]] \
        path      $path \
        factors   {} \
        responses [dict create] \
        sides     [dict create] \
        plans     [dict create] \
        fixed     [dict create] \
        cell      [dict create] \
        design    {} \
        points    [dict create] \
        compares  [dict create] \
        montecarlo [dict create] \
        paired    [dict create] \
        worsts    [dict create] \
        worstcase [dict create] \
        pick      [dict create] \
        workers   0 \
        response_lines [dict create]]
    set child [interp create -safe]
    foreach command {factor response sides plan fixed cell workers design point compare montecarlo paired worst worstcase pick} {
        interp alias $child $command {} ::doe::study_$command
    }
    # Each command runs alone, so that an error names the line it starts on.
    set command ""
    set line_number 0
    foreach line [split $script "\n"] {
        incr line_number
        if {$command eq ""} {
            set start $line_number
        }
        append command $line "\n"
        if {![info complete $command]} {
            continue
        }
        set study_line $start
        if {[catch {interp eval $child $command} message]} {
            interp delete $child
            error "$path line $start: $message"
        }
        set command ""
    }
    interp delete $child
    if {$command ne ""} {
        error "$path line $start: the command does not end"
    }
    if {[llength [dict get $study factors]] == 0} {
        error "$path: the study names no factor"
    }
    foreach {figure pair} [dict get $study sides] {
        foreach side $pair {
            if {![dict exists $study responses $side]} {
                error "$path: figure $figure names side $side, which is no response"
            }
            if {[dict get $study responses $side role] ne "fitted"} {
                error "$path: figure $figure names side $side, which is not fitted"
            }
        }
    }
    dict for {response settings} [dict get $study responses] {
        foreach name [dict get $settings keep] {
            if {$name ni [factor_names [dict get $study factors]]} {
                error "$path: response $response keeps $name, which is no factor"
            }
        }
        set flag [dict get $settings flag]
        if {$flag ne "" && ![dict exists $study responses $flag]} {
            error "$path: response $response is flagged by $flag, which is no response"
        }
    }
    if {[llength [dict get $study design]] > 0 && [dict size [dict get $study cell]] == 0} {
        error "$path: the design widths come from the cell's sizes file, and the study names no cell"
    }
    foreach name [dict get $study design] {
        if {$name in [factor_names [dict get $study factors]]} {
            error "$path: $name is fixed by the design and is a factor too"
        }
    }
    dict for {name point} [dict get $study points] {
        if {[catch {point_coded $study $point} coded]} {
            error "$path: point $name: $coded"
        }
        dict set study points $name coded $coded
    }
    dict for {name compare} [dict get $study compares] {
        if {[catch {compare_check $study $compare} message]} {
            error "$path: compare $name: $message"
        }
    }
    dict for {figure worst} [dict get $study worsts] {
        if {[catch {figure_sides $study $figure} message]} {
            error "$path: worst $figure: $message"
        }
    }
    if {[dict size [dict get $study worsts]] > 0} {
        if {[dict size [dict get $study worstcase]] == 0} {
            error "$path: the study searches worst cases and has no worstcase line"
        }
        foreach corner [dict get $study worstcase corners] {
            if {$corner ne "tt" && [lsearch -exact [factor_names [dict get $study factors]] nproc] < 0} {
                error "$path: worstcase names corner $corner, and the study has no process factors"
            }
        }
    }
    if {[dict size [dict get $study compares]] > 0} {
        foreach command {montecarlo paired} {
            if {[dict size [dict get $study $command]] == 0} {
                error "$path: the study compares figures and has no $command line"
            }
        }
    }
    return $study
}

# The sides of a two-sided figure, or a fitted response alone
proc ::doe::figure_sides {study figure} {
    if {[dict exists $study sides $figure]} {
        return [dict get $study sides $figure]
    }
    if {[dict exists $study responses $figure]
            && [dict get $study responses $figure role] eq "fitted"} {
        return [list $figure]
    }
    error "$figure is no fitted response or two-sided figure"
}

# A comparison names a fitted response or a two-sided figure at a point whose
# responses hold it
proc ::doe::compare_check {study compare} {
    set figure [dict get $compare figure]
    set point  [dict get $compare point]
    set sides  [figure_sides $study $figure]
    if {![dict exists $study points $point]} {
        error "$point is no analysis point"
    }
    foreach side $sides {
        if {$side ni [dict get $study points $point responses]} {
            error "point $point does not name $side"
        }
    }
    return $sides
}

proc ::doe::study_options {command words allowed} {
    if {[llength $words] % 2} {
        error "$command: options come in pairs, [llength $words] words given"
    }
    set options [dict create]
    foreach {option value} $words {
        if {$option ni $allowed} {
            error "$command: unknown option $option"
        }
        dict set options [string range $option 1 end] $value
    }
    return $options
}

# Coded values of an analysis point: its corner gives nproc and pproc, -at
# the other settings, and every local factor sits at zero offset.
proc ::doe::point_coded {study point} {
    set values [dict get $point at]
    if {[dict get $point corner] ne ""} {
        lassign [dict get $::doe::corner_positions [dict get $point corner]] nproc pproc
        foreach name {nproc pproc} {
            if {[dict exists $values $name]} {
                error "$name is set by -corner and by -at"
            }
            dict set values $name [set $name]
        }
    }
    set names [factor_names [dict get $study factors]]
    dict for {name value} $values {
        if {$name ni $names} {
            error "$name is no factor of the study"
        }
        if {[dict get [factor_find [dict get $study factors] $name] kind] eq "local"} {
            error "$name is a local factor, which an analysis point holds at zero"
        }
    }
    foreach response [dict get $point responses] {
        if {![dict exists $study responses $response]} {
            error "$response is no response"
        }
        if {[dict get $study responses $response role] ne "fitted"} {
            error "$response is not fitted"
        }
    }
    set coded {}
    foreach factor [dict get $study factors] {
        set name [dict get $factor name]
        if {[dict get $factor kind] eq "local"} {
            set value 0.0
        } elseif {[dict exists $values $name]} {
            set value [dict get $values $name]
        } else {
            error "factor $name is not set"
        }
        set position [code $factor $value]
        if {$position < -1.0 - 1e-12 || $position > 1.0 + 1e-12} {
            error "factor $name lies outside its range at $value"
        }
        # Rounded to 12 places, so that 1.32 V codes as 1 and not 0.9999999999999991
        set position [expr {round($position * 1e12) / 1e12}]
        lappend coded [expr {max(-1.0, min(1.0, $position))}]
    }
    return $coded
}

proc ::doe::study_whole {command name value} {
    if {![string is entier -strict $value] || $value < 0} {
        error "$command: $name '$value' is not a whole number"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Study commands
# ------------------------------------------------------------------------------

proc ::doe::study_factor {name low high kind} {
    variable study
    set factors [dict get $study factors]
    lappend factors [factor $name $low $high $kind]
    dict set study factors [factor_table $factors]
    return
}

# A new name of a response or an analysis point
proc ::doe::study_new_name {what key name} {
    variable study
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "$what name '$name' is not a lower-case word"
    }
    if {[dict exists $study $key $name]} {
        error "$what $name is named twice"
    }
}

proc ::doe::study_response {name args} {
    variable study
    variable study_line
    study_new_name response responses $name
    dict set study response_lines $name $study_line
    set options [dict merge \
        [dict create transform none keep {} bench "" figure $name params {} flag "" role fitted unit ""] \
        [study_options "response $name" $args {-transform -keep -bench -figure -params -flag -role -unit}]]
    if {[llength [dict get $options params]] % 2} {
        error "response $name: -params takes pairs of name and value"
    }
    if {[dict get $options transform] ni {none log choose}} {
        error "response $name: transform '[dict get $options transform]' is not none, log or choose"
    }
    if {[dict get $options role] ni {fitted constraint}} {
        error "response $name: role '[dict get $options role]' is not fitted or constraint"
    }
    set keep [dict get $options keep]
    foreach factor $keep {
        if {[llength [lsearch -all -exact $keep $factor]] > 1} {
            error "response $name keeps $factor twice"
        }
    }
    dict set study responses $name $options
    return
}

proc ::doe::study_sides {figure first second} {
    variable study
    if {[dict exists $study sides $figure]} {
        error "figure $figure is named twice"
    }
    if {$first eq $second} {
        error "figure $figure names $first as both sides"
    }
    dict for {other pair} [dict get $study sides] {
        foreach side [list $first $second] {
            if {$side in $pair} {
                error "side $side belongs to figure $other already"
            }
        }
    }
    dict set study sides $figure [list $first $second]
    return
}

proc ::doe::study_plan {name args} {
    variable study
    variable plan_kinds
    if {[dict exists $study plans $name]} {
        error "plan $name is named twice"
    }
    set options [study_options "plan $name" $args {-kind -runs -centre -seed -candidates -levels -corner -physical -fold -corners -sigma -local}]
    if {![dict exists $options kind] || [dict get $options kind] ni $plan_kinds} {
        error "plan $name: -kind is one of [join $plan_kinds {, }]"
    }
    set required [dict get {
        screening {centre}
        hypercube {runs seed candidates}
        heldout   {runs seed candidates}
        vertices  {}
        heldout_vertices {seed}
        tails     {sigma}
        factorial {levels}
        montecarlo {runs seed corner}
        points    {physical}
    } [dict get $options kind]]
    foreach option $required {
        if {![dict exists $options $option]} {
            error "plan $name: a [dict get $options kind] plan needs -$option"
        }
    }
    dict for {option value} $options {
        if {$option ni {kind corner physical fold corners sigma local}} {
            study_whole "plan $name" -$option $value
        }
    }
    if {[dict exists $options corners]} {
        if {[dict get $options kind] ni {vertices heldout_vertices}} {
            error "plan $name: only a vertices plan names -corners"
        }
        if {[llength [dict get $options corners]] == 0} {
            error "plan $name: -corners names no corner"
        }
        foreach corner [dict get $options corners] {
            if {![dict exists $::doe::corner_positions $corner]} {
                error "plan $name: corner $corner is not one of [join [dict keys $::doe::corner_positions] {, }]"
            }
        }
    }
    if {[dict get $options kind] in {hypercube heldout}} {
        if {![dict exists $options local]} {
            dict set options local normal
        }
        if {[dict get $options local] ni {normal uniform}} {
            error "plan $name: -local '[dict get $options local]' is not normal or uniform"
        }
    } elseif {[dict exists $options local]} {
        error "plan $name: only a hypercube or held-out plan names -local"
    }
    if {[dict exists $options sigma]} {
        set sigma [number "plan $name, -sigma" [dict get $options sigma]]
        if {!($sigma > 0.0 && $sigma <= $::doe::local_sigmas)} {
            error "plan $name: -sigma $sigma is not above 0 and at most $::doe::local_sigmas"
        }
        dict set options sigma $sigma
    }
    if {[dict get $options kind] eq "screening"} {
        if {[dict get $options centre] < 1} {
            error "plan $name: a screening plan needs at least one centre point for its curvature"
        }
        if {![dict exists $options fold]} {
            dict set options fold yes
        }
        if {[dict get $options fold] ni {yes no}} {
            error "plan $name: -fold is yes or no"
        }
    } elseif {[dict exists $options fold]} {
        error "plan $name: only a screening plan is folded"
    }
    if {[dict exists $options corner] && [dict get $options corner] ni {tt ss ff sf fs}} {
        error "plan $name: -corner is one of tt, ss, ff, sf, fs"
    }
    dict set study plans $name $options
    return
}

# A value held for the whole study, for a setting that is no factor
proc ::doe::study_fixed {name value} {
    variable study
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} {
        error "fixed name '$name' is not a lower-case word"
    }
    dict set study fixed $name [number "fixed $name" $value]
    return
}

proc ::doe::study_cell {name args} {
    variable study
    set options [study_options "cell $name" $args {-schematic -sizes -geometry -benches}]
    foreach option {schematic sizes geometry benches} {
        if {![dict exists $options $option]} {
            error "cell $name: -$option is missing"
        }
    }
    dict set study cell [dict merge [dict create name $name] $options]
    return
}

# Sizes held at the values of the cell's sizes file
proc ::doe::study_design {args} {
    variable study
    if {[llength $args] == 0} {
        error "design names no size"
    }
    foreach name $args {
        if {$name in [dict get $study design]} {
            error "design names $name twice"
        }
        dict lappend study design $name
    }
    return
}

# An analysis point of the design-point study
proc ::doe::study_point {name args} {
    variable study
    study_new_name point points $name
    set options [dict merge [dict create corner "" at {}] \
        [study_options "point $name" $args {-responses -corner -at}]]
    if {![dict exists $options responses] || [llength [dict get $options responses]] == 0} {
        error "point $name: -responses names no response"
    }
    set corner [dict get $options corner]
    if {$corner ne "" && ![dict exists $::doe::corner_positions $corner]} {
        error "point $name: -corner is one of [join [dict keys $::doe::corner_positions] {, }]"
    }
    if {[llength [dict get $options at]] % 2} {
        error "point $name: -at takes pairs of factor and value"
    }
    set at [dict create]
    foreach {factor value} [dict get $options at] {
        if {[dict exists $at $factor]} {
            error "point $name: -at sets $factor twice"
        }
        dict set at $factor [number "point $name, $factor" $value]
    }
    dict set study points $name [dict create responses [dict get $options responses] \
        corner $corner at $at]
    return
}

# A Monte Carlo comparison named in advance
proc ::doe::study_compare {figure point args} {
    variable study
    set name $figure:$point
    if {[dict exists $study compares $name]} {
        error "compare $name is named twice"
    }
    set options [study_options "compare $name" $args {-row}]
    if {![dict exists $options row]} {
        error "compare $name: -row names the mismatch row of the specification"
    }
    dict set study compares $name [dict create figure $figure point $point \
        row [dict get $options row]]
    return
}

# Polynomial draws, the kit's runs and the family level of the comparisons
proc ::doe::study_montecarlo {args} {
    variable study
    set options [study_options montecarlo $args {-draws -seed -runs -first -family -cells}]
    foreach option {draws seed runs first family cells} {
        if {![dict exists $options $option]} {
            error "montecarlo: -$option is not given"
        }
    }
    foreach option {draws seed runs first cells} {
        study_whole montecarlo -$option [dict get $options $option]
    }
    set family [number "montecarlo, -family" [dict get $options family]]
    if {!($family > 0.0 && $family < 1.0)} {
        error "montecarlo: -family $family is not between 0 and 1"
    }
    if {[dict get $options runs] < 4} {
        error "montecarlo: -runs [dict get $options runs] is fewer than four"
    }
    dict set study montecarlo $options
    return
}

# The paired reference and its tolerances
proc ::doe::study_paired {args} {
    variable study
    set options [study_options paired $args {-runs -seed -mean -ratio -rounds -added}]
    foreach option {runs seed mean ratio rounds added} {
        if {![dict exists $options $option]} {
            error "paired: -$option is not given"
        }
    }
    foreach option {runs seed rounds added} {
        study_whole paired -$option [dict get $options $option]
    }
    set mean [number "paired, -mean" [dict get $options mean]]
    if {[llength [dict get $options ratio]] != 2} {
        error "paired: -ratio takes a low and a high bound"
    }
    lassign [lmap value [dict get $options ratio] {number "paired, -ratio" $value}] low high
    if {!($mean > 0.0) || !($low > 0.0 && $low < 1.0 && $high > 1.0)} {
        error "paired: -mean must be above 0 and -ratio must hold 1 between its bounds"
    }
    if {[dict get $options runs] < 4} {
        error "paired: -runs [dict get $options runs] is fewer than four"
    }
    dict set study paired $options
    return
}

# A figure whose worst case is searched at the corners
proc ::doe::study_worst {figure args} {
    variable study
    if {[dict exists $study worsts $figure]} {
        error "worst $figure is named twice"
    }
    set options [study_options "worst $figure" $args {-row}]
    if {![dict exists $options row]} {
        error "worst $figure: -row names the specification's row of the figure"
    }
    dict set study worsts $figure [dict create row [dict get $options row]]
    return
}

# The local sphere's radius in sigmas and the corners of the search
proc ::doe::study_worstcase {args} {
    variable study
    set options [study_options worstcase $args {-radius -corners}]
    foreach option {radius corners} {
        if {![dict exists $options $option]} {
            error "worstcase: -$option is not given"
        }
    }
    set radius [number "worstcase, -radius" [dict get $options radius]]
    if {!($radius > 0.0)} {
        error "worstcase: -radius $radius is not above zero"
    }
    foreach corner [dict get $options corners] {
        if {![dict exists $::doe::corner_positions $corner]} {
            error "worstcase: corner $corner is not one of [join [dict keys $::doe::corner_positions] {, }]"
        }
    }
    if {[llength [dict get $options corners]] == 0} {
        error "worstcase: -corners names no corner"
    }
    dict set study worstcase [dict create radius $radius corners [dict get $options corners]]
    return
}

# The sizing step: its width grid, rounds, local sphere, guard band and the
# design-point study that checks a candidate
proc ::doe::study_pick {args} {
    variable study
    if {[dict size [dict get $study pick]] > 0} {
        error "pick is named twice"
    }
    set options [dict merge [dict create radius 3 guard 0.75] \
        [study_options pick $args {-step -rounds -radius -guard -point -judge}]]
    foreach option {step rounds point judge} {
        if {![dict exists $options $option]} {
            error "pick: -$option is not given"
        }
    }
    set step [number "pick, -step" [dict get $options step]]
    if {!($step > 0.0)} {
        error "pick: -step $step is not above zero"
    }
    study_whole pick -rounds [dict get $options rounds]
    study_whole pick -judge [dict get $options judge]
    if {[dict get $options judge] < 1} {
        error "pick: -judge is fewer than one"
    }
    if {[dict get $options rounds] < 1} {
        error "pick: -rounds is fewer than one"
    }
    foreach option {radius guard} {
        set value [number "pick, -$option" [dict get $options $option]]
        if {$value < 0.0 || ($option eq "radius" && $value == 0.0)} {
            error "pick: -$option $value is not above zero"
        }
        dict set options $option $value
    }
    dict set options step $step
    dict set study pick $options
    return
}

proc ::doe::study_workers {count} {
    variable study
    dict set study workers [study_whole workers count $count]
    return
}

# ------------------------------------------------------------------------------
# Plans of a study
# ------------------------------------------------------------------------------

# Kept factors of each response; a response that names none is judged as if
# it kept the most allowed, so that the size rule never passes unjudged.
proc ::doe::study_kept {study} {
    variable most_kept
    set names [factor_names [dict get $study factors]]
    set kept  [dict create]
    dict for {response settings} [dict get $study responses] {
        if {[dict get $settings role] eq "constraint"} {
            continue
        }
        set factors [dict get $settings keep]
        if {[llength $factors] == 0} {
            set factors [lrange $names 0 [expr {$most_kept - 1}]]
        }
        dict set kept $response $factors
    }
    if {[dict size $kept] == 0} {
        dict set kept any [lrange $names 0 [expr {$most_kept - 1}]]
    }
    return $kept
}

# Whether a plan's local factors may lie past -1 and +1
proc ::doe::plan_reach {study plan} {
    return [expr {[dict get $study plans $plan kind] in {paired heldout_vertices}}]
}

proc ::doe::plan_of_kind {study kind} {
    dict for {name plan} [dict get $study plans] {
        if {[dict get $plan kind] eq $kind} {
            return $name
        }
    }
    error "[dict get $study path]: the study has no $kind plan"
}

proc ::doe::plans_of_kind {study kind} {
    return [dict keys [dict filter [dict get $study plans] script {name plan} {
        expr {[dict get $plan kind] eq $kind}
    }]]
}

proc ::doe::study_points {study name} {
    if {![dict exists $study plans $name]} {
        error "[dict get $study path]: no plan $name"
    }
    set plan    [dict get $study plans $name]
    set factors [dict get $study factors]
    set count   [llength $factors]
    switch -- [dict get $plan kind] {
        screening {
            set levels [screening_levels $factors]
            return [lmap row [plackett_burman $count [dict get $plan centre] [dict get $plan fold]] {
                lmap value $row level $levels {expr {$value * $level}}
            }]
        }
        factorial {
            return [full_factorial $count [dict get $plan levels]]
        }
        hypercube {
            if {[catch {plan_size_check [dict get $plan runs] [factor_names $factors] \
                    [study_kept $study]} message]} {
                error "[dict get $study path]: plan $name: $message"
            }
            return [latin_hypercube $count [dict get $plan runs] \
                [dict get $plan seed] [dict get $plan candidates] [normal_columns $factors $plan]]
        }
        heldout {
            return [latin_hypercube $count [dict get $plan runs] \
                [dict get $plan seed] [dict get $plan candidates] [normal_columns $factors $plan]]
        }
        vertices {
            return [vertex_points $study $name]
        }
        heldout_vertices {
            set vertices [vertex_points $study $name]
            set local    [factor_columns $factors local]
            random::seed [dict get $plan seed]
            set draws [random::normals [expr {[llength $vertices] * [llength $local]}]]
            set start 0
            return [lmap vertex $vertices {
                foreach index $local draw [lrange $draws $start [expr {$start + [llength $local] - 1}]] {
                    lset vertex $index [expr {$draw / $::doe::local_sigmas}]
                }
                incr start [llength $local]
                set vertex
            }]
        }
        tails {
            error "[dict get $study path]: plan $name is drawn from the kept factors of screening,\
                which doe study runs first"
        }
        montecarlo {
            set point [lrepeat $count 0]
            if {[dict exists $plan physical]} {
                set values [dict get $plan physical]
                if {[llength $values] != $count} {
                    error "plan $name: a point of [llength $values] values for $count factors"
                }
                set point [code_point $factors [lmap value $values {number "plan $name" $value}]]
            }
            return [lrepeat [dict get $plan runs] $point]
        }
        coded - paired {
            return [dict get $plan points]
        }
        points {
            set result {}
            foreach values [dict get $plan physical] {
                if {[llength $values] != $count} {
                    error "plan $name: a point of [llength $values] values for $count factors"
                }
                set coded [code_point $factors [lmap value $values {number "plan $name" $value}]]
                foreach value $coded factor $factors {
                    if {$value < -1.0 - 1e-12 || $value > 1.0 + 1e-12} {
                        error "plan $name: [dict get $factor name] lies outside its range"
                    }
                }
                lappend result [lmap value $coded {expr {max(-1.0, min(1.0, $value))}}]
            }
            return $result
        }
    }
}

# The local columns of a hypercube plan that draws them as normal scores
proc ::doe::normal_columns {factors plan} {
    if {[dict exists $plan local] && [dict get $plan local] eq "uniform"} {
        return {}
    }
    return [factor_columns $factors local]
}

# Screening level of each factor: the ends of its range, or 1 sigma either
# side for a local factor, where a kit draw lies
proc ::doe::screening_levels {factors} {
    return [lmap factor $factors {
        expr {[dict get $factor kind] eq "local" ? 1.0 / $::doe::local_sigmas : 1.0}
    }]
}

# Every corner of the plan with every end of the supply and temperature
# factors, the local factors at zero. Sizes must be fixed by the design.
proc ::doe::vertex_points {study name} {
    set factors [dict get $study factors]
    set plan    [dict get $study plans $name]
    if {[llength [factor_columns $factors size]] > 0} {
        error "[dict get $study path]: plan $name: a vertices plan needs every size held by the design"
    }
    set process [factor_columns $factors process]
    set corners {{}}
    if {[llength $process] > 0} {
        if {![dict exists $plan corners]} {
            error "[dict get $study path]: plan $name: the study has process factors, so the plan names -corners"
        }
        if {[lsort [lmap index $process {dict get [lindex $factors $index] name}]] ne {nproc pproc}} {
            error "[dict get $study path]: plan $name: a corner sets nproc and pproc, and the process factors are\
                [join [lmap index $process {dict get [lindex $factors $index] name}] {, }]"
        }
        set corners [dict get $plan corners]
    } elseif {[dict exists $plan corners]} {
        error "[dict get $study path]: plan $name names -corners, and the study has no process factors"
    }
    set points {}
    foreach corner $corners {
        set base [lrepeat [llength $factors] 0.0]
        if {$corner ne ""} {
            lassign [dict get $::doe::corner_positions $corner] nproc pproc
            foreach index $process {
                lset base $index [expr {double([set [dict get [lindex $factors $index] name]])}]
            }
        }
        set grown [list $base]
        foreach index [concat [factor_columns $factors supply] [factor_columns $factors temperature]] {
            set grown [concat {*}[lmap point $grown {
                list [lreplace $point $index $index -1.0] [lreplace $point $index $index 1.0]
            }]]
        }
        lappend points {*}$grown
    }
    return $points
}
