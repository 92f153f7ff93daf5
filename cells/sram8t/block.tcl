# ------------------------------------------------------------------------------
# block.tcl : places a mirrored block of bitcells in Magic
# ------------------------------------------------------------------------------
# BLOCK_NAME=sram8t_tile BLOCK_ROWS=2 BLOCK_COLUMNS=2 magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/sram8t/block.tcl
# Run from the project root after layout.tcl has written build/mag/sram8t_cell.mag.

set here [file dirname [file normalize [info script]]]
set sizes_file [expr {[info exists env(SRAM8T_SIZES)] ? $env(SRAM8T_SIZES) : "$here/sizes.tcl"}]
source $here/geometry.tcl
source $here/block_netlist.tcl

proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "block: $name is not set"
        exit 1
    }
    return $env($name)
}

proc place_box {x0 y0 x1 y1} {
    box values [expr {$x0 / 5}]i [expr {$y0 / 5}]i [expr {$x1 / 5}]i [expr {$y1 / 5}]i
}

# A cell rectangle in block coordinates, for a cell placed at x y
proc placed_rect {rect x y orientation width height} {
    lassign $rect x0 y0 x1 y1
    if {$orientation in {FN S}} {
        lassign [list [expr {$width - $x1}] [expr {$width - $x0}]] x0 x1
    }
    if {$orientation in {FS S}} {
        lassign [list [expr {$height - $y1}] [expr {$height - $y0}]] y0 y1
    }
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# Port pieces on metal, {port layer rect} each: word lines of each row from its
# first cell, bit lines of each column from its first cell, vdd of every
# column and one vss
proc port_shapes {cell drawn width height} {
    set ports {}
    foreach entry $drawn {
        lassign $entry row column x y orientation
        foreach label [dict get $cell labels] {
            lassign $label port layer x0 y0 x1 y1 is_port
            if {!$is_port} {
                continue
            }
            set rect [placed_rect [list $x0 $y0 $x1 $y1] $x $y $orientation $width $height]
            if {$port in {wwl rwl} && $column == 0} {
                lappend ports "$port\[$row\]" $layer $rect
            } elseif {$port in {wbl wblb rbl} && $row == 0} {
                lappend ports "$port\[$column\]" $layer $rect
            } elseif {$port eq "vdd" && $row == 0} {
                lappend ports vdd $layer $rect
            } elseif {$port eq "vss" && $row == 0 && $column == 0} {
                lappend ports vss $layer $rect
            }
        }
    }
    return $ports
}

# Ports numbered in the order of block_netlist.tcl
proc label_ports {ports order} {
    foreach {port layer rect} $ports {
        place_box {*}$rect
        paint $layer
        label $port c $layer
        port make [expr {[lsearch -exact $order $port] + 1}]
    }
}

set name    [setting BLOCK_NAME]
set rows    [setting BLOCK_ROWS]
set columns [setting BLOCK_COLUMNS]

if {[catch {
    set sizes  [bitcell::read_sizes $sizes_file]
    set cell   [bitcell::build $sizes]
    set placed [bitcell::placements $sizes $rows $columns]
} message]} {
    puts stderr "block: $message"
    exit 1
}
set width  [dict get $cell pitch_x]
set height [dict get $cell height]

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

drc off
snap internal
set root [pwd]
cd build/mag
load sram8t_cell
cellname rename (UNNAMED) $name
load $name
set drawn $placed
foreach entry $drawn {
    lassign $entry row column x y orientation
    place_box $x $y [expr {$x + $width}] [expr {$y + $height}]
    getcell sram8t_cell
    identify cell_${row}_${column}
    switch $orientation {
        FS { upsidedown }
        FN { sideways }
        S  { upsidedown; sideways }
    }
    place_box $x $y [expr {$x + $width}] [expr {$y + $height}]
    move to [expr {$x / 5}]i [expr {$y / 5}]i
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# A script that sources this one with block_open set labels and writes the
# block itself.
if {[info exists block_open]} {
    return
}
label_ports [port_shapes $cell $drawn $width $height] [block_ports $rows $columns]

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

save $name
cd $root
gds write build/gds/$name.gds
puts [format "block %s: %d x %d cells" $name $rows $columns]
quit -noprompt
