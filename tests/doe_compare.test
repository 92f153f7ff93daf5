# ------------------------------------------------------------------------------
# doe_compare.test : Monte Carlo comparison, paired reference, yield bound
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

set scratch [file join $root build tests doe_compare]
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

proc figures {values {format %.4f}} {
    lmap value $values {format $format $value}
}

set family [expr {0.05 / 12}]

# ------------------------------------------------------------------------------
# Family intervals
# ------------------------------------------------------------------------------

test family_sigma_bounds {0.751 to 1.455 from the chi-square quantiles 18.42 and 69.13} -body {
    lassign [doe::sigma_ratio_bounds 40 $family] low high chi_low chi_high
    list [figures [list $low $high]] [figures [list $chi_low $chi_high] %.2f]
} -result {{0.7511 1.4550} {18.42 69.13}}

test family_mean_width {0.481 sigma from the t quantile 3.044} -body {
    figures [doe::mean_half_width 40 $family] %.3f
} -result {0.481 3.044}

test single_level_bounds {a single 95 % test gives 0.819 to 1.284 and 0.32 sigma} -body {
    list [figures [lrange [doe::sigma_ratio_bounds 40 0.05] 0 1]] \
        [figures [lindex [doe::mean_half_width 40 0.05] 0] %.2f]
} -result {{0.8192 1.2840} 0.32}

test distributions_known {the normal, t and chi-square at known points} -body {
    figures [list [doe::normal_cdf 1.96] [doe::normal_cdf -1.0] [doe::t_quantile 0.975 10] \
        [doe::chi_square_quantile 0.95 1]]
} -result {0.9750 0.1587 2.2281 3.8415}

# No caller reaches the reflection branch below 0.5. The values are Python's
# math.lgamma, a second computation, and 0.49 and 0.51 lie either side of the
# branch's edge. At 1e-9 the Lanczos sum alone is 3e-8 off.
test log_gamma_reflection {log Gamma below 0.5 and beside it against math.lgamma} -body {
    lmap x {1e-9 0.1 0.25 0.49 0.51} expected {20.723265836369194 2.2527126517342055
            1.2880225246980772 0.592249629335267 0.5529738179298005} {
        expr {abs([doe::log_gamma $x] - $expected) < 1e-12}
    }
} -result {1 1 1 1 1}

test log_gamma_zero {log Gamma at 0 and below is refused} -body {
    lmap x {0.0 -1.5} {
        catch {doe::log_gamma $x} message
        set message
    }
} -result {{log_gamma of 0.0, which is not above zero} {log_gamma of -1.5, which is not above zero}}

test quantile_bad_probability {a probability of 1 has no quantile} -body {
    catch {doe::t_quantile 1.0 10} message
    set message
} -result {probability 1.0 is not between 0 and 1}

# ------------------------------------------------------------------------------
# Paired statistics
# ------------------------------------------------------------------------------

# x = 1..5 and y = 2 2 4 4 6: u = x + y and v = x - y have r = -1.2 /
# sqrt(41.2 * 1.2) = -0.17066, and t = r sqrt(3) / sqrt(1 - r^2) = -0.300.
test pitman_morgan_hand {the statistic at c = 1 against the hand calculation} -body {
    format %.3f [doe::pitman_morgan {1 2 3 4 5} {2 2 4 4 6} 1.0]
} -result -0.300

test pitman_morgan_ends {the statistic at each end of the ratio interval is the t quantile} -body {
    set x {1 2 3 4 5 6 7 8}
    set y {1.1 2.3 2.8 4.2 5.1 6.3 6.8 8.4}
    lassign [doe::ratio_interval $x $y 0.05] low high t
    figures [list [expr {-[doe::pitman_morgan $x $y [expr {1.0 / $low}]]}] \
        [doe::pitman_morgan $x $y [expr {1.0 / $high}]] $t]
} -result {2.4469 2.4469 2.4469}

test ratio_exact_double {y = 2 x has the ratio 2 at both ends} -body {
    figures [lrange [doe::ratio_interval {1 2 3 4 5} {2 4 6 8 10} 0.05] 0 1]
} -result {2.0000 2.0000}

# The decimals leave the discriminant a rounding error from zero, where the
# whole numbers above make it exactly zero.
test ratio_exact_double_decimals {y = 2 x for x of 0.1 to 0.5 has the ratio 2 at both ends} -body {
    figures [lrange [doe::ratio_interval {0.1 0.2 0.3 0.4 0.5} {0.2 0.4 0.6 0.8 1.0} 0.05] 0 1]
} -result {2.0000 2.0000}

# Position (5 - 1) 0.3 = 1.2, so 0.8 of the second value and 0.2 of the third
test sample_quantile_between {the 0.3 quantile of 1 to 5 lies between the second and third} -body {
    doe::sample_quantile {1 2 3 4 5} 0.3
} -result 2.2

# Differences 1, 2, 3, 4, 5: mean 3, sigma 1.5811, t(0.975, 4) 2.7764,
# half width 2.7764 * 1.5811 / sqrt(5) = 1.9632
test difference_interval_hand {the mean difference against the hand calculation} -body {
    figures [lrange [doe::difference_interval {0 0 0 0 0} {1 2 3 4 5} 0.05] 0 1]
} -result {1.0368 4.9632}

# ------------------------------------------------------------------------------
# Polynomial Monte Carlo
# ------------------------------------------------------------------------------

set compare_study [doe::study_read [file join $cases compare.tcl]]
set names {vdd temp dvt_pd_l dw_pd_l}

proc model {terms coefficients} {
    dict create names $::names terms $terms coefficients $coefficients transform none
}

# Coded coefficients 0.9 and -1.2 in unit normals give 0.3 and -0.4 per
# sigma, so a sigma of 0.5 and shares of 36 % and 64 %, each within 0.02.
test montecarlo_linear {sigma is the root sum of squares of the coefficients over 3} -body {
    set models [dict create y [model {1 dvt_pd_l dw_pd_l} {5.0 0.9 -1.2}]]
    set result [doe::polynomial_montecarlo $compare_study $models y {0 0 0 0} 10000 5]
    lassign [dict get $result shares] first second
    list [expr {abs([dict get $result sigma] / 0.5 - 1.0) < 0.02}] \
        [expr {abs([dict get $result mean] - 5.0) < 0.02}] \
        [expr {abs($first - 0.36) < 0.02}] [expr {abs($second - 0.64) < 0.02}]
} -result {1 1 1 1}

# 9 (z / 3)^2 = z^2 has mean 1 and variance 2, and all its variance is first order.
test montecarlo_square {a pure square has mean 1 and sigma sqrt(2)} -body {
    set models [dict create y [model {1 dvt_pd_l^2} {0.0 9.0}]]
    set result [doe::polynomial_montecarlo $compare_study $models y {0 0 0 0} 10000 5]
    list [expr {abs([dict get $result mean] - 1.0) < 0.05}] \
        [expr {abs([dict get $result sigma] / sqrt(2.0) - 1.0) < 0.05}] \
        [figures [dict get $result shares] %.2f]
} -result {1 1 {1.00 0.00}}

test montecarlo_point {the other factors sit at the point, the interaction with vdd included} -body {
    set models [dict create y [model {1 vdd dvt_pd_l vdd*dvt_pd_l} {0.0 10.0 0.3 0.3}]]
    set result [doe::polynomial_montecarlo $compare_study $models y {1 0 0 0} 10000 5]
    list [expr {abs([dict get $result mean] - 10.0) < 0.05}] \
        [expr {abs([dict get $result sigma] / 0.2 - 1.0) < 0.03}]
} -result {1 1}

test montecarlo_smaller_side {a two-sided figure takes the smaller side of each draw} -body {
    set models [dict create \
        a [model {1 dvt_pd_l} {0.0 3.0}] \
        b [model {1 dvt_pd_l} {0.0 -3.0}]]
    set result [doe::polynomial_montecarlo $compare_study $models {a b} {0 0 0 0} 10000 5]
    # -|z| has mean -sqrt(2 / pi) = -0.798
    expr {abs([dict get $result mean] + 0.798) < 0.02}
} -result 1

test montecarlo_seed {the same seed gives the same draws} -body {
    set models [dict create y [model {1 dvt_pd_l dw_pd_l} {5.0 0.9 -1.2}]]
    string equal [dict get [doe::polynomial_montecarlo $compare_study $models y {0 0 0 0} 100 9] values] \
        [dict get [doe::polynomial_montecarlo $compare_study $models y {0 0 0 0} 100 9] values]
} -result 1

# ------------------------------------------------------------------------------
# Judgements
# ------------------------------------------------------------------------------

# Kit mean 100 and sigma 10 over 40 runs
proc judged {poly_mean poly_sigma} {
    set result [doe::compare_judge 100.0 10.0 40 $poly_mean $poly_sigma $::family]
    list [dict get $result sigma_agrees] [dict get $result mean_agrees] [dict get $result phrases]
}

test compare_sigma_low_inside {a sigma ratio of 0.7512} -body {
    judged 100.0 7.512
} -result {1 1 {}}

test compare_sigma_low_past {a sigma ratio of 0.7510} -body {
    judged 100.0 7.510
} -result {0 1 {{sigma ratio 0.751}}}

test compare_sigma_high_inside {a sigma ratio of 1.4549} -body {
    judged 100.0 14.549
} -result {1 1 {}}

test compare_sigma_high_past {a sigma ratio of 1.4551} -body {
    judged 100.0 14.551
} -result {0 1 {{sigma ratio 1.455}}}

test compare_mean_above_inside {a mean 4.812 above} -body {
    judged 104.812 10.0
} -result {1 1 {}}

test compare_mean_above_past {a mean 4.814 above} -body {
    judged 104.814 10.0
} -result {1 0 {{mean offset +0.481 sigma}}}

test compare_mean_below_inside {a mean 4.812 below} -body {
    judged 95.188 10.0
} -result {1 1 {}}

test compare_mean_below_past {a mean 4.814 below} -body {
    judged 95.186 10.0
} -result {1 0 {{mean offset -0.481 sigma}}}

set paired_settings [dict create mean 0.25 ratio {0.85 1.18}]

proc paired {mean_low mean_high ratio_low ratio_high} {
    doe::paired_phrases $mean_low $mean_high $ratio_low $ratio_high $::paired_settings
}

test paired_inside {both intervals inside their tolerances} -body {
    paired -0.2499 0.2499 0.8501 1.1799
} -result {}

test paired_mean_low_past {the mean interval past -0.25 sigma} -body {
    paired -0.2501 0.1 0.9 1.1
} -result {{mean -0.250 to 0.100 sigma}}

test paired_mean_high_past {the mean interval past +0.25 sigma} -body {
    paired -0.1 0.2501 0.9 1.1
} -result {{mean -0.100 to 0.250 sigma}}

test paired_ratio_low_past {the ratio interval under 0.85} -body {
    paired -0.1 0.1 0.8499 1.1
} -result {{ratio 0.850 to 1.100}}

test paired_ratio_high_past {the ratio interval over 1.18} -body {
    paired -0.1 0.1 0.9 1.1801
} -result {{ratio 0.900 to 1.180}}

# Mean 300, sigma 20 of 40 runs against at least 250: the mean at
# 300 - 0.48131 * 20 = 290.374, the sigma at 1.45499 * 20 = 29.100, a margin
# of 1.3874 sigma, 0.91734 for one cell and 0.91734^64 = 0.00400 for 64.
test yield_hand {the yield bound against the hand calculation} -body {
    set values {}
    foreach sign {1 -1} {
        for {set index 0} {$index < 20} {incr index} {
            lappend values [expr {300.0 + $sign * 20.0 * sqrt(39.0 / 40.0)}]
        }
    }
    set bound [doe::yield_bound $values 250.0 min 64 $family]
    list [figures [list [dict get $bound mean] [dict get $bound sigma]] %.3f] \
        [figures [list [dict get $bound margin] [dict get $bound cell]]] \
        [format %.5f [dict get $bound array]]
} -result {{290.374 29.100} {1.3874 0.9173} 0.00400}

test yield_upper_row {a row held from above takes the mean at its upper end} -body {
    set bound [doe::yield_bound {9 10 11 10} 20.0 max 64 0.05]
    expr {[dict get $bound mean] > 10.0 && [dict get $bound margin] > 0.0}
} -result 1

# ------------------------------------------------------------------------------
# Figures of run tables
# ------------------------------------------------------------------------------

proc figure_of {first second flags} {
    set study [dict create responses [dict create \
        a [dict create flag kept] b [dict create flag kept] kept [dict create flag ""]]]
    set table [dict create points {p q} values [dict create a $first b $second kept $flags]]
    doe::figure_runs $study $table {a b}
}

test figure_smaller_first {the first side smaller} -body {
    figure_of {1.0 5.0} {2.0 6.0} {1 1}
} -result {1.0 5.0}

test figure_smaller_second {the second side smaller} -body {
    figure_of {2.0 6.0} {1.0 5.0} {1 1}
} -result {1.0 5.0}

test figure_flag_lost {a run that lost its flag gives no figure} -body {
    figure_of {2.0 6.0} {1.0 5.0} {1 0}
} -result {1.0 {}}

# ------------------------------------------------------------------------------
# Offsets past 3 sigma
# ------------------------------------------------------------------------------

test reach_refused {a coded local factor past 1 is refused in a plan of factors} -body {
    set factors [dict get $compare_study factors]
    set path [doe::plan_write [file join $scratch reach.csv] $factors [list {0 0 1.1666666666666667 0}]]
    catch {doe::plan_read $path $factors} message
    regsub {^.*/} $message {} message
    set message
} -result {reach.csv line 2: coded dvt_pd_l 1.16666666667 lies outside -1 to +1}

test reach_paired {a paired plan reads it, and not a supply past 1} -body {
    set factors [dict get $compare_study factors]
    set path [doe::plan_write [file join $scratch reach.csv] $factors [list {0 0 1.1666666666666667 0}]]
    set read [doe::plan_read $path $factors 1]
    set path [doe::plan_write [file join $scratch supply.csv] $factors [list {1.1 0 0 0}]]
    list [format %.4f [lindex $read 0 2]] [catch {doe::plan_read $path $factors 1}]
} -result {1.1667 1}

# The runner at 3.5 sigma: one paired point of the smoke design-point study
test runner_past_three_sigma {a paired point at dvt_pd_l = 3.5 runs and reads back} -body {
    set study [doe::study_read [file join $root studies smoke_point.tcl]]
    set point [lreplace [dict get $study points read_hot coded] 2 2 [expr {3.5 / 3.0}]]
    set derived [doe::figure_study $study iread paired_reach [dict create kind paired points [list $point]]]
    file delete -force [file join $root build doe smoke_point]
    lassign [doe::run_plan $derived $root paired_reach 1] path results
    set table [doe::finished_table $derived $path 1]
    set netlist [read_file [file join $root build doe smoke_point paired_reach point_0001 cell.spice]]
    file delete -force [file join $root build doe smoke_point]
    list [lindex [dict get $results 1] 0] [regexp {XMpd_l .* dvt=3\.5 } $netlist] \
        [expr {[lindex [dict get $table values iread] 0] > 0.0}]
} -result {ok 1 1}

# ------------------------------------------------------------------------------
# Study files and rows
# ------------------------------------------------------------------------------

proc study_error {name} {
    catch {doe::study_read [file join $::cases $name]} message
    regsub {^.*/tests/cases/doe/point/} $message {} message
    return $message
}

test compare_side {a comparison at a point that lacks the response} -body {
    study_error compare_side.tcl
} -result {compare_side.tcl: compare rough:cold: point cold does not name rough}

test compare_alone {a comparison without its paired line} -body {
    study_error compare_alone.tcl
} -result {compare_alone.tcl: the study compares figures and has no paired line}

test spec_rows_limits {the mismatch rows of the sign-off configuration and its include} -body {
    set rows [doe::spec_rows [file join $root signoff sram8t.toml] $root]
    lmap name {hold_snm_mismatch write_margin_mismatch write_margin_mismatch_slow read_current_mismatch} {
        doe::row_limit $rows $name
    }
} -result {{min 200.0 mV} {min 250.0 mV} {min 250.0 mV} {min 15.0 uA}}

test spec_row_missing {a row the specification lacks} -body {
    catch {doe::row_limit [doe::spec_rows [file join $root signoff sram8t.toml] $root] nokit_row} message
    set message
} -result {the specification has no row nokit_row}

test spec_file_missing {a configuration that is not there} -body {
    catch {doe::spec_rows [file join $scratch absent.toml] $root} message
    regsub {^.*/} $message {} message
    set message
} -result {absent.toml: no such sign-off configuration}

# ------------------------------------------------------------------------------
# Verdicts from committed tables
# ------------------------------------------------------------------------------

proc analyse {study runs pending {tables tables}} {
    lassign [bin_doe analyse [file join $::cases $study] -tables [file join $::cases $tables] \
        -checks [file join $::cases $runs] -pending [file join $::cases $pending] \
        -report [file join $::scratch analysis.md]] status output
    set lines [split [string trim $output "\n"] "\n"]
    list $status [lindex $lines end] [lmap line [lsearch -all -inline -glob $lines doe:*] {
        regsub { \S*/tests/cases/doe/point/} $line { } line
        set line
    }]
}

test verdict_agrees {every comparison and paired reference agrees} -body {
    analyse compare.tcl compare_runs pending_point
} -result {0 {ANALYSIS OPEN} {}}

test verdict_sigma_listed {both sigma misses under one row giving both figures} -body {
    analyse compare.tcl compare_missed pending_compare_missed
} -result {0 {ANALYSIS OPEN} {}}

test verdict_sigma_unlisted {sigma misses without their rows} -body {
    analyse compare.tcl compare_missed pending_point
} -result {1 {ANALYSIS FAIL} {{doe: the analysis misses at doe:analyse:mc:exact:cold (sigma ratio 0.522) and pending_point has no row doe:analyse:mc:exact:cold} {doe: the analysis misses at doe:analyse:mc:exact:hot (sigma ratio 0.584) and pending_point has no row doe:analyse:mc:exact:hot}}}

test verdict_sigma_wrong_figure {a row that gives one of the two figures} -body {
    analyse compare.tcl compare_missed pending_compare_wrong
} -result {1 {ANALYSIS FAIL} {{doe: pending_compare_wrong line 3: the row doe:analyse:mc:exact:* does not give sigma ratio 0.584}}}

test verdict_stale {a comparison row where every comparison agrees} -body {
    analyse compare.tcl compare_runs pending_compare_missed
} -result {1 {ANALYSIS FAIL} {{doe: pending_compare_missed line 3: the row doe:analyse:mc:exact:* is stale, the analysis agrees there}}}

test verdict_unknown_point {a comparison row for a point the study lacks} -body {
    analyse compare.tcl compare_runs pending_compare_unknown
} -result {1 {ANALYSIS FAIL} {{doe: pending_compare_unknown line 3: the row doe:analyse:mc:exact:warm names no comparison of the study}}}

test verdict_paired_stuck {paired misses that two rounds do not mend, listed} -body {
    analyse compare.tcl compare_stuck pending_compare_stuck
} -result {0 {ANALYSIS OPEN} {}}

test verdict_paired_unlisted {paired misses without their rows} -body {
    lindex [analyse compare.tcl compare_stuck pending_point] 0
} -result 1

test verdict_paired_mended {the rounds of local points mend the paired miss} -body {
    lassign [bin_doe analyse [file join $cases compare.tcl] -tables [file join $cases tables] \
        -checks [file join $cases compare_missed] -pending [file join $cases pending_compare_missed] \
        -report [file join $scratch analysis.md]] status output
    lsearch -all -inline -glob [split $output "\n"] {exact:* paired *}
} -result {{exact:cold       paired mean -0.046 to -0.025 sigma, ratio 0.988 to 1.010, 1 rounds, agrees} {exact:hot        paired mean -0.039 to -0.018 sigma, ratio 0.974 to 0.991, 1 rounds, agrees}}

test verdict_rejected_listed {a comparison of a rejected model, listed} -body {
    analyse compare_rough.tcl compare_rough pending_compare_rough
} -result {0 {ANALYSIS OPEN} {}}

test verdict_rejected_unlisted {a comparison of a rejected model without its row} -body {
    analyse compare_rough.tcl compare_rough pending_point
} -result {1 {ANALYSIS FAIL} {{doe: the analysis misses at doe:analyse:mc:rough:hot (rough is rejected) and pending_point has no row doe:analyse:mc:rough:hot}}}

test verdict_kit_absent {a kit table that is not there} -body {
    file delete -force [file join $scratch partial]
    file copy [file join $cases compare_runs] [file join $scratch partial]
    file delete [file join $scratch partial kit_exact_hot_runs.csv]
    lassign [bin_doe analyse [file join $cases compare.tcl] -tables [file join $cases tables] \
        -checks [file join $scratch partial] -pending [file join $cases pending_point] \
        -report [file join $scratch analysis.md]] status output
    list $status [lindex [split $output "\n"] end-1] [lindex [split $output "\n"] end]
} -match glob -result {1 {doe: plan kit_exact_hot did not finish: there is no run table */partial/kit_exact_hot_runs.csv} {ANALYSIS FAIL}}

test verdict_kit_garbled {a kit table with a figure that is no number} -body {
    file delete -force [file join $scratch garbled]
    file copy [file join $cases compare_runs] [file join $scratch garbled]
    set path [file join $scratch garbled kit_exact_cold_runs.csv]
    set text [read_file $path]
    regsub -line {,ok,,[0-9.]+$} $text {,ok,,8x3} text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    lassign [bin_doe analyse [file join $cases compare.tcl] -tables [file join $cases tables] \
        -checks [file join $scratch garbled] -pending [file join $cases pending_point] \
        -report [file join $scratch analysis.md]] status output
    list $status [lindex [split $output "\n"] end-1] [lindex [split $output "\n"] end]
} -match glob -result {1 {doe: */garbled/kit_exact_cold_runs.csv*8x3*} {ANALYSIS FAIL}}

test verdict_paired_absent {a paired table that is not there} -body {
    file delete -force [file join $scratch partial]
    file copy [file join $cases compare_runs] [file join $scratch partial]
    file delete [file join $scratch partial paired_exact_cold_runs.csv]
    lassign [bin_doe analyse [file join $cases compare.tcl] -tables [file join $cases tables] \
        -checks [file join $scratch partial] -pending [file join $cases pending_point] \
        -report [file join $scratch analysis.md]] status output
    list $status [lindex [split $output "\n"] end]
} -result {1 {ANALYSIS FAIL}}

test widths_other {run tables made at other widths are refused} -body {
    file delete -force [file join $scratch widths]
    file copy [file join $cases tables] [file join $scratch widths]
    set channel [open [file join $scratch widths widths.tcl] w]
    puts $channel "set w_pd 0.25\nset w_ax 0.15"
    close $channel
    lassign [bin_doe analyse [file join $cases compare.tcl] -tables [file join $scratch widths] \
        -checks [file join $cases compare_runs] -pending [file join $cases pending_point] \
        -report [file join $scratch analysis.md]] status output
    list $status [lindex [split $output "\n"] end-1] [lindex [split $output "\n"] end]
} -match glob -result {1 {doe: */widths/widths.tcl: the run tables were made at w_pd 0.25 um and tests/cases/doe/point/sizes.tcl has 0.3 um} {ANALYSIS FAIL}}

test widths_absent {run tables without their widths file are refused} -body {
    file delete -force [file join $scratch widths]
    file copy [file join $cases tables] [file join $scratch widths]
    file delete [file join $scratch widths widths.tcl]
    lassign [bin_doe analyse [file join $cases compare.tcl] -tables [file join $scratch widths] \
        -checks [file join $cases compare_runs] -pending [file join $cases pending_point] \
        -report [file join $scratch analysis.md]] status output
    list $status [lindex [split $output "\n"] end-1] [lindex [split $output "\n"] end]
} -match glob -result {1 {doe: */widths/widths.tcl: no such widths file} {ANALYSIS FAIL}}

test report_sections {the report holds the comparisons, paired figures, yield and plots} -body {
    analyse compare.tcl compare_runs pending_point
    set report [read_file [file join $scratch analysis.md]]
    set plots [regexp -all -inline {\(([^()]*\.svg)\)} $report]
    list [regexp {## 3\. Monte Carlo at the analysis points} $report] \
        [regexp {These intervals resolve errors of about 25 % and more} $report] \
        [regexp {### 3\.2 Paired reference} $report] [regexp {### 3\.3 Array yield bound} $report] \
        [llength $plots] [llength [lmap {match path} $plots {if {![file isfile $path]} continue; set path}]] \
        [lindex [split [string trim $report] "\n"] end]
} -result {1 1 1 1 8 4 {ANALYSIS OPEN}}

file delete -force [file join $root build doe compare] [file join $root build doe compare_rough]
cleanupTests
