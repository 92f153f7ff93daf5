# ------------------------------------------------------------------------------
# doe_plans.test : screening, factorial and hypercube plans, plan files
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases doe]
lappend auto_path $root
package require doe

set scratch [file join $root build tests doe_plans]
file delete -force $scratch
file mkdir $scratch

# Column sums and the off-diagonal products of every pair of columns
proc orthogonal {rows} {
    set count [llength [lindex $rows 0]]
    set worst 0
    for {set first 0} {$first < $count} {incr first} {
        set sum 0
        foreach row $rows {
            incr sum [lindex $row $first]
        }
        set worst [expr {max($worst, abs($sum))}]
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            set product 0
            foreach row $rows {
                incr product [expr {[lindex $row $first] * [lindex $row $second]}]
            }
            set worst [expr {max($worst, abs($product))}]
        }
    }
    return $worst
}

proc bin_doe {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root bin doe] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

# ------------------------------------------------------------------------------
# Plackett-Burman
# ------------------------------------------------------------------------------

foreach runs {12 20 24 28 36 44} {
    test burman_orthogonal_$runs "every column of the $runs-run design balanced and orthogonal" -body {
        set rows [doe::burman_design $runs]
        list [llength $rows] [llength [lindex $rows 0]] [orthogonal $rows]
    } -result [list $runs [expr {$runs - 1}] 0]
}

test burman_smallest {the smallest design that holds the factors} -body {
    lmap count {1 11 12 19 20 23 24 25 27 28 35 36 43} {doe::burman_runs $count}
} -result {12 12 20 20 24 24 28 28 28 36 36 44 44}

test burman_too_many {44 factors} -body {
    catch {doe::burman_runs 44} message
    set message
} -result {no Plackett-Burman design here holds 44 factors (at most 43)}

test burman_centre {25 factors folded over, with four centre points} -body {
    set rows [doe::plackett_burman 25 4]
    list [llength $rows] [llength [lindex $rows 0]] [orthogonal [lrange $rows 0 27]] \
        [lsort -unique [concat {*}[lrange $rows 56 end]]]
} -result {60 25 0 0}

test burman_unfolded {25 factors without the fold-over} -body {
    set rows [doe::plackett_burman 25 4 no]
    list [llength $rows] [orthogonal [lrange $rows 0 27]] [lsort -unique [concat {*}[lrange $rows 28 end]]]
} -result {32 0 0}

test burman_mirror {run n + i of the fold-over is the mirror image of run i} -body {
    set rows [doe::plackett_burman 10 2]
    set mirrored 1
    foreach row [lrange $rows 0 11] image [lrange $rows 12 23] {
        if {$image ne [lmap value $row {expr {-$value}}]} {
            set mirrored 0
        }
    }
    list [llength $rows] $mirrored
} -result {26 1}

# Largest |sum of a b c| over the runs, for every main effect a and every
# interaction b c of other factors: zero where no main effect is aliased with
# a two-factor interaction
proc interaction_alias {rows} {
    set count [llength [lindex $rows 0]]
    set worst 0
    for {set a 0} {$a < $count} {incr a} {
        for {set b 0} {$b < $count} {incr b} {
            for {set c [expr {$b + 1}]} {$c < $count} {incr c} {
                if {$a == $b || $a == $c} continue
                set sum 0
                foreach row $rows {
                    incr sum [expr {[lindex $row $a] * [lindex $row $b] * [lindex $row $c]}]
                }
                set worst [expr {max($worst, abs($sum))}]
            }
        }
    }
    return $worst
}

test burman_fold_clears_aliases {ten factors, the fold-over against the 12-run design} -body {
    list [interaction_alias [doe::plackett_burman 10 0 no]] [interaction_alias [doe::plackett_burman 10 0]]
} -result {4 0}

test burman_bad_fold {a fold that is not yes or no} -body {
    catch {doe::plackett_burman 4 0 1} message
    set message
} -result {fold '1' is not yes or no}

test burman_bad_count {a factor count that is no number} -body {
    catch {doe::plackett_burman two} message
    set message
} -result {factor count 'two' is not a whole number above zero}

# ------------------------------------------------------------------------------
# Full factorial
# ------------------------------------------------------------------------------

test factorial_two_levels {every corner once} -body {
    set rows [doe::full_factorial 3 2]
    list [llength $rows] [llength [lsort -unique $rows]] [orthogonal $rows] [lindex $rows 1]
} -result {8 8 0 {1 -1 -1}}

test factorial_three_levels {every point of the grid once} -body {
    set rows [doe::full_factorial 2 3]
    list [llength $rows] [llength [lsort -unique $rows]] [lsort -unique [concat {*}$rows]]
} -result {9 9 {-1 0 1}}

test factorial_one_factor {one factor at two and three levels} -body {
    list [doe::full_factorial 1 2] [doe::full_factorial 1 3]
} -result {{-1 1} {-1 0 1}}

test factorial_no_factor {no factor} -body {
    catch {doe::full_factorial 0 2} message
    set message
} -result {factor count '0' is not a whole number above zero}

test factorial_bad_levels {four levels} -body {
    catch {doe::full_factorial 2 4} message
    set message
} -result {a full factorial has 2 or 3 levels, not '4'}

# ------------------------------------------------------------------------------
# Latin hypercube
# ------------------------------------------------------------------------------

proc strata {rows} {
    set runs  [llength $rows]
    set count [llength [lindex $rows 0]]
    set result {}
    for {set factor 0} {$factor < $count} {incr factor} {
        set seen [lsort -integer -unique [lmap row $rows {
            expr {int(floor(([lindex $row $factor] + 1.0) / 2.0 * $runs))}
        }]]
        lappend result [expr {$seen eq [lsearch -all [lrepeat $runs x] x]}]
    }
    return [lsort -unique $result]
}

# Whether each named column holds every normal score of the run count once,
# to the twelve digits of a plan file
proc normal_columns {rows columns runs} {
    set scores [lmap value [doe::normal_scores $runs] {format %.10f $value}]
    foreach column $columns {
        set values [lsort -real [lmap row $rows {lindex $row $column}]]
        if {[lmap value $values {format %.10f $value}] ne $scores} {
            return 0
        }
    }
    return 1
}

test hypercube_strata {one point per stratum in every column} -body {
    strata [doe::latin_hypercube 10 140 1 5]
} -result 1

test hypercube_same_seed {the same seed gives the same plan} -body {
    expr {[doe::latin_hypercube 6 30 7 5] eq [doe::latin_hypercube 6 30 7 5]}
} -result 1

test hypercube_other_seed {another seed gives another plan} -body {
    expr {[doe::latin_hypercube 6 30 7 5] eq [doe::latin_hypercube 6 30 8 5]}
} -result 0

test hypercube_maximin {more candidates never spread the points less} -body {
    expr {[doe::least_distance [doe::latin_hypercube 4 20 3 30]] >=
          [doe::least_distance [doe::latin_hypercube 4 20 3 1]]}
} -result 1

test maximin_pick_first {the greater least distance first} -body {
    doe::maximin_pick {{{0 0} {1 1} {-1 -1}} {{0 0} {0.1 0} {1 1}}}
} -result 0

test maximin_pick_last {the greater least distance last} -body {
    doe::maximin_pick {{{0 0} {0.1 0} {1 1}} {{0 0} {1 1} {-1 -1}}}
} -result 1

test least_distance_first {the closest pair first} -body {
    doe::least_distance {{0 0} {0 0.5} {1 1} {-1 -1}}
} -result 0.5

test least_distance_last {the closest pair last} -body {
    doe::least_distance {{1 1} {-1 -1} {0 0} {0 0.5}}
} -result 0.5

# The pinned values come from tests/cases/doe/pinned/make_pinned.py, which
# computes the generator and the maximin pick again in Python integers.
proc pinned {name} {
    set channel [open [file join $::cases pinned $name] r]
    set lines [lmap line [split [string trim [read $channel]] "\n"] {
        if {[string index $line 0] eq "#"} continue
        set line
    }]
    close $channel
    return $lines
}

test generator_pinned {the first eight words under seed 1} -body {
    doe::random::seed 1
    set words {}
    for {set index 0} {$index < 8} {incr index} {
        lappend words [doe::random::next_word]
    }
    expr {$words eq [pinned generator_seed1.txt] ? "equal" : $words}
} -result equal

test hypercube_pinned {three factors, six runs, seed 10, four candidates} -body {
    set rows [lmap row [doe::latin_hypercube 3 6 10 4] {lmap value $row {format %.12g $value}}]
    expr {$rows eq [pinned hypercube.txt] ? "equal" : $rows}
} -result equal

test hypercube_bad_seed {a negative seed} -body {
    catch {doe::latin_hypercube 2 4 -1 1} message
    set message
} -result {seed '-1' is not a whole number of zero or more}

# ------------------------------------------------------------------------------
# Factor coding
# ------------------------------------------------------------------------------

test coding_ends {both ends and the centre} -body {
    set factor [doe::factor temp -40 125 temperature]
    list [doe::decode $factor -1] [doe::decode $factor 1] [doe::decode $factor 0] \
         [doe::code $factor 125] [doe::code $factor -40] [doe::code $factor 42.5]
} -result {-40.0 125.0 42.5 1.0 -1.0 0.0}

test coding_round_trip {decode then code} -body {
    set factor [doe::factor vdd 1.08 1.32 supply]
    expr {abs([doe::code $factor [doe::decode $factor 0.37]] - 0.37) < 1e-12}
} -result 1

test coding_swapped_ends {high end under the low end} -body {
    catch {doe::factor vdd 1.32 1.08 supply} message
    set message
} -result {factor vdd: high end 1.08 is not above low end 1.32}

test coding_bad_kind {a kind that is not known} -body {
    catch {doe::factor vdd 1.08 1.32 voltage} message
    set message
} -result {factor vdd: kind 'voltage' is not one of size, supply, temperature, process, local}

test coding_bad_number {an end that is no number} -body {
    catch {doe::factor vdd 1.08 1.3x supply} message
    set message
} -result {factor vdd, high end: cell '1.3x' is not a number}

# ------------------------------------------------------------------------------
# Local factors
# ------------------------------------------------------------------------------

test normal_scores_four {four strata give -1.1503, -0.3186, +0.3186 and +1.1503 sigma} -body {
    lmap score [doe::normal_scores 4] {format %.4f [expr {3.0 * $score}]}
} -result {-1.1503 -0.3186 0.3186 1.1503}

test normal_column_each_once {a normal column of a four-run hypercube holds each score once} -body {
    set rows [doe::latin_hypercube 3 4 5 2 {1}]
    list [lsort -real [lmap row $rows {format %.4f [expr {3.0 * [lindex $row 1]}]}]] \
        [lsort -real [lmap row $rows {format %.4f [lindex $row 0]}]]
} -result {{-1.1503 -0.3186 0.3186 1.1503} {-0.7500 -0.2500 0.2500 0.7500}}

test normal_column_outside {a normal column that is no column of the plan} -body {
    catch {doe::latin_hypercube 3 4 5 2 {3}} message
    set message
} -result {hypercube normal column '3' is not one of the 3 columns}

test screening_local_levels {screening sets a local factor at -1 and +1 sigma, coded -1/3 and +1/3} -body {
    set study  [doe::study_read [file join $root studies smoke_point.tcl]]
    set points [doe::study_points $study screening]
    set names  [doe::factor_names [dict get $study factors]]
    lmap name {vdd dvt_pd_l} {
        set index [lsearch -exact $names $name]
        lsort -real -unique [lmap point $points {format %.6f [lindex $point $index]}]
    }
} -result {{-1.000000 0.000000 1.000000} {-0.333333 0.000000 0.333333}}

test vertices_twenty {the vertex plan holds 20 distinct points at the corner values} -body {
    set study   [doe::study_read [file join $root studies sram8t_point.tcl]]
    set factors [dict get $study factors]
    set points  [doe::study_points $study vertices]
    set names   [doe::factor_names $factors]
    set local   [doe::factor_columns $factors local]
    set corners [lmap point $points {
        list [lindex $point [lsearch $names nproc]] [lindex $point [lsearch $names pproc]]
    }]
    set ends [lsort -unique [lmap point $points {
        list [lindex $point [lsearch $names vdd]] [lindex $point [lsearch $names temp]]
    }]]
    set offsets [lsort -unique [concat {*}[lmap point $points {
        lmap index $local {lindex $point $index}
    }]]]
    list [llength $points] [llength [lsort -unique $points]] \
        [lsort -unique $corners] [llength [lsearch -all $corners {-0.5 0.5}]] $ends $offsets
} -result {20 20 {{-0.5 0.5} {-1.0 -1.0} {0.0 0.0} {0.5 -0.5} {1.0 1.0}} 4 {{-1.0 -1.0} {-1.0 1.0} {1.0 -1.0} {1.0 1.0}} 0.0}

test vertices_drawn {the held-out vertices are the vertices with one normal draw each} -body {
    set study   [doe::study_read [file join $root studies sram8t_point.tcl]]
    set factors [dict get $study factors]
    set local   [doe::factor_columns $factors local]
    set plain   [doe::study_points $study vertices]
    set drawn   [doe::study_points $study heldout_vertices]
    set same    [lmap a $plain b $drawn {
        expr {[lmap index [doe::range [llength $a]] {if {$index in $local} continue; lindex $a $index}]
              eq [lmap index [doe::range [llength $b]] {if {$index in $local} continue; lindex $b $index}]}
    }]
    set zeros 0
    foreach point $drawn {
        foreach index $local {
            if {[lindex $point $index] == 0.0} {
                incr zeros
            }
        }
    }
    list [lsort -unique $same] $zeros [expr {$drawn eq [doe::study_points $study heldout_vertices]}]
} -result {1 0 1}

test vertices_sizes_refused {a vertices plan of a study that varies a size} -body {
    set study [doe::study_read [file join $root studies sram8t.tcl]]
    dict set study plans vertices [dict create kind vertices corners {tt ss}]
    catch {doe::study_points $study vertices} message
    set message
} -match glob -result {*sram8t.tcl: plan vertices: a vertices plan needs every size held by the design}

test local_garbled {a study whose local distribution name is garbled} -body {
    bin_doe plan [file join $cases studies garbled_local.tcl] -out [file join $scratch garbled]
} -match glob -result {1 {doe: */garbled_local.tcl line 10: plan hypercube: -local 'gausian' is not normal or uniform}}

test local_uniform_kept {-local uniform draws the local columns as before} -body {
    set study [doe::study_read [file join $root studies smoke_point.tcl]]
    dict set study plans uniform [dict create kind hypercube runs 30 seed 11 candidates 10 local uniform]
    dict set study plans normal  [dict create kind hypercube runs 30 seed 11 candidates 10 local normal]
    list [expr {[doe::study_points $study uniform] eq [doe::latin_hypercube 4 30 11 10]}] \
        [expr {[doe::study_points $study normal] eq [doe::latin_hypercube 4 30 11 10 {2 3}]}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Plan files
# ------------------------------------------------------------------------------

set two [dict get [doe::study_read [file join $cases plans two_factors.tcl]] factors]

test plan_file_round_trip {written and read back} -body {
    set path [doe::plan_write [file join $scratch round.csv] $two {{-1 1} {0.5 -0.5}}]
    list [doe::plan_read $path $two] [doe::csv_numbers [doe::csv_read $path] {width vdd}]
} -result {{{-1.0 1.0} {0.5 -0.5}} {{0.15 1.32} {0.4875 1.14}}}

test plan_file_good {a hand-written plan} -body {
    doe::plan_read [file join $cases plans good.csv] $two
} -result {{-1.0 1.0} {0.5 -0.5}}

test plan_file_outside {a coded value beyond +1} -body {
    catch {doe::plan_read [file join $cases plans outside.csv] $two} message
    set message
} -match glob -result {*/outside.csv line 4: coded vdd 1.5 lies outside -1 to +1}

foreach {name cell} {point_exponent 3e0 point_decimal 3.0 point_empty {}} {
    test plan_file_$name "a point index written '$cell'" -body {
        catch {doe::plan_read [file join $cases plans $name.csv] $two} message
        set message
    } -match glob -result "*/$name.csv line 5, column point: cell '$cell' is not a whole number"
}

test plan_file_empty {a header without points} -body {
    catch {doe::plan_read [file join $cases plans empty.csv] $two} message
    set message
} -match glob -result {*/empty.csv: the plan has no point}

# ------------------------------------------------------------------------------
# Studies
# ------------------------------------------------------------------------------

test study_garbled {a study with swapped ends names the file and line} -body {
    catch {doe::study_read [file join $cases studies garbled.tcl]} message
    set message
} -match glob -result {*/garbled.tcl line 6: factor b: high end -1.0 is not above low end 1.0}

test study_byte_order_mark {a study behind a byte-order mark} -body {
    set channel [open [file join $cases studies garbled.tcl] r]
    set text [read $channel]
    close $channel
    set path [file join $scratch byte_order_mark.tcl]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel "\uFEFF$text"
    close $channel
    catch {doe::study_read $path} message
    set message
} -match glob -result {*/byte_order_mark.tcl line 1: the file starts with a byte-order mark, which the tool does not read; save it without one}

test study_unknown_side {a side that is no response} -body {
    catch {doe::study_read [file join $cases studies unknown_side.tcl]} message
    set message
} -match glob -result {*/unknown_side.tcl: figure snm names side snm_q1, which is no response}

test study_missing {a study that does not exist} -body {
    catch {doe::study_read [file join $cases studies absent.tcl]} message
    set message
} -match glob -result {*/absent.tcl: no such study}

test study_duplicate_keep {a response that keeps one factor twice} -body {
    catch {doe::study_read [file join $cases studies duplicate_keep.tcl]} message
    set message
} -match glob -result {*/duplicate_keep.tcl line 8: response y keeps a twice}

test model_duplicate_kept {a kept factor named twice in a model} -body {
    list [catch {doe::model_terms linear {a a}} message] $message
} -result {1 {factor a is named twice in the model}}

test model_duplicate_other {a factor both kept and among the others} -body {
    list [catch {doe::model_terms quadratic {a b} {c b}} message] $message
} -result {1 {factor b is named twice in the model}}

test study_fold_no {a screening plan without the fold-over} -body {
    set study [doe::study_read [file join $cases studies unfolded.tcl]]
    list [llength [doe::study_points $study folded]] [llength [doe::study_points $study unfolded]]
} -result {26 14}

test study_constraint_side {a side that is only a constraint} -body {
    catch {doe::study_read [file join $cases studies constraint_side.tcl]} message
    set message
} -match glob -result {*/constraint_side.tcl: figure snm names side kept, which is not fitted}

# ------------------------------------------------------------------------------
# Plan-size rule
# ------------------------------------------------------------------------------

test size_rule_just_under {one run under twice the richest model} -body {
    set study [doe::study_read [file join $cases studies too_small.tcl]]
    catch {doe::study_points $study small} message
    set message
} -match glob -result {*/too_small.tcl: plan small: a hypercube of 31 runs is too small: response y keeps 4 factors, so its richest model has 16 terms and needs at least 32 runs}

test size_rule_at_edge {exactly twice the richest model} -body {
    set study [doe::study_read [file join $cases studies too_small.tcl]]
    llength [doe::study_points $study enough]
} -result 32

test size_rule_bitcell {ten kept of 25 factors need 162 runs} -body {
    set names [lmap index [lsearch -all [lrepeat 25 x] x] {string cat f $index}]
    set kept  [dict create first [lrange $names 0 9] second [lrange $names 0 3]]
    list [doe::plan_size_check 162 $names $kept] \
         [catch {doe::plan_size_check 161 $names $kept}] \
         [doe::plan_size_check 162 $names [dict create second [lrange $names 0 3] first [lrange $names 0 9]]]
} -result {162 1 162}

test size_rule_bitcell_41 {ten kept of 41 factors need 194 runs} -body {
    set names [lmap index [lsearch -all [lrepeat 41 x] x] {string cat f $index}]
    set kept  [dict create first [lrange $names 0 9]]
    list [doe::plan_size_check 194 $names $kept] [catch {doe::plan_size_check 193 $names $kept}]
} -result {194 1}

test size_rule_eleven_kept {eleven kept factors} -body {
    set names [lmap index [lsearch -all [lrepeat 12 x] x] {string cat f $index}]
    catch {doe::plan_size_check 500 $names [dict create y [lrange $names 0 10]]} message
    set message
} -result {response y keeps 11 factors, at most 10 are allowed}

# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------

test front_screening {44-run Plackett-Burman plan for the bitcell's 41 factors, folded over} -body {
    lassign [bin_doe plan [file join $root studies sram8t.tcl] -plan screening -out $scratch] status output
    set rows [doe::plan_read [file join $scratch screening.csv] \
        [dict get [doe::study_read [file join $root studies sram8t.tcl]] factors]]
    set integers [lmap row $rows {lmap value $row {expr {int($value)}}}]
    list $status $output [llength $rows] [llength [lindex $rows 0]] \
        [orthogonal [lrange $integers 0 43]] [interaction_alias [lrange $integers 0 87]]
} -result [list 0 "wrote [file join $scratch screening.csv] (92 points)" 92 41 0 0]

test front_screening_point {the design-point study's 36 factors on the same 44-run plan} -body {
    lassign [bin_doe plan [file join $root studies sram8t_point.tcl] -plan screening \
        -out [file join $scratch point]] status output
    set rows [doe::plan_read [file join $scratch point screening.csv] \
        [dict get [doe::study_read [file join $root studies sram8t_point.tcl]] factors]]
    list $status [llength $rows] [llength [lindex $rows 0]]
} -result {0 92 36}

test front_screening_ten {24 two-level runs and four centre points for ten factors} -body {
    lassign [bin_doe plan [file join $cases studies ten_factors.tcl] -plan screening \
        -out [file join $scratch ten]] status output
    set rows [doe::plan_read [file join $scratch ten screening.csv] \
        [dict get [doe::study_read [file join $cases studies ten_factors.tcl]] factors]]
    set two_level [lmap row $rows {if {[lsort -unique $row] eq "0.0"} continue; set row}]
    list $status [llength $rows] [llength $two_level]
} -result {0 28 24}

test front_plan_leaves_nothing {a plan that fails leaves no plan of the study behind} -body {
    set folder [file join $scratch after_failure]
    lassign [bin_doe plan [file join $cases studies plan_after_failure.tcl] -out $folder] status output
    list $status [glob -nocomplain -directory $folder *]
} -result {1 {}}

# Contents and inode of each file, so that a file written again with the same
# text still shows
proc file_states {folder names} {
    lmap name $names {
        set path [file join $folder $name]
        if {![file isfile $path]} {
            list $name absent
        } else {
            file stat $path state
            list $name [exec cat $path] $state(ino)
        }
    }
}

test plan_failure_keeps_plans {a plan path that is a folder leaves the plans there as they were} -body {
    set folder [file join $scratch kept]
    bin_doe plan [file join $root studies smoke.tcl] -out $folder
    file delete [file join $folder heldout.csv]
    file mkdir [file join $folder heldout.csv]
    set names {corners.csv reference.csv screening.csv hypercube.csv}
    set before [file_states $folder $names]
    lassign [bin_doe plan [file join $root studies smoke.tcl] -out $folder] status output
    list $status $output [expr {[file_states $folder $names] eq $before}]
} -match glob -result {1 {doe: */kept/heldout.csv: is a folder, no plan is written} 1}

test plan_beside_other_runs {a plan beside a run table of other points is refused before any is written} -body {
    set folder [file join $scratch other_runs]
    bin_doe plan [file join $root studies smoke.tcl] -out $folder
    file copy [file join $folder corners.csv] [file join $folder corners_runs.csv]
    set names {corners.csv reference.csv corners_runs.csv}
    set before [file_states $folder $names]
    lassign [bin_doe plan [file join $cases studies smoke_range.tcl] -out $folder] status output
    list $status $output [expr {[file_states $folder $names] eq $before}]
} -match glob -result {1 {doe: */other_runs/corners_runs.csv line 2: vdd 1.08 is not the decoded value of coded -1.0, so no plan is written; remove the table to plan again} 1}

test plan_beside_own_runs {a plan beside a run table of its own points is written} -body {
    set folder [file join $scratch own_runs]
    bin_doe plan [file join $root studies smoke.tcl] -out $folder
    file copy [file join $folder corners.csv] [file join $folder corners_runs.csv]
    lindex [bin_doe plan [file join $root studies smoke.tcl] -out $folder] 0
} -result 0

test write_text_folder {a path that is a folder is refused, and nothing is written in it} -body {
    set folder [file join $scratch blocked plan.csv]
    file mkdir $folder
    list [catch {doe::write_text $folder "point\n"} message] [glob -nocomplain -directory $folder *]
} -result {1 {}}

test write_text_failed {a write that fails leaves no partial file} -body {
    set folder [file join $scratch blocked_file]
    file mkdir $folder
    close [open [file join $folder parent] w]
    list [catch {doe::write_text [file join $folder parent plan.csv] "point\n"}] \
        [lsort [glob -nocomplain -directory $folder -tails *]]
} -result {1 parent}

test front_hypercube_repeats {140-run hypercube for ten factors, twice the same} -body {
    set study [file join $cases studies ten_factors.tcl]
    bin_doe plan $study -out [file join $scratch first]
    bin_doe plan $study -out [file join $scratch second]
    set first  [file join $scratch first hypercube.csv]
    set second [file join $scratch second hypercube.csv]
    set factors [dict get [doe::study_read $study] factors]
    set rows [doe::plan_read $first $factors]
    set local [doe::factor_columns $factors local]
    set global [lmap row $rows {lmap value $row index [doe::range [llength $row]] {
        if {$index in $local} continue
        set value
    }}]
    list [llength $rows] [strata $global] [normal_columns $rows $local 140] \
        [string equal [exec cat $first] [exec cat $second]]
} -result {140 1 1 1}

test front_pick_no_models {doe pick without the study's model file exits 1 and names it} -body {
    bin_doe pick [file join $root studies sram8t.tcl] -models [file join $scratch absent_models.tcl]
} -match glob -result {1 {doe: */absent_models.tcl: no such model file
PICK FAIL}}

test front_bad_study {a garbled study exits non-zero with its message} -body {
    bin_doe plan [file join $cases studies garbled.tcl] -out $scratch
} -match glob -result {1 {doe: */garbled.tcl line 6: factor b: high end -1.0 is not above low end 1.0}}

test front_fit {fit on a run table and a held-out table} -body {
    lassign [bin_doe fit [file join $cases fit study.tcl] \
        -table [file join $cases fit runs.csv] -heldout [file join $cases fit heldout.csv] \
        -report [file join $scratch fit.md]] status output
    list $status [regexp -all {accepts the model} $output] \
        [regexp {\| width\*supply \| 0\.3[0-9]+ \|} $output]
} -result {0 5 1}

cleanupTests
