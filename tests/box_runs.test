# ------------------------------------------------------------------------------
# box_runs.test : points and verdicts of the drawn checks over the sizing box
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root cells sram8t box_runs.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# A study file with the given text in a scratch folder
proc study_file {name text} {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                    box_runs_test_[pid]]
    file mkdir $folder
    set path [file join $folder $name.tcl]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc refusal {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    return $message
}

set full_box {
factor w_pu   0.15  0.50  size
factor w_pd   0.15  0.50  size
factor w_ax   0.15  0.25  size
factor w_rd   0.15  0.50  size
factor w_ra   0.15  0.50  size
factor vdd    1.08  1.32  supply
pick  -step 0.025  -rounds 1  -judge 1  -point studies/sram8t_point.tcl
}

set lengths {l_pu 0.45 l_pd 0.13 l_ax 0.13 l_rd 0.13 l_ra 0.13}

# Printouts of signoff run --only drawn, shortened
set printout_pass {signoff 1.6c: sram8t (analog, ihp-sg13g2); logs in build/signoff/sram8t
PASS  pex          2 of 2 items passed, 1 s
PASS  lvs          3 of 3 items passed, 1 s
PASS  drc          2 of 2 items passed, 11 s
        note: antenna rules are not run
SIGNOFF PARTIAL sram8t (not signed off): 3 passed}

set printout_fail {PASS  lvs          3 of 3 items passed, 2 s
FAIL  drc          0 of 2 items passed, 17 s
        fail sram8t_cell/pSD.d: KLayout: 1 of 'Min. pSD space to unrelated N+Activ in PWell = 0.18' at (3.485, 1.565)
        fail sram8t_tile/pSD.d: KLayout: 4 of 'Min. pSD space to unrelated N+Activ in PWell = 0.18' at (3.485, 2.375)
SIGNOFF FAIL sram8t (not signed off): 2 passed; failed: drc}

set outline {width 3.95 height 2.01 area 7.9395}

# ------------------------------------------------------------------------------
# Box of the sizing study
# ------------------------------------------------------------------------------

test box_study_read {the committed study's width grid} -body {
    set grid [box::study_grid [file join $root studies sram8t.tcl]]
    list [dict get $grid w_ax] [llength [dict get $grid w_pu]] [lsort [dict keys $grid]]
} -result {{0.15 0.175 0.2 0.225 0.25} 15 {w_ax w_pd w_pu w_ra w_rd}}

test box_study_missing_factor {a study without the access width} -body {
    refusal {box::study_grid [study_file no_ax [string map {"factor w_ax" "factor x_ax"} $full_box]]}
} -match glob -result {*no_ax.tcl sets no size factor w_ax}

test box_study_reversed {a width whose high edge is under its low one} -body {
    refusal {box::study_grid [study_file reversed [string map {"w_pd   0.15  0.50" "w_pd   0.50  0.15"} $full_box]]}
} -match glob -result {*reversed.tcl line 3: factor w_pd: high end 0.15 is not above low end 0.5}

test box_study_garbled {a width edge that is not a number} -body {
    refusal {box::study_grid [study_file garbled [string map {"w_rd   0.15" "w_rd   0.1x"} $full_box]]}
} -match glob -result {*garbled.tcl line 5: factor w_rd, low end: *0.1x*}

test box_study_no_pick {a study with no sizing step sets no grid} -body {
    refusal {box::study_grid [study_file no_pick [string map {"pick  -step" "# pick  -step"} $full_box]]}
} -match glob -result {*no_pick.tcl has no pick line, so it sets no width grid}

test box_study_missing_file {a study file that does not exist} -body {
    refusal {box::study_grid [file join $root studies absent.tcl]}
} -match glob -result {*absent.tcl*}

# ------------------------------------------------------------------------------
# Grid and points
# ------------------------------------------------------------------------------

test box_grid_off {an edge 10 nm off the 25 nm grid} -body {
    refusal {box::study_grid [study_file off [string map {"w_ax   0.15  0.25" "w_ax   0.15  0.26"} $full_box]]}
} -result {size factor w_ax: its high end 0.26 um is not on the 0.025 um grid from its low end 0.15 um}

test box_points_corners {both corners and no draw, lengths kept} -body {
    set points [box::points [box::study_grid [study_file full $full_box]] $lengths 0 21]
    list [dict keys $points] [dict get $points smallest w_ra] [dict get $points largest w_ax] \
         [dict get $points largest w_pd] [dict get $points largest l_pu]
} -result {{smallest largest} 0.15 0.25 0.5 0.45}

test box_points_on_grid {twenty draws, every width a grid value} -body {
    set grid [box::study_grid [study_file full $full_box]]
    set off {}
    foreach {name sizes} [box::points $grid $lengths 20 7] {
        foreach size $box::widths {
            if {[dict get $sizes $size] ni [dict get $grid $size]} {
                lappend off $name $size
            }
        }
    }
    set off
} -result {}

test box_points_seed {a seed repeats its draws and another seed differs} -body {
    set grid [box::study_grid [study_file full $full_box]]
    list [expr {[box::points $grid $lengths 6 21] eq [box::points $grid $lengths 6 21]}] \
         [expr {[box::points $grid $lengths 6 21] eq [box::points $grid $lengths 6 22]}]
} -result {1 0}

# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------

test box_verdict_pass {drc and lvs pass} -body {
    set result [box::drawn_verdict $printout_pass]
    list [dict get $result drc] [dict get $result lvs] [box::failure $result $outline {3.9500 2.0100}]
} -result {pass pass {}}

test box_verdict_fail {drc fails in the cell and the tile} -body {
    set result [box::drawn_verdict $printout_fail]
    list [dict get $result drc] [dict get $result lvs] [dict get $result detail] \
         [box::failure $result $outline {3.9500 2.0100}]
} -result {fail pass {sram8t_cell/pSD.d, sram8t_tile/pSD.d} {drc fail}}

test box_verdict_missing {a run that printed neither check} -body {
    set result [box::drawn_verdict "SIGNOFF ERROR: signoff/pending: garbled row"]
    box::failure $result $outline {3.9500 2.0100}
} -result {drc missing, lvs missing}

test box_outline_over {GDS 0.6 nm wider than the outline} -body {
    box::failure [box::drawn_verdict $printout_pass] $outline {3.9506 2.0100}
} -result {outline differs from the GDS}

test box_outline_under {GDS 0.6 nm lower than the outline} -body {
    box::failure [box::drawn_verdict $printout_pass] $outline {3.9500 2.0094}
} -result {outline differs from the GDS}

test box_outline_within {GDS 0.4 nm off both ways, within half a database unit} -body {
    box::failure [box::drawn_verdict $printout_pass] $outline {3.9504 2.0096}
} -result {}

test box_outline_missing {no GDS box read} -body {
    box::failure [box::drawn_verdict $printout_pass] $outline {}
} -result {no GDS box}

file delete -force [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                        box_runs_test_[pid]]
cleanupTests
