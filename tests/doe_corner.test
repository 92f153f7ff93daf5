# ------------------------------------------------------------------------------
# doe_corner.test : interpolated corners against the kit's five libraries
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases doe corner]
lappend auto_path $root
package require doe

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set library [doe::corner_library]
set kit     [doe::corner_read $library]
set scratch [file join $root build tests doe_corner]
file delete -force $scratch
file mkdir $scratch

# Parameters that differ from the kit's set; exact for ss, tt and ff, and
# within 5e-5 for sf and fs, which the kit stores rounded to four decimals.
proc corner_misses {set nproc pproc} {
    set misses {}
    set ours [doe::corner_params $::kit $nproc $pproc]
    dict for {parameter value} [dict get $::kit $set] {
        set given [dict get $ours $parameter]
        if {$set in {mos_sf mos_fs}} {
            if {abs($given - $value) > 5e-5 * (1.0 + 1e-9)} {
                lappend misses "$parameter $given kit $value"
            }
        } elseif {$given != $value} {
            lappend misses "$parameter $given kit $value"
        }
    }
    return [list [dict size $ours] [dict size [dict get $::kit $set]] $misses]
}

# ------------------------------------------------------------------------------
# The five libraries
# ------------------------------------------------------------------------------

foreach {set nproc pproc} {mos_ss -1 -1  mos_tt 0 0  mos_ff 1 1  mos_sf -0.5 0.5  mos_fs 0.5 -0.5} {
    test corner_$set "($nproc, $pproc) gives $set parameter for parameter" -body {
        lassign [corner_misses $set $nproc $pproc] ours theirs misses
        list [expr {$ours == $theirs && $ours > 30}] $misses
    } -result {1 {}}
}

test corner_sf_is_half_way {kit sf is the midpoint, NMOS ctl by hand} -body {
    list [dict get $kit mos_sf sg13g2_lv_nmos_ctl] \
         [format %.5f [dict get [doe::corner_params $kit -0.5 0.5] sg13g2_lv_nmos_ctl]]
} -result {0.8509 0.85095}

test corner_fast_side {(0.25, -1) lies a quarter from tt to ff for NMOS and at ss for PMOS} -body {
    set params [doe::corner_params $kit 0.25 -1]
    list [format %.6f [dict get $params sg13g2_lv_nmos_ctl]] [dict get $params sg13g2_lv_pmos_ctl]
} -result {1.263750 1.352}

test corner_outside {nproc beyond +1} -body {
    catch {doe::corner_params $kit 1.5 0} message
    set message
} -result {corner: nproc 1.5 lies outside -1 to +1}

# ------------------------------------------------------------------------------
# ngspice operating point at (-0.5, +0.5)
# ------------------------------------------------------------------------------

proc drain_currents {name models} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel "* drain currents of one lv nmos and one lv pmos"
    puts $channel $models
    puts $channel {
vdd   vdd  0  1.2
vdn   dn   0  1.2
vgn   gn   0  0.8
vdp   dp   0  0
vgp   gp   0  0.4
xmn   dn gn 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xmp   dp gp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.option num_threads=1
.control
op
print i(vdn) i(vdp)
quit
.endc
.end}
    close $channel
    set output [exec env OMP_NUM_THREADS=1 PDK=ihp-sg13g2 sh -c "cd [list $folder] && ngspice -b deck.sp" 2>@1]
    foreach name {vdn vdp} {
        if {![regexp "i\\($name\\) = (\\S+)" $output -> value($name)]} {
            error "ngspice printed no current of $name:\n$output"
        }
    }
    return [list $value(vdn) $value(vdp)]
}

# The kit rounds its sf set to four decimals, which moves the NMOS current by
# about 0.02 % at this bias, so the currents are compared to 0.1 %.
test corner_ngspice_sf {the include at (-0.5, +0.5) draws the currents of mos_sf} -body {
    set include [doe::corner_include [file join $scratch include.lib] -0.5 0.5]
    set kit_currents  [drain_currents kit ".lib [list $library] mos_sf"]
    set ours_currents [drain_currents ours ".include [list $include]"]
    lmap kit_value $kit_currents ours_value $ours_currents {
        expr {$kit_value != 0.0 && abs($ours_value - $kit_value) <= 1e-3 * abs($kit_value)}
    }
} -result {1 1}

test corner_ngspice_sense {the include at (+1, +1) draws more than mos_sf in both devices} -body {
    set include [doe::corner_include [file join $scratch fast.lib] 1 1]
    set sf   [drain_currents sf ".lib [list $library] mos_sf"]
    set fast [drain_currents fast ".include [list $include]"]
    list [expr {abs([lindex $fast 0]) > abs([lindex $sf 0])}] \
         [expr {abs([lindex $fast 1]) > abs([lindex $sf 1])}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Garbled and missing libraries
# ------------------------------------------------------------------------------

proc read_case {name} {
    catch {doe::corner_read [file join $::cases $name.lib]} message
    return $message
}

test corner_small {a small valid library} -body {
    format %.6f [dict get [doe::corner_params [doe::corner_read [file join $cases small.lib]] -0.5 0.5] sg13g2_lv_pmos_rsw1]
} -result 0.811000

test corner_missing_file {a library that does not exist} -body {
    read_case absent
} -match glob -result {*/absent.lib: no such corner library}

test corner_no_fast {no mos_ff} -body {
    read_case no_fast
} -match glob -result {*/no_fast.lib: no library mos_ff}

test corner_missing_parameter {mos_ss without one parameter} -body {
    read_case missing_parameter
} -match glob -result {*/missing_parameter.lib: library mos_ss does not set sg13g2_lv_pmos_rsw1}

test corner_extra_parameter {mos_ff with a parameter mos_tt lacks} -body {
    read_case extra_parameter
} -match glob -result {*/extra_parameter.lib: library mos_ff sets sg13g2_lv_pmos_rsw2, which mos_tt does not}

test corner_non_numeric {a value with a letter in it} -body {
    read_case non_numeric
} -match glob -result {*/non_numeric.lib line 13, sg13g2_lv_nmos_ctl: cell '0.49x9' is not a number}

test corner_unread_line {a .param line without its value} -body {
    read_case unread_line
} -match glob -result {*/unread_line.lib line 23: unread line in library mos_ff: .param sg13g2_lv_nmos_rsw1}

test corner_unclosed {a library left open} -body {
    read_case unclosed
} -match glob -result {*/unclosed.lib: library mos_ff is not closed}

test corner_unknown_owner {a parameter of neither device type} -body {
    read_case unknown_owner
} -result {parameter sg13g2_hv_nmos_ctl belongs to neither nproc nor pproc}

test corner_no_kit_root {PDK_ROOT unset} -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    catch {doe::corner_library} message
    set env(PDK_ROOT) $saved
    set message
} -result {PDK_ROOT is not set, so the kit's corner library cannot be found}

cleanupTests
