# ------------------------------------------------------------------------------
# box_runs.tcl : drawn checks of the layout over the sizing box
# ------------------------------------------------------------------------------
# tclsh cells/sram8t/box_runs.tcl ?-draws N? ?-seed N?   (from the project root)

set here [file dirname [file normalize [info script]]]
source [file join $here geometry.tcl]
lappend auto_path [file dirname [file dirname $here]]
package require doe

namespace eval box {
    variable widths {w_pu w_pd w_ax w_rd w_ra}
    # GDS box and outline agree to half the 1 nm database unit of KLayout
    variable tolerance 0.0005
}

# ------------------------------------------------------------------------------
# Box of the sizing study
# ------------------------------------------------------------------------------

# The grid of each width that the study's sizing step searches, um, both
# edges included (design review DR-43)
proc box::study_grid {path} {
    variable widths
    set study [doe::study_read $path]
    if {[dict size [dict get $study pick]] == 0} {
        error "$path has no pick line, so it sets no width grid"
    }
    set grid [doe::pick_grid $study [dict get $study pick step]]
    foreach name $widths {
        if {![dict exists $grid $name]} {
            error "$path sets no size factor $name"
        }
    }
    return $grid
}

# Both corners of the box and DRAWS points on its grid, each {name sizes}
proc box::points {grid lengths draws seed} {
    variable widths
    set points {}
    foreach {name side} {smallest 0 largest end} {
        set sizes $lengths
        foreach size $widths {
            dict set sizes $size [lindex [dict get $grid $size] $side]
        }
        lappend points $name $sizes
    }
    expr {srand($seed)}
    for {set draw 1} {$draw <= $draws} {incr draw} {
        set sizes $lengths
        foreach size $widths {
            set values [dict get $grid $size]
            dict set sizes $size [lindex $values [expr {int(rand() * [llength $values])}]]
        }
        lappend points draw_$draw $sizes
    }
    return $points
}

# ------------------------------------------------------------------------------
# Verdict of one point
# ------------------------------------------------------------------------------

# drc and lvs results and the failed items from the printout of signoff run
# --only drawn; a check that printed no line stays missing
proc box::drawn_verdict {output} {
    set result [dict create drc missing lvs missing detail ""]
    set fails {}
    foreach line [split $output "\n"] {
        if {[regexp {^(PASS|FAIL)\s+(drc|lvs)\s} $line -> verdict check]} {
            dict set result $check [string tolower $verdict]
        }
        if {[regexp {^\s+fail\s+(\S+):} $line -> item]} {
            lappend fails $item
        }
    }
    dict set result detail [join $fails ", "]
    return $result
}

# Reason a point fails, or "" where it passes: drc and lvs must pass and the
# GDS box, {width height} in um, must equal the outline
proc box::failure {result outline drawn} {
    variable tolerance
    set reasons {}
    foreach check {drc lvs} {
        if {[dict get $result $check] ne "pass"} {
            lappend reasons "$check [dict get $result $check]"
        }
    }
    if {[llength $drawn] != 2} {
        lappend reasons "no GDS box"
    } elseif {abs([lindex $drawn 0] - [dict get $outline width]) > $tolerance
              || abs([lindex $drawn 1] - [dict get $outline height]) > $tolerance} {
        lappend reasons "outline differs from the GDS"
    }
    return [join $reasons ", "]
}

# ------------------------------------------------------------------------------
# One point: a copy of the project with its sizes, built and checked
# ------------------------------------------------------------------------------

proc box::point_run {root name sizes} {
    set copy [file join $root build box $name]
    file delete -force $copy
    file mkdir $copy
    foreach item {signoff benches cells Makefile} {
        file copy [file join $root $item] $copy
    }
    set channel [open [file join $copy cells sram8t sizes.tcl] w]
    puts $channel "# $name: a point of the sizing box, written by box_runs.tcl"
    dict for {size value} $sizes {
        puts $channel "set $size $value"
    }
    close $channel

    if {[catch {exec make -C $copy netlist layout 2>@1} output]} {
        return [dict create drc missing lvs missing drawn {} \
                    detail "build failed: [lindex [split [string trim $output] \n] end]"]
    }
    set here [pwd]
    cd $copy
    catch {exec signoff run signoff/sram8t.toml --only drawn 2>@1} output
    cd $here
    set result [drawn_verdict $output]
    dict set result drawn [gds_box [file join $copy build gds sram8t_cell.gds]]
    return $result
}

# Bounding box of a GDS in um, width and height, read by KLayout
proc box::gds_box {gds} {
    set script [file join [file dirname [file dirname $gds]] bbox.py]
    set channel [open $script w]
    puts $channel "import pya"
    puts $channel "layout = pya.Layout()"
    puts $channel "layout.read(gds)"
    puts $channel "box = layout.top_cell().dbbox()"
    puts $channel "print('%.4f %.4f' % (box.width(), box.height()))"
    close $channel
    if {[catch {exec klayout -b -r $script -rd gds=$gds} box] || [llength $box] != 2} {
        return {}
    }
    return $box
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

proc box::main {root arguments} {
    variable widths
    set draws 6
    set seed  21
    foreach {option value} $arguments {
        if {$option ni {-draws -seed} || ![string is digit -strict $value]} {
            puts stderr "box_runs.tcl: usage: tclsh cells/sram8t/box_runs.tcl ?-draws N? ?-seed N?"
            exit 2
        }
        set [string range $option 1 end] $value
    }
    set grid    [study_grid [file join $root studies sram8t.tcl]]
    set lengths [bitcell::read_sizes [file join $root cells sram8t sizes.tcl]]
    set points  [points $grid $lengths $draws $seed]

    set failed 0
    set layout "%-10s %-5s %-5s %-5s %-5s %-5s %-15s %-15s %-7s %-7s %s"
    puts [format $layout point w_pu w_pd w_ax w_rd w_ra outline gds drc lvs detail]
    foreach {name sizes} $points {
        set outline [bitcell::outline $sizes]
        set result  [point_run $root $name $sizes]
        set drawn   [dict get $result drawn]
        set reason  [failure $result $outline $drawn]
        if {$reason ne ""} {
            incr failed
        }
        set drawn_text missing
        if {[llength $drawn] == 2} {
            set drawn_text [format "%.3f x %.3f" {*}$drawn]
        }
        puts [format $layout $name {*}[lmap size $widths {format %.3f [dict get $sizes $size]}] \
                  [format "%.3f x %.3f" [dict get $outline width] [dict get $outline height]] \
                  $drawn_text [dict get $result drc] [dict get $result lvs] \
                  [string trim "[dict get $result detail] $reason"]]
    }
    puts "[expr {[llength $points] / 2}] points, $failed failed (seed $seed)"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [expr {[box::main [pwd] $argv] > 0}]
}
