# ------------------------------------------------------------------------------
# doe_study.test : screening figures and the whole smoke study chain
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases doe]
lappend auto_path $root
package require doe

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Main effects
# ------------------------------------------------------------------------------

# y = 3 + 2 a - b on the 12-run design: effects of 4 and -2, the rest 0
set design [doe::plackett_burman 4]
set linear [lmap point $design {expr {3.0 + 2.0 * [lindex $point 0] - [lindex $point 1]}}]

test effects_by_hand {a linear response on the 12-run design} -body {
    dict map {name effect} [doe::main_effects {a b c d} $design $linear] {format %.6f $effect}
} -result {a 4.000000 b -2.000000 c 0.000000 d 0.000000}

test effects_runs_left_out {two runs left out still give the effects of a linear response} -body {
    set effects [doe::main_effects {a b c d} [lrange $design 2 end] [lrange $linear 2 end]]
    list [format %.6f [dict get $effects a]] [format %.6f [dict get $effects b]]
} -result {4.000000 -2.000000}

test effects_centre_point {a centre point among the two-level runs} -body {
    catch {doe::main_effects {a b c d} [concat $design {{0 0 0 0}}] [concat $linear 3.0]} message
    set message
} -result {factor a is at 0 in a screening run, not at -1 or +1}

test effects_one_level {a factor left with one level} -body {
    catch {doe::main_effects {a} {{1} {1}} {1.0 2.0}} message
    set message
} -result {factor a has no run left at one of its levels}

# ------------------------------------------------------------------------------
# Lenth's pseudo standard error and kept factors
# ------------------------------------------------------------------------------

# |e| = 10, 8, 1, 0.6, 0.5, 0.4, 0.3: s0 = 1.5 x 0.6 = 0.9, so 10 and 8 lie
# past 2.5 s0 = 2.25 and the PSE is 1.5 x median(1, 0.6, 0.5, 0.4, 0.3) = 0.75.
set effects {a 10.0 b -8.0 c 1.0 d -0.6 e 0.5 f 0.4 g -0.3}

test lenth_by_hand {seven effects} -body {
    doe::lenth_pse $effects
} -result 0.75

# |e| = 3, 1, 0.6, 0.5, 0.4, 0.3, 0.2: s0 = 1.5 x 0.5 = 0.75, so 3 lies past
# 1.875 and the six left have the even median (0.4 + 0.5) / 2, a PSE of 0.675.
test lenth_even_median {six effects left below 2.5 s0} -body {
    doe::lenth_pse {a 3.0 b 1.0 c 0.6 d 0.5 e 0.4 f 0.3 g 0.2}
} -result 0.675

test kept_top_five {five largest kept although only two pass twice the PSE} -body {
    doe::kept_factors $effects [doe::lenth_pse $effects]
} -result {a b c d e}

test kept_other_order {the same effects in the other order} -body {
    doe::kept_factors {g -0.3 f 0.4 e 0.5 d -0.6 c 1.0 b -8.0 a 10.0} 0.75
} -result {a b c d e}

test kept_past_twice_pse {more than five past twice the PSE} -body {
    doe::kept_factors {a 9 b 8 c 7 d 6 e 5 f 4 g 0.1} 1.0
} -result {a b c d e f}

test kept_at_most_ten {twelve past twice the PSE keep ten} -body {
    set many {}
    foreach name {a b c d e f g h i j k l} size {12 11 10 9 8 7 6 5 4 3 2.5 2.2} {
        lappend many $name $size
    }
    doe::kept_factors $many 1.0
} -result {a b c d e f g h i j}

# Nine global effects of 100 to 108 mV fill nine of the ten places, twenty
# null factors hold the pseudo standard error low, and two contenders, one
# global and one local, compete for the tenth by the variance that each
# adds: E^2/12 for a global effect, E^2/4 for a local one.
proc contest {global local order} {
    set factors {}
    set effects {}
    foreach index {1 2 3 4 5 6 7 8 9} {
        lappend factors [doe::factor g$index -1 1 size]
        lappend effects g$index [expr {99.0 + $index}]
    }
    for {set index 1} {$index <= 20} {incr index} {
        lappend factors [doe::factor null$index -1 1 size]
        lappend effects null$index [expr {0.1 + 0.01 * $index}]
    }
    set pair [list wide $global narrow $local]
    if {$order eq "local first"} {
        set pair [list narrow $local wide $global]
    }
    foreach {name effect} $pair {
        lappend factors [doe::factor $name [expr {$name eq "wide" ? -1 : -3}] \
            [expr {$name eq "wide" ? 1 : 3}] [expr {$name eq "wide" ? "size" : "local"}]]
        lappend effects $name $effect
    }
    set keep [doe::screening_keep $effects $factors]
    list [expr {"wide" in [dict get $keep kept]}] [expr {"narrow" in [dict get $keep kept]}] \
        [format %.2f [expr {[dict get $keep spreads wide] ** 2}]] \
        [format %.2f [expr {[dict get $keep spreads narrow] ** 2}]]
}

foreach order {"global first" "local first"} {
    set tag [string map {" " _} $order]
    test kept_local_over_global_$tag "a local 10 mV over a global 15 mV, $order" -body {
        contest 15.0 10.0 $order
    } -result {0 1 18.75 25.00}

    test kept_global_over_local_$tag "a global 15 mV over a local 8 mV, $order" -body {
        contest 15.0 8.0 $order
    } -result {1 0 18.75 16.00}
}

# ------------------------------------------------------------------------------
# Curvature
# ------------------------------------------------------------------------------

test curvature_by_hand {corner mean 5, centre mean 4, spread 8} -body {
    set check [doe::curvature {1.0 9.0 5.0 5.0} {4.0 4.0}]
    list [dict get $check difference] [dict get $check share] [dict get $check linear]
} -result {1.0 0.125 0}

test curvature_within {a share of 10 % lets a linear model serve} -body {
    dict get [doe::curvature {0.0 10.0 5.0 5.0} {4.0}] linear
} -result 1

test curvature_no_centre {no centre point} -body {
    catch {doe::curvature {1.0 2.0} {}} message
    set message
} -result {curvature needs at least one centre point}

# ------------------------------------------------------------------------------
# Flags and seeds
# ------------------------------------------------------------------------------

test usable_flag {points where the flag reads 0 are left out} -body {
    set study [doe::study_read [file join $root studies sram8t.tcl]]
    set table [dict create points {{0} {0} {0}} values [dict create kept {1.0 0.0 1.0} wm_q {300 0 310}]]
    list [doe::usable $study $table wm_q] [doe::usable $study $table snm_q0]
} -result {{0 2} {0 1 2}}

test same_seed_refused {a held-out plan under the hypercube's seed} -body {
    catch {doe::study_run [doe::study_read [file join $cases studies same_seed.tcl]] $root 1} message
    set message
} -match glob -result {*/same_seed.tcl: the held-out plan must be drawn under its own seed}

# ------------------------------------------------------------------------------
# Fold-over and screening tables
# ------------------------------------------------------------------------------

set scratch [file join $root build tests doe_study]
file delete -force $scratch
file mkdir $scratch

# Exit code and output
proc bin_doe {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root bin doe] {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind process code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "error"}]
    }
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status $output]
}

set screen_cases [file join $cases screen]
set screen_study [doe::study_read [file join $screen_cases study.tcl]]

proc screen_table {name} {
    doe::screen $::screen_study [doe::finished_table $::screen_study [file join $::screen_cases $name]]
}

test mirror_pairs_folded {each run of the fold-over pairs with its mirror image} -body {
    set points [doe::plackett_burman 4 2]
    set pairs  [doe::mirror_pairs $points [lsearch -all [lrange $points 0 23] *]]
    list [dict size $pairs] [dict get $pairs 0] [dict get $pairs 12] [dict get $pairs 23]
} -result {24 12 0 11}

test mirror_pairs_unfolded {the 12-run design alone has no pairs} -body {
    set points [doe::plackett_burman 4 2 no]
    dict size [doe::mirror_pairs $points [lsearch -all [lrange $points 0 11] *]]
} -result 0

test mirror_pairs_one_differs {one value that is not the mirror image} -body {
    dict size [doe::mirror_pairs {{1 -1} {-1 -1} {-1 1} {1 -1}} {0 1 2 3}]
} -result 0

test screen_mirror_left_out {a flagged run of the fold-over takes its mirror run with it} -body {
    set screening [screen_table folded_runs.csv]
    list [dict get $screening y left_out] [dict get $screening w left_out] \
        [dict get $screening w runs] [dict get $screening w folded]
} -result {0 2 22 1}

test screen_unfolded_left_out {without the fold-over the flagged run goes alone} -body {
    set screening [screen_table unfolded_runs.csv]
    list [dict get $screening w left_out] [dict get $screening w runs] [dict get $screening w folded]
} -result {1 11 0}

# DR-22 of the design review: a*b at -1.0 lands in every column of the 12-run
# design that is not a or b at a third of its size, an effect of 2/3.
test screen_unfolded_alias_third {the interaction in the other columns of the 12-run design} -body {
    set effects [dict get [screen_table unfolded_runs.csv] y effects]
    lsort -unique [lmap name {e f g h i j} {format %.2f [expr {abs([dict get $effects $name])}]}]
} -result {0.66 0.67}

proc kept_of {report response} {
    set section [lindex [regexp -inline "## \[0-9\]+\\. $response\n(.*?)(\n## |\$)" $report] 1]
    set kept {}
    foreach {-> name} [regexp -all -inline -line {^\| (\w+) \| \S+ \| \S+ \| yes \|$} $section] {
        lappend kept $name
    }
    return $kept
}

test screen_folded_keeps_true_factors {the fold-over keeps a, b, c and d} -body {
    lassign [bin_doe screen [file join $screen_cases study.tcl] \
        -table [file join $screen_cases folded_runs.csv] -report [file join $scratch folded.md]] status output
    set kept [kept_of [read_file [file join $scratch folded.md]] y]
    list $status [lmap name {a b c d} {expr {$name in $kept}}]
} -result {0 {1 1 1 1}}

# The expected miss of DR-22, listed in known_misses: the unfolded design
# keeps interaction aliases in place of a and b.
test screen_unfolded_keeps_true_factors {the 12-run design keeps a, b, c and d} -body {
    lassign [bin_doe screen [file join $screen_cases study.tcl] \
        -table [file join $screen_cases unfolded_runs.csv] -report [file join $scratch unfolded.md]] status output
    set kept [kept_of [read_file [file join $scratch unfolded.md]] y]
    list $status [lmap name {a b c d} {expr {$name in $kept}}]
} -result {0 {1 1 1 1}}

test screen_report_sections {a section for each fitted response, its PSE and curvature} -body {
    set report [read_file [file join $scratch folded.md]]
    list [regexp -all {\n## [0-9]+\. (y|w)\n} $report] \
        [regexp -all {\| factor \| effect \| spread added \| kept \|} $report] \
        [regexp -all {The pseudo standard error of the spreads is [-0-9.e]+, and twice\s+it [-0-9.e]+\.} $report] \
        [regexp -all {The curvature is [-0-9.e]+, [0-9.]+ % of the spread} $report] \
        [regexp -all -line {^\| [a-j] \| \S+ \| \S+ \| (yes|no) \|$} $report]
} -result {2 2 2 2 20}

test screen_off_level {a point that is neither two-level nor a centre point} -body {
    bin_doe screen [file join $screen_cases study.tcl] -table [file join $screen_cases off_level.csv]
} -match glob -result {1 {doe: */off_level.csv line 7: point 5 is neither a two-level run nor a centre point}}

test screen_flag_seven {a flag cell that is neither 0 nor 1} -body {
    bin_doe screen [file join $screen_cases study.tcl] -table [file join $screen_cases flag_seven.csv]
} -match glob -result {1 {doe: */flag_seven.csv line 7, column kept: flag 7 is not 0 or 1}}

test screen_missing_table {a table that does not exist} -body {
    bin_doe screen [file join $screen_cases study.tcl] -table [file join $screen_cases absent.csv]
} -match glob -result {1 {doe: */absent.csv: no such file}}

test screen_no_table {no -table} -body {
    lindex [bin_doe screen [file join $screen_cases study.tcl]] 0
} -result 2

test screen_no_centre {a screening plan with no centre point} -body {
    catch {doe::study_plan x -kind screening -centre 0} message
    set message
} -result {plan x: a screening plan needs at least one centre point for its curvature}

# ------------------------------------------------------------------------------
# Study verdict from committed tables
# ------------------------------------------------------------------------------

set verdict_cases [file join $cases verdict]

proc verdict {study tables pending} {
    lassign [bin_doe study [file join $::verdict_cases $study] \
        -tables [file join $::verdict_cases $tables] -pending [file join $::verdict_cases $pending] \
        -report [file join $::scratch verdict.md]] status output
    set lines [split [string trim $output] "\n"]
    list $status [lindex $lines end] [lsearch -all -inline -glob $lines doe:*]
}

test verdict_pass {every model accepted} -body {
    verdict accepted.tcl accepted pending_none
} -result {0 {DOE PASS} {}}

test verdict_open {each rejected model listed with its figure} -body {
    verdict study.tcl complete pending_listed
} -result {0 {DOE OPEN} {}}

test verdict_open_glob {one row over every model, with both figures} -body {
    lrange [verdict study.tcl complete pending_glob] 0 1
} -result {0 {DOE OPEN}}

test verdict_unlisted {a rejected figure without its row} -body {
    verdict study.tcl complete pending_one
} -match glob -result {1 {DOE FAIL} {{doe: both is rejected at 70.5 % of its spread and */pending_one has no row doe:fit:both}}}

test verdict_wrong_figure {a row whose reason gives another figure} -body {
    verdict study.tcl complete pending_wrong_figure
} -match glob -result {1 {DOE FAIL} {{doe: */pending_wrong_figure line 2: the row doe:fit:rough does not give the figure of rough, 28.4 % of its spread}}}

test verdict_stale {a row over a model that is accepted} -body {
    verdict accepted.tcl accepted pending_stale
} -match glob -result {1 {DOE FAIL} {{doe: */pending_stale line 2: the row doe:fit:exact is stale, exact is accepted}}}

test verdict_unknown_row {a row of a response the study lacks} -body {
    verdict study.tcl complete pending_unknown
} -match glob -result {1 {DOE FAIL} {{doe: */pending_unknown line 5: the row doe:fit:nosuch names no response or two-sided figure of the study}}}

test verdict_empty_name {a row that names no response} -body {
    verdict study.tcl complete pending_empty_name
} -match glob -result {1 {DOE FAIL} {{doe: */pending_empty_name line 5: the row doe:fit: names no response or two-sided figure of the study}}}

test verdict_row_twice {a row named twice} -body {
    verdict study.tcl complete pending_twice
} -match glob -result {1 {DOE FAIL} {{doe: */pending_twice line 5: the row doe:fit:rough is named on line 3 already}}}

# One rejected model and one row, judged without the front end
proc judged {sizes key reason} {
    set result [dict create figures {} sizes $sizes models [dict create rough \
        [dict create heldout [dict create accepted 0 largest_share 0.138]]]]
    set rows [list [dict create key $key reason $reason line 2]]
    dict get [doe::study_verdict $result $rows pending] verdict
}

test verdict_point_one_size {a design point of one design size takes its own row} -body {
    judged {w_pd 0.3} doe:fit:point:rough "rejected at 13.8 % of its spread"
} -result OPEN

test verdict_figure_first {a reason that starts with the figure} -body {
    judged {} doe:fit:rough "13.8 % of its spread, after two rounds of added points"
} -result OPEN

test verdict_failed_point {a table with a failed point} -body {
    verdict study.tcl failed pending_listed
} -match glob -result {1 {DOE FAIL} {{doe: */failed/hypercube_runs.csv: not fitted, line 6, point 4 failed (ngspice exited with 1 on bench hold)}}}

test verdict_unfinished {a table with a point not run} -body {
    verdict study.tcl unfinished pending_listed
} -match glob -result {1 {DOE FAIL} {{doe: */unfinished/heldout_runs.csv: not fitted, line 9, point 7 missing}}}

test verdict_absent {a plan without its table} -body {
    verdict study.tcl absent pending_listed
} -match glob -result {1 {DOE FAIL} {{doe: plan heldout did not finish: there is no run table */absent/heldout_runs.csv}}}

test verdict_pending_missing {a pending list that does not exist} -body {
    verdict study.tcl complete absent_pending
} -match glob -result {1 {DOE FAIL} {{doe: */absent_pending: no such pending list}}}

test verdict_other_plan {a table whose points are not the plan's} -body {
    file delete -force [file join $scratch swapped]
    file copy [file join $verdict_cases complete] [file join $scratch swapped]
    file copy -force [file join $verdict_cases complete hypercube_added1_runs.csv] \
        [file join $scratch swapped hypercube_added2_runs.csv]
    lassign [bin_doe study [file join $verdict_cases study.tcl] -tables [file join $scratch swapped] \
        -pending [file join $verdict_cases pending_listed] -report [file join $scratch verdict.md]] status output
    list $status [lindex [split $output "\n"] end-1] [lindex [split $output "\n"] end]
} -match glob -result {1 {doe: */swapped/hypercube_added2_runs.csv line 3: point 1 is not the plan's point} {DOE FAIL}}

test verdict_report_ends {the report ends on the verdict and names the listed rows} -body {
    verdict study.tcl complete pending_listed
    set lines [split [string trim [read_file [file join $scratch verdict.md]]] "\n"]
    list [lindex $lines end] [lsearch -all -inline -glob $lines {- * stands in the pending row *}]
} -result {{DOE OPEN} {{- rough, rejected at 28.4 % of its spread, stands in the pending row doe:fit:rough} {- both, rejected at 70.5 % of its spread, stands in the pending row doe:fit:both}}}

# ------------------------------------------------------------------------------
# Whole smoke study
# ------------------------------------------------------------------------------

file delete -force [file join $root build doe smoke]
# The rows doe:fit:snm_q0 and snm_q1 of signoff/pending belong to the bitcell
# study, so the smoke study is judged on a list of its own.
set status [catch {exec [info nameofexecutable] [file join $root bin doe] study \
    [file join $root studies smoke.tcl] -workers 2 \
    -pending [file join $cases studies smoke_pending] 2>@1} output]
set report_path [file join $root build doe smoke report.md]

test smoke_study_runs {screening, hypercube and held-out check in a fixed run count} -body {
    set report [read_file $report_path]
    list $status [regexp {\| all \| 132 \|} $report] \
        [regexp -all {\n### 3\.[0-9] } $report] [regexp -all {\| verdict \| accepted \|} $report]
} -result {0 1 3 3}

test smoke_study_sections {the report holds every section} -body {
    set report [read_file $report_path]
    lmap title {"## 1. Runs" "## 2. Screening" "## 3. Models" "## 4. Two-sided figures" \
            "## 5. Constraints" "## 6. Verdict"} {
        expr {[string first $title $report] >= 0}
    }
} -result {1 1 1 1 1 1}

test smoke_heldout_apart {no held-out point is a hypercube point, and only the hypercube is fitted} -body {
    set study   [doe::study_read [file join $root studies smoke.tcl]]
    set factors [dict get $study factors]
    set fitted  [doe::plan_read [file join $root build doe smoke hypercube_runs.csv] $factors]
    set heldout [doe::plan_read [file join $root build doe smoke heldout_runs.csv] $factors]
    set shared [lmap point $heldout {if {$point ni $fitted} continue; set point}]
    set report [read_file $report_path]
    list [llength $fitted] [llength $heldout] [llength $shared] \
        [regexp -all {on 32 runs} $report] [regexp -all {\| held-out points \| 8 \|} $report]
} -result {32 8 0 3 3}

test smoke_study_verdict {the study names the accepted models and ends on its verdict} -body {
    set lines [split [string trim [read_file $report_path]] "\n"]
    list [lindex $lines end-3] [lindex [split [string trim $output] "\n"] end] [lindex $lines end]
} -result {{- accepted: snm_q0, snm_q1, iread} {DOE PASS} {DOE PASS}}

file delete -force [file join $root build doe smoke]
cleanupTests
