# ------------------------------------------------------------------------------
# doe_worst.test : worst-case sets in the local sphere and their check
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

set scratch [file join $root build tests doe_worst]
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

proc figures {values {format %.4f}} {
    lmap value $values {format $format $value}
}

# In sigma units, three times the coded point
proc sigmas {point} {
    figures [lmap value $point {expr {3.0 * $value}}] %.2f
}

# ------------------------------------------------------------------------------
# Trust-region subproblem
# ------------------------------------------------------------------------------

# Local parts in sigma units a and b become coded ones through a = 3 x.
# -0.5 a b is -4.5 x y, least on the sphere at a = b = 2.12 (or -2.12), 2.25
# below zero.
test trust_region_product {-0.5 a b, zero gradient, least at a = b = 2.12} -body {
    lassign [doe::trust_region {0 0} {{0 -4.5} {-4.5 0}} 1.0] point value kind
    list [sigmas [lmap coordinate $point {expr {abs($coordinate)}}]] \
        [expr {[lindex $point 0] * [lindex $point 1] > 0}] [format %.4f $value] $kind
} -result {{2.12 2.12} 1 -2.2500 hard}

# 0.3 a - 0.2 b^2 is 0.9 x - 1.8 y^2, least at a = -0.75 and b = 2.90 or -2.90,
# -1.91, where a search from zero stops at a = -3 and -0.9.
test trust_region_linear_and_square {0.3 a - 0.2 b^2, least at a = -0.75, |b| = 2.90} -body {
    lassign [doe::trust_region {0.9 0} {{0 0} {0 -3.6}} 1.0] point value kind
    list [sigmas [list [lindex $point 0] [expr {abs([lindex $point 1])}]]] [format %.4f $value] $kind
} -result {{-0.75 2.90} -1.9125 hard}

test trust_region_hard {the least eigenvector orthogonal to the gradient} -body {
    lassign [doe::trust_region {0 0.5} {{-2 0} {0 1}} 1.0] point value kind
    list [figures [list [expr {abs([lindex $point 0])}] [lindex $point 1]]] [format %.4f $value] $kind
} -result {{0.9860 -0.1667} -1.0417 hard}

test trust_region_linear {a linear part is least at 3 sigma against its gradient} -body {
    lassign [doe::trust_region {1 2} {{0 0} {0 0}} 1.0] point value kind
    list [figures $point] [format %.4f $value] $kind
} -result {{-0.4472 -0.8944} -2.2361 boundary}

test trust_region_inside {a convex part whose least point lies inside the sphere} -body {
    lassign [doe::trust_region {0.5 -0.2} {{2 0} {0 2}} 1.0] point value kind
    list [figures $point] [format %.4f $value] $kind
} -result {{-0.2500 0.1000} -0.0725 interior}

test trust_region_convex_boundary {a convex part whose least point lies outside} -body {
    lassign [doe::trust_region {4 0} {{2 0} {0 2}} 1.0] point value kind
    list [figures $point] [format %.4f $value] $kind
} -result {{-1.0000 0.0000} -3.0000 boundary}

# x + y + x^2 / 2 + 3 y^2 / 2 on a sphere of 0.5, where the unconstrained
# least point (-1, -1/3) lies outside. The bisection of mu must compare the
# length of the step with the radius, not its square.
test trust_region_small_radius {a convex part on a sphere of radius 0.5} -body {
    lassign [doe::trust_region {1 1} {{1 0} {0 3}} 0.5] point value kind
    list [figures $point] [format %.5f $value] $kind [format %.4f [doe::norm $point]]
} -result {{-0.4416 -0.2345} -0.49611 boundary 0.5000}

# y + y^2 with x free: the least value -0.25 at y = -0.5 for every x. The
# flat direction misses the gradient, so the least-norm point (0, -0.5) is
# the one returned.
test trust_region_flat_missed {a flat direction that the gradient misses} -body {
    lassign [doe::trust_region {0 1} {{0 0} {0 2}} 1.0] point value kind
    list [figures $point] [format %.4f $value] $kind
} -result {{0.0000 -0.5000} -0.2500 interior}

test trust_region_rotated {a rotated indefinite part against a direct scan of the circle} -body {
    set hessian {{1.0 -2.0} {-2.0 -0.5}}
    set gradient {0.3 0.7}
    lassign [doe::trust_region $gradient $hessian 1.0] point value kind
    set least Inf
    for {set step 0} {$step < 36000} {incr step} {
        set angle [expr {$step * acos(-1.0) / 18000.0}]
        set x [list [expr {cos($angle)}] [expr {sin($angle)}]]
        set scanned [expr {[doe::dot $gradient $x] + 0.5 * [doe::dot $x [doe::matrix_vector $hessian $x]]}]
        set least [expr {min($least, $scanned)}]
    }
    expr {abs($value - $least) < 1e-6 && $value <= $least + 1e-12}
} -result 1

test eigen_known {the eigenvalues of a 2 by 2 matrix} -body {
    figures [lsort -real [lindex [doe::symmetric_eigen {{2 1} {1 2}}] 0]]
} -result {1.0000 3.0000}

test eigen_not_symmetric {a matrix that is not symmetric} -body {
    catch {doe::symmetric_eigen {{2 1} {0 2}}} message
    set message
} -result {the matrix is not symmetric at 1, 0}

# ------------------------------------------------------------------------------
# Worst case over the box and the sphere
# ------------------------------------------------------------------------------

set names {vdd temp a b}

proc model {terms coefficients {transform none}} {
    dict create names $::names terms $terms coefficients $coefficients transform $transform
}

proc worst {terms coefficients} {
    set found [doe::worst_case [model $terms $coefficients] {0 0 0 0} {0 1} {2 3} 1.0]
    list [figures [lrange [dict get $found point] 0 1] %.2f] \
        [sigmas [lmap value [lrange [dict get $found point] 2 3] {expr {abs($value)}}]] \
        [format %.4f [dict get $found predicted]]
}

test worst_product {-0.5 a b with the box flat} -body {
    worst {1 a*b} {10.0 -4.5}
} -result {{-1.00 -1.00} {2.12 2.12} 7.7500}

test worst_vertex_first {supply up and temperature down make it worse} -body {
    worst {1 vdd temp a} {0.0 -1.0 2.0 0.3}
} -result {{1.00 -1.00} {3.00 0.00} -3.3000}

test worst_vertex_second {the same with the signs turned} -body {
    worst {1 vdd temp a} {0.0 1.0 -2.0 0.3}
} -result {{-1.00 1.00} {3.00 0.00} -3.3000}

test worst_newton_inside_box {the least supply lies inside the box, found by Newton} -body {
    worst {1 vdd vdd^2 a} {0.09 -0.6 1.0 0.3}
} -result {{0.30 -1.00} {3.00 0.00} -0.3000}

test worst_one_box_factor {a box of the supply alone has two vertices} -body {
    set found [doe::worst_case [model {1 vdd temp a} {0.0 1.0 5.0 0.3}] {0 0 0 0} {0} {2 3} 1.0]
    list [llength [dict get $found starts]] [figures [lrange [dict get $found point] 0 2] %.2f] \
        [format %.4f [dict get $found predicted]]
} -result {2 {-1.00 0.00 -1.00} -1.3000}

test worst_coupled {a local part that turns with the supply} -body {
    worst {1 vdd vdd*a} {0.0 0.1 1.0}
} -result {{-1.00 -1.00} {3.00 0.00} -1.1000}

# exp(0.3 x) is least at x = -1, exp(-0.3) = 0.7408
test worst_log_model {a log model's worst case in its unit} -body {
    set found [doe::worst_case [model {1 a} {0.0 0.3} log] {0 0 0 0} {0 1} {2 3} 1.0]
    format %.4f [dict get $found predicted]
} -result 0.7408

test worst_garbled_coefficient {a coefficient that is no number} -body {
    catch {doe::worst_case [model {1 a} {0.0 x1}] {0 0 0 0} {0 1} {2 3} 1.0} message
    set message
} -result {term 'a' has the coefficient 'x1', which is no number}

test worst_garbled_term {a term that names no factor} -body {
    catch {doe::worst_case [model {1 c} {0.0 1.0}] {0 0 0 0} {0 1} {2 3} 1.0} message
    set message
} -result {term 'c' names no factor of the plan}

test worst_garbled_count {more terms than coefficients} -body {
    catch {doe::worst_case [model {1 a b} {0.0 1.0}] {0 0 0 0} {0 1} {2 3} 1.0} message
    set message
} -result {the model has 3 terms and 2 coefficients}

test worst_garbled_cubic {a term of three factors} -body {
    catch {doe::worst_case [model {1 a*b*vdd} {0.0 1.0}] {0 0 0 0} {0 1} {2 3} 1.0} message
    set message
} -result {term 'a*b*vdd' has more than two factors}

# ------------------------------------------------------------------------------
# Scan
# ------------------------------------------------------------------------------

test scan_three_sigmas {the set and its local part at 1, 2 and 3 sigma} -body {
    set points [doe::scan_points {-1.0 1.0 0.6 -0.8} {2 3} 3.0]
    lmap point $points {sigmas [lrange $point 2 3]}
} -result {{1.80 -2.40} {0.60 -0.80} {1.20 -1.60} {1.80 -2.40}}

test scan_zero {a set whose local direction is zero cannot be scanned} -body {
    catch {doe::scan_points {-1.0 1.0 0.0 0.0} {2 3} 3.0} message
    set message
} -result {the worst set's local direction is zero, so it cannot be scanned}

test scan_zero_model {a model with no local term gives a zero direction} -body {
    set found [doe::worst_case [model {1 vdd} {0.0 1.0}] {0 0 0 0} {0 1} {2 3} 1.0]
    catch {doe::scan_points [dict get $found point] {2 3} 3.0} message
    set message
} -result {the worst set's local direction is zero, so it cannot be scanned}

# ------------------------------------------------------------------------------
# Study files and verdicts from committed tables
# ------------------------------------------------------------------------------

proc study_error {name} {
    catch {doe::study_read [file join $::cases $name]} message
    regsub {^.*/tests/cases/doe/point/} $message {} message
    return $message
}

test study_worst_corner {a corner past tt without process factors} -body {
    study_error worst_corner.tcl
} -result {worst_corner.tcl: worstcase names corner ss, and the study has no process factors}

test study_worst_alone {a worst line without its worstcase line} -body {
    study_error worst_alone.tcl
} -result {worst_alone.tcl: the study searches worst cases and has no worstcase line}

test study_worst_unknown {a worst case of no figure} -body {
    study_error worst_unknown.tcl
} -result {worst_unknown.tcl: worst snm: snm is no fitted response or two-sided figure}

proc analyse {study runs pending} {
    lassign [bin_doe analyse [file join $::cases $study] -tables [file join $::cases tables] \
        -checks [file join $::cases $runs] -pending [file join $::cases $pending] \
        -report [file join $::scratch analysis.md]] status output
    set lines [split [string trim $output "\n"] "\n"]
    list $status [lindex $lines end] [lmap line [lsearch -all -inline -glob $lines doe:*] {
        regsub { \S*/tests/cases/doe/point/} $line { } line
        set line
    }]
}

test verdict_worst_listed {a worst case under its row, listed with its figure} -body {
    analyse worst.tcl worst_runs pending_worst
} -result {0 {ANALYSIS OPEN} {}}

test verdict_worst_unlisted {a worst case under its row without its row} -body {
    analyse worst.tcl worst_runs pending_point
} -result {1 {ANALYSIS FAIL} {{doe: the analysis misses at doe:analyse:worst:exact:tt (simulated 51.15) and pending_point has no row doe:analyse:worst:exact:tt}}}

test verdict_worst_off {a simulation 30 mV off the prediction, past the largest held-out error} -body {
    analyse worst.tcl worst_off pending_worst
} -result {1 {ANALYSIS FAIL} {{doe: pending_worst line 3: the row doe:analyse:worst:exact:tt does not give simulated 81.15, predicted 51.15 against simulated 81.15}}}

test verdict_worst_off_listed {the same with a row that gives both figures} -body {
    analyse worst.tcl worst_off pending_worst_off
} -result {0 {ANALYSIS OPEN} {}}

test verdict_worst_stale {a worst row where the study searches no worst case} -body {
    analyse compare.tcl compare_runs pending_worst
} -result {1 {ANALYSIS FAIL} {{doe: pending_worst line 3: the row doe:analyse:worst:exact:tt names no searched figure or side at a corner of the study}}}

test verdict_worst_absent {a worst-case table that is not there} -body {
    file delete -force [file join $scratch partial]
    file copy [file join $cases worst_runs] [file join $scratch partial]
    file delete [file join $scratch partial worst_exact_tt_runs.csv]
    lassign [bin_doe analyse [file join $cases worst.tcl] -tables [file join $cases tables] \
        -checks [file join $scratch partial] -pending [file join $cases pending_worst] \
        -report [file join $scratch analysis.md]] status output
    list $status [lindex [split $output "\n"] end-1] [lindex [split $output "\n"] end]
} -match glob -result {1 {doe: plan worst_exact_tt did not finish: there is no run table */partial/worst_exact_tt_runs.csv} {ANALYSIS FAIL}}

test report_worst_table {the report's worst-case table with its scan} -body {
    analyse worst.tcl worst_runs pending_worst
    set channel [open [file join $scratch analysis.md] r]
    set report [read $channel]
    close $channel
    list [regexp {## 4\. Worst-case factor sets} $report] \
        [regexp {\| exact \| tt \| 1\.080 \| 125\.0 \| 3\.00 sigma \| dvt_pd_l -2\.83, dw_pd_l \+0\.98 \| 51\.15 \| 51\.15 \| [-+][0-9.]+ RMS \| 62\.92 / 56\.64 / 51\.15 \| 62\.92 / 56\.64 / 51\.15 \| miss, simulated 51\.15 \|} $report]
} -result {1 1}

# A figure with one side rejected and the other searched, without the front end
test worst_report_rejected_side {the smaller-side table keeps a not formed row} -body {
    set found [dict create predicted {300.0 320.0 310.0 300.0} simulated {301.0 321.0 311.0 301.0} \
        offsets {{dvt_ax_r 2.8 2.8}} rms 2.0 vdd 1.08 temp -40.0 norm 3.0 phrases {}]
    set result [dict create study [dict create worstcase [dict create radius 3 corners tt]] \
        worsts [dict create wm:tt [dict create figure wm corner tt row write_margin limit 250 \
            unit mV sides [dict create wm_qb $found] rejected wm_q phrases {{wm_q is rejected}}]]]
    set lines [doe::worst_report $result 4]
    list [lsearch -all -inline -glob $lines {| wm | tt |*}] \
        [llength [lsearch -all -glob $lines {| wm_q | tt |*not searched*}]]
} -result {{{| wm | tt | | | | 250 | not formed, wm_q is rejected |}} 1}

file delete -force [file join $root build doe worst] [file join $root build doe compare]
cleanupTests
