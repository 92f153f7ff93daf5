# ------------------------------------------------------------------------------
# layout.tcl : paints the 8T bitcell in Magic from sizes.tcl
# ------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       cells/sram8t/layout.tcl      (from the project root; SRAM8T_SIZES names other sizes)

set here      [file dirname [file normalize [info script]]]
set cell_name sram8t_cell
set sizes_file [expr {[info exists env(SRAM8T_SIZES)] ? $env(SRAM8T_SIZES) : "$here/sizes.tcl"}]

source $here/geometry.tcl

proc place_box {x0 y0 x1 y1} {
    box values [expr {$x0 / 5}]i [expr {$y0 / 5}]i [expr {$x1 / 5}]i [expr {$y1 / 5}]i
}

proc paint_box {layer x0 y0 x1 y1} {
    place_box $x0 $y0 $x1 $y1
    paint $layer
}

# ------------------------------------------------------------------------------
# Paint
# ------------------------------------------------------------------------------

if {[catch {
    set sizes [bitcell::read_sizes $sizes_file]
    set cell  [bitcell::build $sizes]
} message]} {
    puts stderr "layout: $message"
    exit 1
}

drc off
snap internal
cellname rename (UNNAMED) $cell_name
load $cell_name

# Magic draws a via one grid step wider on each side than its cut.
set order {nwell ndiff pdiff psd nsd poly ndc pdc psc nsc pc m1 via1 m2 via2 m3}
foreach layer $order {
    foreach shape [dict get $cell shapes] {
        lassign $shape shape_layer x0 y0 x1 y1
        if {$shape_layer ne $layer} {
            continue
        }
        if {$layer in {via1 via2}} {
            incr x0 -5
            incr y0 -5
            incr x1 5
            incr y1 5
        }
        paint_box $layer $x0 $y0 $x1 $y1
    }
}

# ------------------------------------------------------------------------------
# Labels, ports in the order of the schematic
# ------------------------------------------------------------------------------

set port_order {wwl wbl wblb rwl rbl vdd vss}
foreach entry [dict get $cell labels] {
    lassign $entry name layer x0 y0 x1 y1 port
    place_box $x0 $y0 $x1 $y1
    label $name c $layer
    if {$port} {
        port make [expr {[lsearch $port_order $name] + 1}]
    }
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------

file mkdir build/mag build/gds
set root [pwd]
cd build/mag
save $cell_name
cd $root
gds write build/gds/$cell_name.gds

set outline [bitcell::outline $sizes]
puts [format "outline %s: %.3f x %.3f um, %.3f um2" $cell_name \
         [dict get $outline width] [dict get $outline height] [dict get $outline area]]
quit -noprompt
