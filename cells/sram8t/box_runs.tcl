# ------------------------------------------------------------------------------
# box_runs.tcl : drawn checks of the layout over the sizing box
# ------------------------------------------------------------------------------
# tclsh cells/sram8t/box_runs.tcl ?-draws N? ?-seed N?   (from the project root)

set root [pwd]
source [file join $root cells sram8t geometry.tcl]

set draws 6
set seed  21
foreach {option value} $argv {
    if {$option ni {-draws -seed} || ![string is digit -strict $value]} {
        puts stderr "box_runs.tcl: usage: tclsh cells/sram8t/box_runs.tcl ?-draws N? ?-seed N?"
        exit 2
    }
    set [string range $option 1 end] $value
}

# The sizing step searches this grid (design review DR-43).
set step 0.025
set widths {w_pu w_pd w_ax w_rd w_ra}

# ------------------------------------------------------------------------------
# Box of the sizing study
# ------------------------------------------------------------------------------

proc study_box {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set box [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^factor\s+(w_\w+)\s+(\S+)\s+(\S+)\s+size\s*$} $line -> name low high]} {
            dict set box $name [list $low $high]
        }
    }
    foreach name $::widths {
        if {![dict exists $box $name]} {
            error "$path sets no size factor $name"
        }
    }
    return $box
}

# Grid values of one width, in um
proc grid_values {low high} {
    set count [expr {round(($high - $low) / $::step)}]
    if {abs($low + $count * $::step - $high) > 1e-9} {
        error "box edge $high is not on the $::step um grid from $low"
    }
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [format %.3f [expr {$low + $index * $::step}]]
    }
    return $values
}

# ------------------------------------------------------------------------------
# One point: a copy of the project with its sizes, built and checked
# ------------------------------------------------------------------------------

proc point_run {name sizes} {
    global root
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

    set result [dict create drc missing lvs missing detail ""]
    if {[catch {exec make -C $copy netlist layout 2>@1} output]} {
        dict set result detail "build failed: [lindex [split [string trim $output] \n] end]"
        return $result
    }
    set here [pwd]
    cd $copy
    catch {exec signoff run signoff/sram8t.toml --only drawn 2>@1} output
    cd $here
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

    set gds [file join $copy build gds sram8t_cell.gds]
    dict set result drawn [gds_box $gds]
    return $result
}

# Bounding box of a GDS in um, width and height, read by KLayout
proc gds_box {gds} {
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
# Points: both corners of the box and fixed-seed draws on its grid
# ------------------------------------------------------------------------------

set box [study_box [file join $root studies sram8t.tcl]]
set lengths [bitcell::read_sizes [file join $root cells sram8t sizes.tcl]]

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

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

set failed 0
puts [format "%-10s %-5s %-5s %-5s %-5s %-5s %-15s %-15s %-5s %-5s %s" \
          point w_pu w_pd w_ax w_rd w_ra outline gds drc lvs detail]
foreach {name sizes} $points {
    set outline [bitcell::outline $sizes]
    set result [point_run $name $sizes]
    set expected [format "%.3f x %.3f" [dict get $outline width] [dict get $outline height]]
    set drawn [dict get $result drawn]
    if {$drawn eq ""} {
        set drawn_text missing
    } else {
        set drawn_text [format "%.3f x %.3f" {*}$drawn]
    }
    set detail [dict get $result detail]
    if {$drawn eq "" || abs([lindex $drawn 0] - [dict get $outline width]) > 0.0005
            || abs([lindex $drawn 1] - [dict get $outline height]) > 0.0005} {
        set detail [string trim "$detail outline differs from the GDS" ", "]
        incr failed
    } elseif {[dict get $result drc] ne "pass" || [dict get $result lvs] ne "pass"} {
        incr failed
    }
    puts [format "%-10s %-5s %-5s %-5s %-5s %-5s %-15s %-15s %-5s %-5s %s" $name \
              {*}[lmap size $widths {format %.3f [dict get $sizes $size]}] \
              $expected $drawn_text [dict get $result drc] [dict get $result lvs] $detail]
}
puts "[expr {[llength $points] / 2}] points, $failed failed (seed $seed)"
exit [expr {$failed > 0}]
