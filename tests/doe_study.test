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
# Whole smoke study
# ------------------------------------------------------------------------------

file delete -force [file join $root build doe smoke]
set status [catch {exec [info nameofexecutable] [file join $root bin doe] study \
    [file join $root studies smoke.tcl] -workers 2 2>@1} output]
set report_path [file join $root build doe smoke report.md]

test smoke_study_runs {screening, hypercube and held-out check in a fixed run count} -body {
    set report [read_file $report_path]
    list $status [regexp {\| all \| 108 \|} $report] \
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

test smoke_study_verdict {the study ends by naming the accepted models} -body {
    lindex [split [string trim [read_file $report_path]] "\n"] end-1
} -result {- accepted: snm_q0, snm_q1, iread}

file delete -force [file join $root build doe smoke]
cleanupTests
