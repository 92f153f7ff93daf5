# ------------------------------------------------------------------------------
# doe_analyse.test : design-point study, ranking and its ngspice check
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases doe point]
lappend auto_path $root
package require doe

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2

set scratch [file join $root build tests doe_analyse]
file delete -force $scratch
file mkdir $scratch

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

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

# A model of known coefficients in coded units
proc model {names terms coefficients {transform none}} {
    dict create names $names terms $terms coefficients $coefficients transform $transform
}

proc ranking {model coded} {
    lmap entry [doe::factor_effects $model $coded] {
        list [dict get $entry rank] [dict get $entry factor] \
            [format %.6g [dict get $entry effect]]
    }
}

# ------------------------------------------------------------------------------
# Ranking
# ------------------------------------------------------------------------------

# y = 1 + 0.5 a - 2 b + 0.25 c - a b + 3 c^2. The effect of a is 2 (0.5 - b),
# +1 at b = 0 and -0.6 at b = 0.8, and the square of c adds nothing.
set known [model {a b c} {1 a b c a*b c^2} {1.0 0.5 -2.0 0.25 -1.0 3.0}]

test rank_known_centre {effects of a known polynomial at the centre} -body {
    ranking $known {0 0 0}
} -result {{1 b -4} {2 a 1} {3 c 0.5}}

test rank_known_reversed {the interaction turns the sign of a at b = 0.8} -body {
    ranking $known {0 0.8 0}
} -result {{1 b -4} {2 a -0.6} {3 c 0.5}}

test rank_known_other_point {b moves with a through the interaction} -body {
    ranking $known {-1 0 0.5}
} -result {{1 b -2} {2 a 1} {3 c 0.5}}

test rank_ties {equal effects of both signs share a rank in the study's order} -body {
    ranking [model {a b c} {1 a b c} {0.0 1.0 1.0 -1.0}] {0 0 0}
} -result {{1 a 2} {1 b 2} {1 c -2}}

test rank_tie_rounding {0.1 + 0.2 and 0.3 tie} -body {
    ranking [model {a b c} {1 a b c} [list 0.0 [expr {0.1 + 0.2}] 0.3 0.05]] {0 0 0}
} -result {{1 a 0.6} {1 b 0.6} {3 c 0.1}}

test rank_unequal_first {a twice b ranks a first} -body {
    ranking [model {a b} {1 a b} {0.0 2.0 1.0}] {0 0}
} -result {{1 a 4} {2 b 2}}

test rank_unequal_second {b twice a ranks b first} -body {
    ranking [model {a b} {1 a b} {0.0 1.0 2.0}] {0 0}
} -result {{1 b 4} {2 a 2}}

test rank_negative_larger {a negative effect outranks a smaller positive one} -body {
    ranking [model {a b} {1 a b} {0.0 0.5 -1.5}] {0 0}
} -result {{1 b -3} {2 a 1}}

# exp(0.5 a): the effect is e^0.5 - e^-0.5 = 1.04219 in the unit
test rank_log_unit {a log model's effect is in the response's unit} -body {
    ranking [model {a b} {1 a b} {0.0 0.5 0.1} log] {0 0}
} -result {{1 a 1.04219} {2 b 0.200334}}

test rank_wrong_point {a point of the wrong length} -body {
    catch {doe::factor_effects $known {0 0}} message
    set message
} -result {a point of 2 values for 3 factors}

# ------------------------------------------------------------------------------
# Check plan and judgement
# ------------------------------------------------------------------------------

set check_study [doe::study_read [file join $cases study.tcl]]

proc accepted_model {model rms accepted} {
    dict set model heldout [dict create accepted $accepted rms $rms]
    return $model
}

test check_plan_top_two {the two largest effects, each at -1 and +1, with shared points once} -body {
    set models [dict create \
        exact [accepted_model [model {vdd temp dvt_pd_l dw_pd_l} {1 vdd temp dvt_pd_l dw_pd_l} \
            {0 3.0 -1.0 5.0 0.5}] 0.1 1] \
        rough [accepted_model [model {vdd temp dvt_pd_l dw_pd_l} {1 vdd} {0 1.0}] 0.1 0]]
    set plan [doe::check_plan $check_study $models [dict get $check_study points hot]]
    list [dict get $plan points] [lmap check [dict get $plan checks] {
        list [dict get $check response] [dict get $check factor] [dict get $check predicted] \
            [dict get $check low] [dict get $check high]
    }]
} -result {{{1.0 1.0 -1.0 0.0} {1.0 1.0 1.0 0.0} {-1.0 1.0 0.0 0.0} {1.0 1.0 0.0 0.0}} {{exact dvt_pd_l 10.0 0 1} {exact vdd 6.0 2 3}}}

# Simulated effect 10 and RMS held-out error 1 allow 10 % of 10 plus 2
proc judged {predicted simulated {flags {1 1}}} {
    set study [dict create responses [dict create \
        y [dict create flag kept] kept [dict create flag ""]]]
    set table [dict create values [dict create y [list 0.0 $simulated] kept $flags]]
    set check [dict create response y factor a predicted $predicted low 0 high 1 rms 1.0]
    set result [lindex [doe::judge_checks $study [list $check] $table] 0]
    list [dict get $result agrees] [dict get $result allowed] [dict get $result reason]
}

test check_within_above {a prediction 2.99 above the simulation} -body {
    judged 12.99 10.0
} -result {1 3.0 {}}

test check_past_above {a prediction 3.01 above the simulation} -body {
    judged 13.01 10.0
} -result {0 3.0 {}}

test check_within_below {a prediction 2.99 below the simulation} -body {
    judged 7.01 10.0
} -result {1 3.0 {}}

test check_past_below {a prediction 3.01 below the simulation} -body {
    judged 6.99 10.0
} -result {0 3.0 {}}

test check_negative_effect {a falling effect is allowed on its size} -body {
    judged -12.99 -10.0
} -result {1 3.0 {}}

test check_swapped_sign {a prediction of the wrong sign misses} -body {
    judged 10.0 -10.0
} -result {0 3.0 {}}

test check_flag_lost {an end where the flag reads 0 is a miss} -body {
    judged 10.0 10.0 {1 0}
} -result {0 {} {kept is lost at check point 2}}

# ------------------------------------------------------------------------------
# Design widths and analysis points
# ------------------------------------------------------------------------------

test design_sizes {the widths of the sizes file} -body {
    doe::design_sizes $check_study $root
} -result {w_pd 0.3 w_ax 0.15}

test design_missing_width {a design width the sizes file lacks} -body {
    lassign [bin_doe study [file join $cases missing_width.tcl] -tables [file join $cases tables] \
        -pending [file join $cases pending_point] -report [file join $scratch missing.md]] status output
    list $status [lindex [split $output "\n"] end-1] [lindex [split $output "\n"] end]
} -match glob -result {1 {doe: */tests/cases/doe/point/sizes.tcl has no size w_xx} {DOE FAIL}}

test design_garbled_sizes {a sizes file that does not read} -body {
    lassign [bin_doe study [file join $cases garbled.tcl] -tables [file join $cases tables] \
        -pending [file join $cases pending_point] -report [file join $scratch garbled.md]] status output
    list $status [lindex [split $output "\n"] end-1] [lindex [split $output "\n"] end]
} -match glob -result {1 {doe: sizes file */tests/cases/doe/point/garbled_sizes.tcl does not read: missing close-brace} {DOE FAIL}}

test design_analyse_missing_width {doe analyse names the sizes file too} -body {
    lassign [bin_doe analyse [file join $cases missing_width.tcl] -tables [file join $cases tables] \
        -checks [file join $cases checks] -pending [file join $cases pending_point] \
        -report [file join $scratch missing.md]] status output
    list $status [lindex [split $output "\n"] end-1] [lindex [split $output "\n"] end]
} -match glob -result {1 {doe: */tests/cases/doe/point/sizes.tcl has no size w_xx} {ANALYSIS FAIL}}

# The sizes file moved w_pd from 0.25 to 0.3 um after the run tables were
# made, so the runner refuses them and the widths file must stay as it was.
test design_widths_kept {a run refused at other widths leaves the widths file beside its tables} -body {
    set folder [file join $root build doe study]
    file delete -force $folder
    file mkdir $folder
    set widths "set w_pd 0.25\nset w_ax 0.15\n"
    set channel [open [file join $folder widths.tcl] w]
    puts -nonewline $channel $widths
    close $channel
    file copy [file join $cases tables screening_runs.csv] $folder
    set failed [catch {doe::study_run $check_study $root 1 [dict create report "" \
        pending [file join $cases pending_point]]} message]
    set kept [string equal [read_file [file join $folder widths.tcl]] $widths]
    file delete -force $folder
    list $failed $message $kept
} -match glob -result {1 {*/build/doe/study/widths.tcl: the run tables were made at w_pd 0.25 um and tests/cases/doe/point/sizes.tcl has 0.3 um, remove the run tables to start again} 1}

test analyse_sizing_study {the sizing study holds no design widths} -body {
    bin_doe analyse [file join $root studies sram8t.tcl]
} -match glob -result {1 {doe: */studies/sram8t.tcl: the study holds no design widths, so it has no analysis
ANALYSIS FAIL}}

proc study_error {name} {
    catch {doe::study_read [file join $::cases $name]} message
    regsub {^.*/tests/cases/doe/point/} $message {} message
    return $message
}

test point_coded {the coded values of both points} -body {
    dict map {name point} [dict get $check_study points] {dict get $point coded}
} -result {cold {-1.0 -1.0 0.0 0.0} hot {1.0 1.0 0.0 0.0}}

test point_corner_coded {ss and sf set nproc and pproc} -body {
    set study [doe::study_read [file join $root studies sram8t_point.tcl]]
    lmap name {write_ss write_sf read_ss} {lrange [dict get $study points $name coded] 0 3}
} -result {{-1.0 -1.0 -1.0 -1.0} {-1.0 -1.0 -0.5 0.5} {-1.0 1.0 -1.0 -1.0}}

test point_local {a point that sets a local factor} -body {
    study_error point_local.tcl
} -result {point_local.tcl: point cold: dvt_pd_l is a local factor, which an analysis point holds at zero}

test point_unset {a point that leaves a factor unset} -body {
    study_error point_unset.tcl
} -result {point_unset.tcl: point cold: factor temp is not set}

test point_outside {a point outside a factor's range} -body {
    study_error point_outside.tcl
} -result {point_outside.tcl: point cold: factor vdd lies outside its range at 1.5}

test point_corner_no_process {a corner where the study has no process factors} -body {
    study_error point_corner.tcl
} -result {point_corner.tcl: point cold: nproc is no factor of the study}

test point_response {a point of a response the study lacks} -body {
    study_error point_response.tcl
} -result {point_response.tcl: point cold: snm is no response}

test design_factor {a design width that is a factor too} -body {
    study_error design_factor.tcl
} -result {design_factor.tcl: w_ax is fixed by the design and is a factor too}

test design_no_cell {design widths without a cell} -body {
    study_error design_no_cell.tcl
} -result {design_no_cell.tcl: the design widths come from the cell's sizes file, and the study names no cell}

test plan_columns {41 factors in the sizing study and 36 at the design point} -body {
    lmap name {sram8t sram8t_point} {
        llength [dict get [doe::study_read [file join $root studies $name.tcl]] factors]
    }
} -result {41 36}

# ------------------------------------------------------------------------------
# Verdicts from committed tables
# ------------------------------------------------------------------------------

proc point_study {pending} {
    lassign [bin_doe study [file join $::cases study.tcl] -tables [file join $::cases tables] \
        -pending [file join $::cases $pending] -report [file join $::scratch study.md]] status output
    set lines [split [string trim $output "\n"] "\n"]
    list $status [lindex $lines end] [lsearch -all -inline -glob $lines doe:*]
}

proc analyse {checks pending} {
    lassign [bin_doe analyse [file join $::cases study.tcl] -tables [file join $::cases tables] \
        -checks [file join $::cases $checks] -pending [file join $::cases $pending] \
        -report [file join $::scratch analysis.md]] status output
    set lines [split [string trim $output "\n"] "\n"]
    list $status [lindex $lines end] [lmap line [lsearch -all -inline -glob $lines doe:*] {
        regsub { \S*/tests/cases/doe/point/} $line { } line
        set line
    }]
}

test point_verdict_open {the rejected model under its design-point row} -body {
    point_study pending_point
} -result {0 {DOE OPEN} {}}

test point_verdict_sizing_row {the rejected model under a sizing-study row only} -body {
    point_study pending_sizing_row
} -match glob -result {1 {DOE FAIL} {{doe: rough is rejected at 13.7 % of its spread and */pending_sizing_row has no row doe:fit:point:rough}}}

test point_report_widths {the study report names the design widths} -body {
    point_study pending_point
    regexp {The design widths are held at the values of tests/cases/doe/point/sizes.tcl: w_pd 0.3 um, w_ax 0.15 um.} \
        [read_file [file join $scratch study.md]]
} -result 1

test analyse_agrees {every check agrees, and the rejected model leaves the analysis open} -body {
    analyse checks pending_point
} -result {0 {ANALYSIS OPEN} {}}

test analyse_listed {both misses under one row naming the factor} -body {
    analyse missed pending_rank
} -result {0 {ANALYSIS OPEN} {}}

test analyse_unlisted {misses without their rows} -body {
    analyse missed pending_point
} -result {1 {ANALYSIS FAIL} {{doe: the analysis misses at doe:analyse:rank:exact:cold (dvt_pd_l) and pending_point has no row doe:analyse:rank:exact:cold} {doe: the analysis misses at doe:analyse:rank:exact:hot (dvt_pd_l) and pending_point has no row doe:analyse:rank:exact:hot}}}

test analyse_one_listed {a row for one of the two points} -body {
    analyse missed pending_rank_one
} -result {1 {ANALYSIS FAIL} {{doe: the analysis misses at doe:analyse:rank:exact:hot (dvt_pd_l) and pending_rank_one has no row doe:analyse:rank:exact:hot}}}

test analyse_unnamed {a row that does not name the missed factor} -body {
    lindex [analyse missed pending_rank_unnamed] 2 0
} -result {doe: pending_rank_unnamed line 3: the row doe:analyse:rank:exact:* does not give dvt_pd_l}

test analyse_stale {a rank row where every check agrees} -body {
    analyse checks pending_rank
} -result {1 {ANALYSIS FAIL} {{doe: pending_rank line 3: the row doe:analyse:rank:exact:* is stale, the analysis agrees there}}}

test analyse_unknown_point {a rank row for a point the study lacks} -body {
    analyse checks pending_unknown_point
} -result {1 {ANALYSIS FAIL} {{doe: pending_unknown_point line 3: the row doe:analyse:rank:exact:warm names no response at an analysis point of the study}}}

test analyse_study_fails {the study's own FAIL fails the analysis} -body {
    analyse checks pending_sizing_row
} -result {1 {ANALYSIS FAIL} {{doe: the study's own verdict on its models is DOE FAIL}}}

test analyse_check_absent {a check table that is not there} -body {
    file delete -force [file join $scratch partial]
    file mkdir [file join $scratch partial]
    file copy [file join $cases checks check_cold_runs.csv] [file join $scratch partial]
    lassign [bin_doe analyse [file join $cases study.tcl] -tables [file join $cases tables] \
        -checks [file join $scratch partial] -pending [file join $cases pending_point] \
        -report [file join $scratch analysis.md]] status output
    list $status [lindex [split $output "\n"] end-1] [lindex [split $output "\n"] end]
} -match glob -result {1 {doe: plan check_hot did not finish: there is no run table */partial/check_hot_runs.csv} {ANALYSIS FAIL}}

test analyse_check_other_points {a check table of other points} -body {
    file delete -force [file join $scratch swapped]
    file mkdir [file join $scratch swapped]
    file copy [file join $cases checks check_cold_runs.csv] [file join $scratch swapped check_hot_runs.csv]
    file copy [file join $cases checks check_cold_runs.csv] [file join $scratch swapped]
    lassign [bin_doe analyse [file join $cases study.tcl] -tables [file join $cases tables] \
        -checks [file join $scratch swapped] -pending [file join $cases pending_point] \
        -report [file join $scratch analysis.md]] status output
    list $status [lindex [split $output "\n"] end-1] [lindex [split $output "\n"] end]
} -match glob -result {1 {doe: */swapped/check_hot_runs.csv line 3: point 1 is not the plan's point} {ANALYSIS FAIL}}

test analyse_report_sections {the report ranks each point, checks, and ends on its verdict} -body {
    analyse missed pending_rank
    set report [read_file [file join $scratch analysis.md]]
    set lines  [split [string trim $report] "\n"]
    list [regexp -all {\n### 1\.[0-9] } $report] \
        [regexp {rough is not ranked, because the held-out rule rejects its model} $report] \
        [llength [lsearch -all -glob $lines {| cold | exact | * | miss |}]] \
        [llength [lsearch -all -glob $lines {| hot | exact | * | agrees |}]] \
        [lindex $lines end]
} -result {3 1 1 1 {ANALYSIS OPEN}}

# ------------------------------------------------------------------------------
# Smoke design-point study
# ------------------------------------------------------------------------------

file delete -force [file join $root build doe smoke_point]
set smoke_pending [file join $cases smoke_pending]
lassign [bin_doe study [file join $root studies smoke_point.tcl] -workers 2 \
    -pending $smoke_pending] smoke_status smoke_output
lassign [bin_doe analyse [file join $root studies smoke_point.tcl] -workers 2 \
    -pending $smoke_pending] analyse_status analyse_output
set analysis_path [file join $root build doe smoke_point analysis.md]

test smoke_point_study {the smoke design-point study ends on its verdict} -body {
    list $smoke_status [lindex [split [string trim $smoke_output] "\n"] end]
} -result {0 {DOE PASS}}

test smoke_point_analysis {both points ranked and checked, ending on the verdict} -body {
    set report [read_file $analysis_path]
    set lines  [split [string trim $report] "\n"]
    list $analyse_status [regexp -all {\n### 1\.[0-9] } $report] \
        [llength [lsearch -all -glob $lines {| hold_cold | snm_q*}]] \
        [llength [lsearch -all -glob $lines {| read_hot | iread |*}]] \
        [lindex [split [string trim $analyse_output] "\n"] end] [lindex $lines end]
} -result {0 3 4 2 {ANALYSIS PASS} {ANALYSIS PASS}}

file delete -force [file join $root build doe smoke_point]
cleanupTests
