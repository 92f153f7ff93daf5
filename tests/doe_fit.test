# ------------------------------------------------------------------------------
# doe_fit.test : least-squares fit against numpy, selection, rank check
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases doe fit]
lappend auto_path $root
package require doe

set python /usr/bin/python3
if {[info exists env(PYTHON)]} {
    set python $env(PYTHON)
}
set study   [doe::study_read [file join $cases study.tcl]]
set factors [dict get $study factors]
set names   [doe::factor_names $factors]
set points  [doe::plan_read [file join $cases runs.csv] $factors]

proc column {name {file runs.csv}} {
    set table [doe::csv_read [file join $::cases $file]]
    return [lmap row [doe::csv_numbers $table $name] {lindex $row 0}]
}

proc numpy {response transform terms} {
    set output [exec $::python [file join $::root tests doe_lstsq.py] \
        [file join $::cases runs.csv] $response $transform {*}$terms]
    set result [dict create]
    foreach line [split [string trim $output] "\n"] {
        dict set result [lindex $line 0] [lrange $line 1 end]
    }
    return $result
}

# Every figure of the Tcl fit against numpy's, to 1e-9 relative
proc compare {response transform form} {
    set terms [doe::model_terms $form $::names]
    set model [doe::fit $::names $::points [column $response] $terms $transform]
    set reference [numpy $response $transform $terms]
    set misses {}
    foreach ours [dict get $model coefficients] theirs [dict get $reference coefficients] term $terms {
        if {abs($ours - $theirs) > 1e-9 * max(abs($ours), abs($theirs))} {
            lappend misses "$term $ours numpy $theirs"
        }
    }
    foreach name {r2 adjusted_r2 q2 press rms condition} {
        set ours   [dict get $model $name]
        set theirs [dict get $reference $name]
        if {abs($ours - $theirs) > 1e-9 * max(abs($ours), abs($theirs))} {
            lappend misses "$name $ours numpy $theirs"
        }
    }
    return [list [llength $terms] $misses]
}

# ------------------------------------------------------------------------------
# Against numpy
# ------------------------------------------------------------------------------

test fit_linear_numpy {linear model on its own response} -body {
    compare linear none linear
} -result {5 {}}

test fit_interaction_numpy {linear with interactions} -body {
    compare interaction none linear_interactions
} -result {11 {}}

test fit_quadratic_numpy {full quadratic with interactions} -body {
    compare quadratic none quadratic_interactions
} -result {15 {}}

test fit_log_numpy {linear model on the logarithm} -body {
    compare exponential log linear
} -result {5 {}}

test fit_recovers_coefficients {the generating coefficients within the noise} -body {
    set model [doe::fit $names $points [column quadratic] \
        [doe::model_terms quadratic_interactions $names]]
    set expected {3.0 -1.1 0.9 0.7 -0.5 0.45 -0.35 0.25 -0.15 0.33 -0.27 0.21 0.13 -0.11 0.07}
    lmap ours [dict get $model coefficients] theirs $expected {
        expr {abs($ours - $theirs) < 0.01}
    }
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test fit_predict {prediction at the centre is the constant} -body {
    set model [doe::fit $names $points [column linear] [doe::model_terms linear $names]]
    expr {[lindex [doe::predict $model {{0 0 0 0}}] 0] == [lindex [dict get $model coefficients] 0]}
} -result 1

test fit_predict_log {a log model predicts in the response's unit} -body {
    set model [doe::fit $names $points [column exponential] [doe::model_terms linear $names] log]
    set predicted [lindex [doe::predict $model {{0 0 0 0}}] 0]
    expr {abs($predicted - exp(-2.0)) < 0.01}
} -result 1

# ------------------------------------------------------------------------------
# Rank check
# ------------------------------------------------------------------------------

test fit_rank_equal_columns {two equal columns are refused, named} -body {
    set twin [lmap point $points {lreplace $point 1 1 [lindex $point 0]}]
    catch {doe::fit $names $twin [column linear] [doe::model_terms linear $names]} message
    set message
} -result {rank-deficient design, not fitted: supply is a combination of width}

test fit_rank_square_of_two_levels {squares of a two-level plan equal the constant} -body {
    set plan [doe::full_factorial 4 2]
    set values [lmap point $plan {expr {[lindex $point 0] + 0.5 * [lindex $point 1] + 0.1 * [lindex $point 0] * [lindex $point 2]}}]
    catch {doe::fit $names $plan $values [doe::model_terms quadratic {width supply}]} message
    set message
} -result {rank-deficient design, not fitted: width^2 is a combination of 1; supply^2 is a combination of 1}

test fit_rank_zero_column {a factor held at zero} -body {
    set flat [lmap point $points {lreplace $point 3 3 0.0}]
    catch {doe::fit $names $flat [column linear] [doe::model_terms linear $names]} message
    set message
} -result {rank-deficient design, not fitted: offset is zero in every run}

test fit_too_few_runs {as many terms as runs} -body {
    catch {doe::fit $names [lrange $points 0 4] [lrange [column linear] 0 4] \
        [doe::model_terms linear $names]} message
    set message
} -result {a model of 5 terms needs more than 5 runs, the plan has 5}

test fit_constant_response {a response without spread} -body {
    catch {doe::fit $names $points [lrepeat 40 1.0] [doe::model_terms linear $names]} message
    set message
} -result {the response is the same in every run, so no fit indicator is defined}

test fit_log_of_negative {the logarithm of a negative value} -body {
    catch {doe::fit $names $points [column interaction] [doe::model_terms linear $names] log} message
    set message
} -match glob -result {value -* cannot be fitted on its logarithm}

# ------------------------------------------------------------------------------
# Condition number
# ------------------------------------------------------------------------------

test fit_condition_hand {condition of diag(1, 4) by hand} -body {
    doe::condition_number {{4.0 0.0} {0.0 1.0}}
} -result 4.0

test fit_condition_order {the largest and least picked in both orders} -body {
    list [doe::condition_number {{1.0 0.0} {0.0 4.0}}] \
         [doe::condition_number {{4.0 0.0} {0.0 1.0}}]
} -result {4.0 4.0}

# ------------------------------------------------------------------------------
# Selection by PRESS
# ------------------------------------------------------------------------------

test select_linear_data {pure linear data picks the linear form} -body {
    dict get [doe::select $names $points [column linear] $names] form
} -result linear

test select_quadratic_data {quadratic data picks the full quadratic} -body {
    dict get [doe::select $names $points [column quadratic] $names] form
} -result quadratic_interactions

test select_half_rule {forms of more than half the run count are refused} -body {
    set model [doe::select $names [lrange $points 0 23] [lrange [column quadratic] 0 23] $names]
    lmap entry [dict get $model candidates] {
        expr {[dict exists $entry refused] ? "[dict get $entry form] refused" : [dict get $entry form]}
    }
} -result {linear linear_interactions quadratic {quadratic_interactions refused}}

test select_half_rule_edge {15 terms on 30 runs is allowed} -body {
    set model [doe::select $names [lrange $points 0 29] [lrange [column quadratic] 0 29] $names]
    dict get $model form
} -result quadratic_interactions

test select_others_linear {factors not kept enter linearly} -body {
    dict get [doe::select $names $points [column quadratic] {width supply}] terms
} -result {1 width supply temp offset width^2 supply^2 width*supply}

test select_unknown_kept {a kept factor outside the plan} -body {
    catch {doe::select $names $points [column linear] {width gate}} message
    set message
} -result {kept factor gate is not a factor of the plan}

# ------------------------------------------------------------------------------
# Held-out groups
# ------------------------------------------------------------------------------

set runs_table    [doe::finished_table $study [file join $cases runs.csv]]
set heldout_table [doe::finished_table $study [file join $cases heldout.csv]]

# A table of one point, the first held-out point, whose linear value lies the
# given share of the model's spread above its prediction
proc one_point_group {model share} {
    set point [lindex [dict get $::heldout_table points] 0]
    set value [expr {[lindex [doe::predict $model [list $point]] 0] + $share * [dict get $model spread]}]
    return [dict create path tails.csv points [list $point] sources {{tails.csv line 2}} \
        values [dict create linear [list $value]]]
}

test group_tail_past_rule {a tail point just past 10 % of the spread rejects what the 100 points accept} -body {
    set plain [doe::fit_and_judge $study linear $names $runs_table [dict create heldout $heldout_table]]
    set past  [doe::fit_and_judge $study linear $names $runs_table \
        [dict create heldout $heldout_table tails [one_point_group $plain 0.1001]]]
    set inside [doe::fit_and_judge $study linear $names $runs_table \
        [dict create heldout $heldout_table tails [one_point_group $plain 0.0999]]]
    list [dict get $plain heldout accepted] [dict get $past groups heldout accepted] \
        [dict get $past groups tails accepted] [dict get $past heldout accepted] \
        [dict get $past heldout worst_group] [dict get $inside heldout accepted]
} -result {1 1 0 0 tails 1}

test group_spread_hypercube_alone {a vertex point outside the hypercube's range leaves the spread} -body {
    set point [lindex [dict get $runs_table points] 0]
    set vertex [dict create path vertices.csv points [list $point] sources {{vertices.csv line 2}} \
        values [dict map {response values} [dict get $runs_table values] {list 1000.0}]]
    set joined [doe::join_tables $runs_table $vertex]
    set alone  [doe::fit_and_judge $study linear $names $runs_table [dict create heldout $heldout_table]]
    set apart  [doe::fit_and_judge $study linear $names $joined [dict create heldout $heldout_table] $runs_table]
    set wide   [doe::fit_and_judge $study linear $names $joined [dict create heldout $heldout_table]]
    list [expr {[dict get $apart spread] == [dict get $alone spread]}] \
        [expr {[dict get $wide spread] > 900.0}] [dict get $apart used]
} -result {1 1 41}

test group_response_absent {a group that does not hold the response is not judged for it} -body {
    set model [doe::fit_and_judge $study linear $names $runs_table \
        [dict create heldout $heldout_table other [dict create path other.csv points {} \
            sources {} values [dict create quadratic {}]]]]
    dict keys [dict get $model groups]
} -result heldout

# Two groups whose largest errors differ, in both orders
proc group_check {largest point} {
    return [dict create accepted [expr {$largest <= 1.0}] largest $largest worst_point $point \
        largest_share [expr {$largest / 10.0}] rms 0.5 rms_share 0.05]
}

test combine_worst_first {the group with the larger error, given first} -body {
    set combined [doe::combine_checks [dict create a [group_check 2.0 3] b [group_check 0.4 7]]]
    dict get $combined worst_group
} -result a

test combine_worst_second {the group with the larger error, given second} -body {
    set combined [doe::combine_checks [dict create a [group_check 0.4 7] b [group_check 2.0 3]]]
    list [dict get $combined worst_group] [dict get $combined worst_point] \
        [dict get $combined accepted] [dict get $combined rms]
} -result {b 3 0 0.5}

test largest_errors_order {the three largest held-out errors, largest first} -body {
    set model [doe::fit_and_judge $study linear $names $runs_table [dict create heldout $heldout_table]]
    set errors [lmap entry [dict get $model largest_errors] {dict get $entry error}]
    set all {}
    foreach a [dict get $model heldout_predicted] b [dict get $model heldout_simulated] {
        lappend all [expr {abs($a - $b)}]
    }
    expr {$errors eq [lrange [lsort -real -decreasing $all] 0 2]}
} -result 1

test larger_error_both_orders {larger_error sorts unequal errors either way round} -body {
    list [doe::larger_error {error 2.0} {error 1.0}] [doe::larger_error {error 1.0} {error 2.0}] \
        [doe::larger_error {error 1.0} {error 1.0}]
} -result {-1 1 0}

test point_conditions_hand {supply, temperature and a local radius of sqrt(1 + 4)} -body {
    set local [doe::study_read [file join $root studies smoke_point.tcl]]
    doe::point_conditions $local {1.0 -1.0 0.333333333333333 -0.666666666666667}
} -result {vdd 1.32 temp -40 nproc - pproc - radius 2.24}

# ------------------------------------------------------------------------------
# Study tables
# ------------------------------------------------------------------------------

proc fit_file {name} {
    catch {doe::fit_study $::study [file join $::cases $name]} message
    return $message
}

test table_missing_column {a response column is missing} -body {
    fit_file missing_column.csv
} -match glob -result {*/missing_column.csv line 2: no column 'quadratic'}

test table_non_numeric {a cell that is not a number} -body {
    fit_file non_numeric.csv
} -match glob -result {*/non_numeric.csv line 6, column quadratic: cell '1.5x' is not a number}

test table_short_row {a row one cell short} -body {
    fit_file short_row.csv
} -match glob -result {*/short_row.csv line 8: 12 cells, the header has 13}

test table_not_finite {a nan cell} -body {
    fit_file not_finite.csv
} -match glob -result {*/not_finite.csv line 5, column quadratic: cell 'nan' is not a number}

test table_physical_mismatch {a physical value that is not its coded one} -body {
    fit_file physical_mismatch.csv
} -match glob -result {*/physical_mismatch.csv line 7: width 0.7 is not the decoded value of coded *}

test table_point_order {points out of order} -body {
    fit_file point_order.csv
} -match glob -result {*/point_order.csv line 4: point 7, expected 2}

test table_negative_log {a value of a log response that has no logarithm} -body {
    fit_file negative_log.csv
} -match glob -result {*/negative_log.csv line 7, column exponential: -0.5 has no logarithm}

test table_too_few {a table of 29 runs where four kept factors need 30} -body {
    fit_file too_few.csv
} -match glob -result {*/too_few.csv: a hypercube of 29 runs is too small: response * keeps 4 factors, so its richest model has 15 terms and needs at least 30 runs}

test table_extra_column {a column that is no factor, response or run column} -body {
    fit_file extra_column.csv
} -match glob -result {*/extra_column.csv line 2: column 'extra' is no factor, response or run column of the study}

test table_cut_line {a last line cut inside its last number, with no line end} -body {
    fit_file cut_line.csv
} -match glob -result {*/cut_line.csv line 42: the last line has no line end, so the file may be cut short}

test table_byte_order_mark {a table behind a byte-order mark} -body {
    fit_file byte_order_mark.csv
} -match glob -result {*/byte_order_mark.csv line 1: the file starts with a byte-order mark, which the tool does not read; save it without one}

test table_missing_file {a run table that does not exist} -body {
    fit_file absent.csv
} -match glob -result {*/absent.csv: no such file}

test table_fit_study {whole study with held-out set} -body {
    set fitted [doe::fit_study $study [file join $cases runs.csv] [file join $cases heldout.csv]]
    lmap response {linear interaction quadratic exponential} {
        list [dict get $fitted results $response form] \
             [dict get $fitted results $response heldout accepted]
    }
} -result {{linear 1} {linear_interactions 1} {quadratic_interactions 1} {quadratic 1}}

test table_fit_sides {the smaller of two sides is judged point by point} -body {
    set fitted [doe::fit_study $study [file join $cases runs.csv] [file join $cases heldout.csv]]
    dict get $fitted figures smaller accepted
} -result 1

# ------------------------------------------------------------------------------
# Held-out tables
# ------------------------------------------------------------------------------

proc heldout_error {study table heldout} {
    catch {doe::fit_study [doe::study_read [file join $::cases $study]] [file join $::cases $table] \
        [file join $::cases $heldout]} message
    return $message
}

test heldout_one_point {a held-out table of one of the plan's twelve points} -body {
    heldout_error study.tcl runs.csv heldout_one.csv
} -match glob -result {*/heldout_one.csv holds 1 points and the held-out plan heldout 12, so it cannot judge the fit of */runs.csv}

test heldout_fit_table {the fit table given as its own held-out table} -body {
    heldout_error study.tcl runs.csv runs.csv
} -match glob -result {*/runs.csv holds 40 points and the held-out plan heldout 12, so it cannot judge the fit of */runs.csv}

test heldout_other_points {twelve points that are not the held-out plan's} -body {
    heldout_error study.tcl runs.csv heldout_other.csv
} -match glob -result {*/heldout_other.csv line 3: point 1 is not point 1 of the held-out plan heldout, so the table cannot judge the fit of */runs.csv}

test heldout_shared_point {a held-out plan drawn as the fit plan shares its points} -body {
    heldout_error same_plan.tcl runs.csv runs.csv
} -match glob -result {*/runs.csv line 3: the held-out point is the fit table's point at */runs.csv line 3, so the held-out table cannot judge the fit}

test heldout_no_plan {a held-out table for a study without a held-out plan} -body {
    heldout_error flagged.tcl flagged.csv flagged.csv
} -match glob -result {*/flagged.csv cannot judge the fit of */flagged.csv: */flagged.tcl: the study has no heldout plan}

test heldout_front_end {doe fit exits 1 and names both tables} -body {
    set status [catch {exec [info nameofexecutable] [file join $root bin doe] fit \
        [file join $cases study.tcl] -table [file join $cases runs.csv] \
        -heldout [file join $cases heldout_one.csv] 2>@1} output options]
    list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] \
        [regexp {^doe: \S+/heldout_one\.csv holds 1 points .* the fit of \S+/runs\.csv$} \
            [regsub {\nchild process exited abnormally$} $output ""]]
} -result {1 1}

test table_fit_flagged {points whose flag reads 0 are left out of the fit} -body {
    set flagged [doe::study_read [file join $cases flagged.tcl]]
    set fitted  [doe::fit_study $flagged [file join $cases flagged.csv]]
    set model   [dict get $fitted results linear]
    set kept    [lreplace [lreplace $points 6 6] 2 2]
    set values  [lreplace [lreplace [column linear] 6 6] 2 2]
    set direct  [doe::select $names $kept $values $names]
    list [dict get $model used] [dict keys [dict get $fitted results]] \
        [expr {[dict get $model coefficients] eq [dict get $direct coefficients]}]
} -result {38 linear 1}

test table_fit_no_keep {more than ten factors and no kept list} -body {
    catch {doe::fit_study [doe::study_read [file join $root studies sram8t.tcl]] [file join $cases absent.csv]} message
    set message
} -match glob -result {*/sram8t.tcl: response snm_q0 names no -keep, and the study has 41 factors, more than ten; doe study screens them}

# The flagged table serves as its own held-out set, so the worst point is
# where the fit misses most, counted in the plan and never a flagged point.
test table_worst_point_in_plan {the worst held-out point is named by its plan place} -body {
    set flagged [doe::study_read [file join $cases flagged.tcl]]
    set table   [doe::finished_table $flagged [file join $cases flagged.csv]]
    set model   [doe::fit_and_judge $flagged linear [doe::factor_names [dict get $flagged factors]] $table \
        [dict create heldout $table]]
    set worst 0
    set largest -1.0
    foreach index [doe::usable $flagged $table linear] {
        set point [lindex [dict get $table points] $index]
        set error [expr {abs([lindex [doe::predict $model [list $point]] 0] - [lindex [dict get $table values linear] $index])}]
        if {$error > $largest} {
            set largest $error
            set worst [expr {$index + 1}]
        }
    }
    list [expr {[dict get $model heldout worst_point] == $worst}] [expr {$worst in {3 7}}]
} -result {1 0}

test select_choose_fallback {a value of zero leaves the plain fit} -body {
    set values [lreplace [column exponential] 0 0 0.0]
    set model [doe::choose_model $names $points $values $names choose]
    list [dict get $model transform] [string match "not defined*" [dict get $model press_log]]
} -result {none 1}

test select_choose_log {an exponential response picks the logarithm} -body {
    set model [doe::choose_model $names $points [column exponential] $names choose]
    list [dict get $model transform] [expr {[dict get $model press_log] < [dict get $model press_plain]}]
} -result {log 1}

cleanupTests
