# ------------------------------------------------------------------------------
# layout.tcl : 8x8 array of bitcells with its vdd strap, in Magic
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       cells/sram8t_array/layout.tcl      (from the project root, after the cell's layout)

set here [file dirname [file normalize [info script]]]

set env(BLOCK_NAME)    sram8t_array
set env(BLOCK_ROWS)    8
set env(BLOCK_COLUMNS) 8

# block.tcl places the 64 cells and leaves the block open.
set block_open 1
source [file join [file dirname $here] sram8t block.tcl]

set array_name $env(BLOCK_NAME)
upvar #0 bitcell::rule rule

# ------------------------------------------------------------------------------
# Ports of the cells
# ------------------------------------------------------------------------------

set ports {}
set vdd_lines {}
foreach {port layer rect} [port_shapes $cell $drawn $width $height] {
    if {$port eq "vdd"} {
        lappend vdd_lines $layer $rect
    } else {
        lappend ports $port $layer $rect
    }
}

# ------------------------------------------------------------------------------
# vdd strap
# ------------------------------------------------------------------------------

# Each column's vdd line is a piece of its own in the cells. A Metal3 strap
# below row 0 joins them, so the array has one vdd net.
# Via pads as in the cell, 105 nm across and 145 nm along from the centre.
# Magic draws a via one grid step wider on each side than its cut.
set across [expr {$rule(via) / 2 + $rule(via_side)}]
set along  [expr {$rule(via) / 2 + 50}]
set strap_x0 {}
set strap_x1 {}
foreach {layer rect} $vdd_lines {
    lassign $rect x0 y0 x1 y1
    if {$layer ne "m2" || $y0 != 0} {
        puts stderr "layout: a column's vdd line is not on Metal2 at the bottom edge of the array"
        exit 1
    }
    set centre  [expr {($x0 + $x1) / 2}]
    set via_y   [expr {-$rule(metal2_space) - $along}]
    # the via's pad stays a Metal2 space below the ends of the other lines
    place_box $x0 [expr {$via_y - $along}] $x1 0
    paint m2
    place_box [expr {$centre - $across}] [expr {$via_y - $along}] \
              [expr {$centre + $across}] [expr {$via_y + $along}]
    paint m2
    place_box [expr {$centre - $rule(via) / 2 - 5}] [expr {$via_y - $rule(via) / 2 - 5}] \
              [expr {$centre + $rule(via) / 2 + 5}] [expr {$via_y + $rule(via) / 2 + 5}]
    paint via2
    lappend strap_x0 [expr {$centre - $along}]
    lappend strap_x1 [expr {$centre + $along}]
}
set strap [list [tcl::mathfunc::min {*}$strap_x0] [expr {$via_y - $along}] \
               [tcl::mathfunc::max {*}$strap_x1] [expr {$via_y + $along}]]
place_box {*}$strap
paint m3
lappend ports vdd m3 $strap

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

label_ports $ports [block_ports $rows $columns]

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

save $array_name
cd $root
gds write build/gds/$array_name.gds
puts [format "array %s: %d x %d cells, vdd strap %.3f um long" $array_name $rows $columns \
          [expr {([lindex $strap 2] - [lindex $strap 0]) / 1000.0}]]
quit -noprompt
