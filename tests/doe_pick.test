# ------------------------------------------------------------------------------
# doe_pick.test : the sizing step on analytic models
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases doe pick]
lappend auto_path $root
package require doe
source [file join $root cells sram8t geometry.tcl]

set scratch [file join $root build tests doe_pick]
file delete -force $scratch
file mkdir $scratch

# The margin model of models.tcl, in coded units with 5 mV a sigma:
# 120 + 30 w_pd - 10 w_ax + 20 vdd - 5 temp + 15 dvt_ax_l. At 1.08 V (coded
# -1) and 125 C (coded +1) its worst is 95 + 30 w_pd - 10 w_ax, and with the
# 5 mV largest held-out error margin_row needs 30 w_pd - 10 w_ax >= 10.
set study  [doe::study_read [file join $cases study.tcl]]
set saved  [doe::models_read [file join $cases models.tcl]]
set rows   [doe::pick_rows $study $root]

proc rows_named {names} {
    return [lmap row $::rows {
        if {[dict get $row name] ni $names} continue
        set row
    }]
}

proc problem {names {models ""}} {
    if {$models eq ""} {
        set models [dict get $::saved models]
    }
    return [doe::pick_problem $::study $models {} [rows_named $names] 3]
}

# Area in the tests is the sum of the two widths.
proc area {candidate} {
    return [expr {[dict get $candidate w_pd] + [dict get $candidate w_ax]}]
}

proc classes {} {
    set candidates [doe::pick_candidates [doe::pick_grid $::study 0.05]]
    return [doe::pick_classes $candidates [lmap candidate $candidates {area $candidate}]]
}

proc widths {entry} {
    return [list [dict get $entry sizes w_pd] [dict get $entry sizes w_ax]]
}

# ------------------------------------------------------------------------------
# Rows and grid
# ------------------------------------------------------------------------------

test rows_of_config {figure, constraint and outline rows; the stretch row left out} -body {
    lmap row $rows {list [dict get $row name] [dict get $row kind] \
        [expr {[dict exists $row conditions] ? [llength [dict get $row conditions]] : "-"}]}
} -result {{margin_row figure 2} {margin_mismatch figure 1} {kept_row constraint 1} {cell_area outline -}}

test rows_of_bitcell {the bitcell's rows over their corners, supplies and temperatures} -body {
    set bitcell [doe::study_read [file join $root studies sram8t.tcl]]
    lmap row [doe::pick_rows $bitcell $root] {
        list [dict get $row name] [dict get $row kind] \
            [expr {[dict exists $row conditions] ? [llength [dict get $row conditions]] : "-"}]
    }
} -result {{hold_snm figure 15} {hold_snm_mismatch figure 2} {write_margin figure 20} {write_margin_mismatch figure 1} {read_current figure 1} {read_current_mismatch figure 1} {cell_area outline -} {write_half_select constraint 20} {write_half_select_mismatch constraint 4} {write_margin_mismatch_slow figure 2}}

test rows_bound_from_above {a figure row bounded from above is refused with its line} -body {
    set capped $study
    dict set capped cell benches tests/cases/doe/pick/config_max.toml
    catch {doe::pick_rows $capped $root} message
    set message
} -match glob -result {*config_max.toml line 11: row margin_cap holds write.margin from above, and the sizing step searches for the least}

test toml_inline_reads {an inline table of a number and an array} -body {
    doe::toml_inline {{vdd = 1.08, temp = [-40, 27, 125]}}
} -result {vdd 1.08 temp {-40 27 125}}

test toml_inline_garbled {an inline table that does not read} -body {
    catch {doe::toml_inline {{vdd 1.08}}} message
    set message
} -result {inline table entry 'vdd 1.08' does not read}

test grid_bitcell {the 25 nm grid of the bitcell's box} -body {
    set bitcell [doe::study_read [file join $root studies sram8t.tcl]]
    set grid [doe::pick_grid $bitcell 0.025]
    list [dict map {name values} $grid {llength $values}] [lindex [dict get $grid w_ax] end]
} -result {{w_pu 15 w_pd 15 w_ax 5 w_rd 15 w_ra 15} 0.25}

test grid_edge_off_step {a box edge 10 nm off the step's grid} -body {
    set off $study
    dict set off factors [lreplace [dict get $study factors] 1 1 [doe::factor w_ax 0.15 0.26 size]]
    catch {doe::pick_grid $off 0.05} message
    set message
} -result {size factor w_ax: its high end 0.26 um is not on the 0.05 um grid from its low end 0.15 um}

test grid_off_kit {a step off the kit's 5 nm grid} -body {
    catch {doe::pick_grid $study 0.0225} message
    set message
} -result {pick step 0.0225 um is not a whole number of the kit's 5 nm grid}

# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

test search_known_least_area {the least-area feasible point of the two-width problem} -body {
    set found [doe::pick_search [problem {margin_row}] [classes] {} {} {}]
    list [widths [dict get $found pick]] [format %.2f [dict get $found pick area]] \
        [format %.2f [dict get $found pick result rows margin_row margin]]
} -result {{0.25 0.15} 0.40 10.00}

# Two feasible candidates of unequal area, given in both orders
foreach {order areas} {small_first {1.0 2.0} small_second {2.0 1.0}} {
    test search_unequal_area_$order "the smaller of two areas, $order" -body {
        set candidates {{w_pd 0.3 w_ax 0.15} {w_pd 0.3 w_ax 0.2}}
        set found [doe::pick_search [problem {margin_row}] [doe::pick_classes $candidates $areas] {} {} {}]
        expr {[dict get $found pick area] == 1.0 &&
              [dict get $found pick sizes] eq [lindex $candidates [lsearch $areas 1.0]]}
    } -result 1
}

# Two feasible candidates of equal area whose least margins differ, given in
# both orders: w_ax 0.15 has 10 mV more margin than w_ax 0.20.
foreach {order candidates} {larger_first {{w_pd 0.3 w_ax 0.15} {w_pd 0.3 w_ax 0.2}}
                            larger_second {{w_pd 0.3 w_ax 0.2} {w_pd 0.3 w_ax 0.15}}} {
    test search_equal_area_$order "the larger least margin at equal area, $order" -body {
        set found [doe::pick_search [problem {margin_row}] [doe::pick_classes $candidates {1.0 1.0}] {} {} {}]
        widths [dict get $found pick]
    } -result {0.3 0.15}
}

# With the mismatch row alone: its worst is 15 mV under the nominal, its
# sigma 5 mV and its guard band 3.75 mV, so at (0.20, 0.15) the margin is
# 105 - 15 - 5 - 3.75 - limit. A limit of 81.26 leaves it 0.01 mV past, and
# the next area class gives (0.25, 0.15).
test search_just_past_guard {a row 0.01 mV past its limit after the guard band is refused} -body {
    set found [doe::pick_search [problem {margin_mismatch}] [classes] {} {} {}]
    list [widths [dict get $found pick]] \
        [format %.2f [dict get $found miss result rows margin_mismatch margin]] \
        [format %.2f [dict get $found miss result rows margin_mismatch guard]]
} -result {{0.25 0.15} -0.01 3.75}

test search_just_inside_guard {the same row 0.01 mV inside its limit is taken} -body {
    set inside [lmap row [rows_named {margin_mismatch}] {dict set row limit 81.24}]
    set problem [doe::pick_problem $study [dict get $saved models] {} $inside 3]
    widths [dict get [doe::pick_search $problem [classes] {} {} {}] pick]
} -result {0.2 0.15}

# A limit of 660 mV makes every candidate infeasible. The classes hold 1, 2,
# 3, 3, 2 and 1 candidates, so a count of 3 judges the first two whole and a
# count of 2 the first alone.
foreach {count judged classes} {3 3 2 2 1 1} {
    test search_limit_$count "at most $count candidates judged, whole classes only" -body {
        set impossible [lmap row [rows_named {margin_row}] {dict set row limit 660.0}]
        set problem [doe::pick_problem $study [dict get $saved models] {} $impossible 3]
        set found [doe::pick_search $problem [classes] {} {} {} $count]
        list [dict get $found pick] [dict get $found judged] [dict get $found classes]
    } -result [list {} $judged $classes]
}

test search_rejected_model {a rejected model sends its row to the design-point check} -body {
    set models [dict get $saved models]
    dict set models margin accepted 0
    set result [doe::pick_evaluate [problem {margin_row} $models] {w_pd 0.15 w_ax 0.25} 0.4 {} {}]
    list [dict get $result feasible] [dict get $result rows margin_row how]
} -result {1 {design point}}

# A run that lost its value at w_ax 0.20 and w_pd 0.25 refuses wider access
# devices with narrower pull-downs, and no other candidate.
foreach {name candidate refused} {
    both_worse    {w_pd 0.2 w_ax 0.25}  1
    same          {w_pd 0.25 w_ax 0.2}  1
    wider_pd      {w_pd 0.3 w_ax 0.25}  0
    narrower_ax   {w_pd 0.2 w_ax 0.15}  0
} {
    test lost_refuses_$name "a half-select loss and the candidate $candidate" -body {
        expr {[doe::pick_lost_refuses $candidate {{w_pd 0.25 w_ax 0.2 source {runs.csv line 4}}}] ne ""}
    } -result $refused
}

# ------------------------------------------------------------------------------
# Rounds
# ------------------------------------------------------------------------------

# A check that misses margin_row by 12 mV in round 1 and passes after
proc check_once {round pick} {
    if {$round == 1} {
        return [dict create decided 1 reasons {} simulated {} misses {margin_row 12.0}]
    }
    return [dict create decided 1 reasons {} simulated {} misses {}]
}

test rounds_guard_grows {a miss grows that row's guard band by its shortfall} -body {
    set outcome [doe::pick_rounds [problem {margin_row}] [classes] {} 3 check_once]
    set history [dict get $outcome history]
    list [llength $history] [dict get [lindex $history 1] guards] \
        [widths [dict get [lindex $history 0] pick]] [widths [dict get $outcome taken]]
} -result {2 {margin_row 12.0} {0.25 0.15} {0.3 0.15}}

proc check_undecided {round pick} {
    return [dict create decided [expr {$round > 1}] reasons {rejected} simulated {} misses {}]
}

test rounds_undecided_skipped {a candidate that cannot be decided is left out of later rounds} -body {
    set outcome [doe::pick_rounds [problem {margin_row}] [classes] {} 3 check_undecided]
    list [widths [dict get [lindex [dict get $outcome history] 0] pick]] [widths [dict get $outcome taken]]
} -result {{0.25 0.15} {0.3 0.15}}

proc check_always {round pick} {
    return [dict create decided 1 reasons {} simulated {} misses {margin_row 1.0}]
}

test rounds_run_out {rounds that run out take nothing} -body {
    set outcome [doe::pick_rounds [problem {margin_row}] [classes] {} 2 check_always]
    list [dict get $outcome taken] [llength [dict get $outcome history]] [dict get $outcome reason]
} -result {{} 2 {the 2 rounds ran out}}

# ------------------------------------------------------------------------------
# Whole step
# ------------------------------------------------------------------------------

proc run_pick {check pending} {
    file copy -force [file join $::cases sizes.tcl] [file join $::scratch sizes.tcl]
    return [doe::pick_run $::study $::root 1 [dict create \
        models  [file join $::cases models.tcl] \
        report  [file join $::scratch pick.md] \
        pending [file join $::cases $pending] \
        sizes   [file join $::scratch sizes.tcl] \
        check   $check outline area]]
}

test run_rounds_out_sizes_kept {rounds that run out leave the sizes table as it was} -body {
    set result [run_pick check_always pending_open]
    list [dict get $result verdict verdict] \
        [string equal [doe::read_text [file join $scratch sizes.tcl]] \
            [doe::read_text [file join $cases sizes.tcl]]] [dict get $result written]
} -result {OPEN 1 {}}

test run_report_names_binding {the report names the row that binds when nothing is taken} -body {
    set report [doe::read_text [file join $scratch pick.md]]
    list [regexp {The rows that bind at the best candidate are margin_row, margin_mismatch\.} $report] \
        [lindex [split [string trim $report] "\n"] end]
} -result {1 {PICK OPEN}}

test run_open_wrong_figure {a doe:pick row that gives another figure} -body {
    dict get [run_pick check_always pending_wrong] verdict
} -match glob -result {verdict FAIL problems {{*pending_wrong line 2: the row doe:pick does not give the best least margin, -10.0 %}}}

test run_open_no_row {no candidate taken and no doe:pick row} -body {
    dict get [run_pick check_always pending_none] verdict
} -match glob -result {verdict FAIL problems {{no candidate is taken and */pending_none has no row doe:pick}}}

test run_taken_written {a taken pick is written to the sizes table and reads back} -body {
    set result [run_pick check_once pending_none]
    set sizes [bitcell::read_sizes [file join $scratch sizes.tcl]]
    list [dict get $result verdict verdict] [dict get $sizes w_pd] [dict get $sizes w_ax] \
        [dict get $sizes l_pu] [string match "*Generated by bin/doe pick*" \
            [doe::read_text [file join $scratch sizes.tcl]]]
} -result {PASS 0.3 0.15 0.45 1}

test run_taken_stale_row {a taken pick with a doe:pick row left in the list} -body {
    dict get [run_pick check_once pending_open] verdict verdict
} -result FAIL

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

test sizes_round_trip {a sizes table written and read back equal} -body {
    set sizes [bitcell::read_sizes [file join $cases sizes.tcl]]
    dict set sizes w_ax 0.2
    set path [doe::write_text [file join $scratch round_trip.tcl] [doe::sizes_text $sizes "a test"]]
    set back [bitcell::read_sizes $path]
    expr {[lsort -stride 2 $back] eq [lsort -stride 2 [dict map {name value} $sizes {doe::format_number $value}]]}
} -result 1

test models_garbled {a model file with a garbled coefficient fails with its name} -body {
    catch {doe::models_read [file join $cases garbled_models.tcl]} message
    set message
} -match glob -result {*garbled_models.tcl: model margin has the coefficient 'x15.0', which is no number}

test models_no_figures {a model file without its figures fails} -body {
    catch {doe::models_read [file join $cases no_figures.tcl]} message
    set message
} -match glob -result {*no_figures.tcl: not a model file, it holds no models and figures}

test models_missing {a model file that is not there} -body {
    catch {doe::models_read [file join $cases absent.tcl]} message
    set message
} -match glob -result {*absent.tcl*}

file delete -force $scratch
cleanupTests
