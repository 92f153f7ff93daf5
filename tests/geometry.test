# ------------------------------------------------------------------------------
# geometry.test : bitcell outline and size checks of the layout geometry
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

# The sizes files come from tests/cases/geometry/make_cases.tcl.
set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases geometry]
source [file join $root cells sram8t geometry.tcl]

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc sizes {name} {
    if {$name eq "committed"} {
        return [bitcell::read_sizes [file join $::root cells sram8t sizes.tcl]]
    }
    return [bitcell::read_sizes [file join $::cases $name.sizes]]
}

proc sizes_path {name} {
    if {$name eq "committed"} {
        return [file join $::root cells sram8t sizes.tcl]
    }
    return [file join $::cases $name.sizes]
}

proc refusal {name} {
    if {![catch {bitcell::build [sizes $name]} message]} {
        return "built"
    }
    return $message
}

# Paints the layout with Magic in a scratch folder and reads the bounding box of
# its GDS with KLayout, a measurement apart from bitcell::outline.
proc drawn_outline {name} {
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                     geometry_test_[pid]_$name]
    file delete -force $scratch
    file mkdir $scratch
    set script [file join $scratch bbox.py]
    set channel [open $script w]
    puts $channel "import pya"
    puts $channel "layout = pya.Layout()"
    puts $channel "layout.read(gds)"
    puts $channel "box = layout.top_cell().dbbox()"
    puts $channel "print('%.4f %.4f %.4f %.4f' % (box.left, box.bottom, box.right, box.top))"
    close $channel
    set here [pwd]
    cd $scratch
    try {
        set ::env(SRAM8T_SIZES) [sizes_path $name]
        exec magic -dnull -noconsole \
            -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
            [file join $::root cells sram8t layout.tcl] 2>@1
        set box [exec klayout -b -r $script -rd gds=[file join $scratch build gds sram8t_cell.gds]]
    } finally {
        unset -nocomplain ::env(SRAM8T_SIZES)
        cd $here
        file delete -force $scratch
    }
    lassign $box left bottom right top
    return [list [expr {$right - $left}] [expr {$top - $bottom}]]
}

proc same_outline {name} {
    set outline [bitcell::outline [sizes $name]]
    lassign [drawn_outline $name] width height
    if {abs($width - [dict get $outline width]) > 0.0005
            || abs($height - [dict get $outline height]) > 0.0005} {
        return "outline [dict get $outline width] x [dict get $outline height], drawn $width x $height"
    }
    return same
}

# ------------------------------------------------------------------------------
# Outline against the drawn layout
# ------------------------------------------------------------------------------

test geometry_outline_committed {outline of the committed sizes as drawn} -body {
    same_outline committed
} -result same

test geometry_outline_reference {outline of the reference sizes as drawn} -body {
    same_outline reference
} -result same

test geometry_outline_minimum {outline of minimum sizes as drawn} -body {
    same_outline at_minimum
} -result same

test geometry_outline_wide {outline of wide sizes, narrow ra} -body {
    same_outline wide
} -result same

test geometry_area_product {area is width times height} -body {
    set outline [bitcell::outline [sizes reference]]
    expr {abs([dict get $outline area] - [dict get $outline width] * [dict get $outline height]) < 1e-9}
} -result 1

# ------------------------------------------------------------------------------
# Sizes refused
# ------------------------------------------------------------------------------

test geometry_width_at_minimum {0.15 um widths build} -body {
    refusal at_minimum
} -result built

test geometry_width_under_minimum {0.145 um access width} -body {
    refusal width_under_minimum
} -result {w_ax is under the 0.15 um minimum}

test geometry_length_under_minimum {0.125 um pull-up length} -body {
    refusal length_under_minimum
} -result {l_pu is under the 0.13 um minimum}

test geometry_off_grid {0.402 um pull-down width} -body {
    refusal off_grid
} -result {size 0.402 um is off the 5 nm grid}

test geometry_past_box {0.55 um pull-down width, past the sizing box} -body {
    refusal past_box
} -result {w_pd 0.55 um is past the 0.50 um edge of the sizing box}

test geometry_box_edge {0.50 um pull-down width, at the edge of the box} -body {
    refusal box_largest
} -result built

test geometry_missing_size {sizes file without l_ra} -body {
    catch {sizes missing_size} message
    set message
} -match glob -result {size l_ra is missing from */missing_size.sizes}

test geometry_garbled_sizes {sizes file that is not Tcl} -body {
    catch {sizes garbled} message
    set message
} -match glob -result {sizes file */garbled.sizes does not read: *}

test geometry_missing_file {sizes file that does not exist} -body {
    catch {sizes absent} message
    set message
} -match glob -result {sizes file */absent.sizes is missing}

cleanupTests
