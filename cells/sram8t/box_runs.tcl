# ------------------------------------------------------------------------------
# box_runs.tcl : drawn checks of the layout over the sizing box
# ------------------------------------------------------------------------------
# tclsh cells/sram8t/box_runs.tcl ?-draws N? ?-seed N?   (from the project root)

source [file join [file dirname [file normalize [info script]]] geometry.tcl]

namespace eval box {
    # The sizing step searches this grid (design review DR-43).
    variable step   0.025
    variable widths {w_pu w_pd w_ax w_rd w_ra}
    # GDS box and outline agree to half the 1 nm database unit of KLayout
    variable tolerance 0.0005
}

# ------------------------------------------------------------------------------
# Box of the sizing study
# ------------------------------------------------------------------------------

# Low and high edge of each width factor of a study file, um
proc box::study_box {path} {
    variable widths
    if {![file readable $path]} {
        error "study file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set box [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^factor\s+(w_\w+)\s+(\S+)\s+(\S+)\s+size\s*$} $line -> name low high]} {
            if {![string is double -strict $low] || ![string is double -strict $high] || $high <= $low} {
                error "$path: factor $name has no range from $low to $high"
            }
            dict set box $name [list $low $high]
        }
    }
    foreach name $widths {
        if {![dict exists $box $name]} {
            error "$path sets no size factor $name"
        }
    }
    return $box
}

# Grid values of one width, um, both edges included
proc box::grid_values {low high} {
    variable step
    set count [expr {round(($high - $low) / $step)}]
    if {abs($low + $count * $step - $high) > 1e-9} {
        error "box edge $high is not on the $step um grid from $low"
    }
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [format %.3f [expr {$low + $index * $step}]]
    }
    return $values
}

# Both corners of the box and DRAWS points on its grid, each {name sizes}
proc box::points {box lengths draws seed} {
    variable widths
    set points {}
    foreach {name side} {smallest 0 largest 1} {
        set sizes $lengths
        foreach size $widths {
            dict set sizes $size [format %.3f [lindex [dict get $box $size] $side]]
        }
        lappend points $name $sizes
    }
    expr {srand($seed)}
    for {set draw 1} {$draw <= $draws} {incr draw} {
        set sizes $lengths
        foreach size $widths {
            set values [grid_values {*}[dict get $box $size]]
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
    set box     [study_box [file join $root studies sram8t.tcl]]
    set lengths [bitcell::read_sizes [file join $root cells sram8t sizes.tcl]]
    set points  [points $box $lengths $draws $seed]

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
