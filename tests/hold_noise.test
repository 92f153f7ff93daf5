# ------------------------------------------------------------------------------
# hold_noise.test : noise source margin against the butterfly
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

# The sweep files and netlists come from tests/cases/hold_noise/make_cases.tcl.
set root    [file dirname [file dirname [file normalize [info script]]]]
set benches [file join $root benches]
set cases   [file join $root tests cases hold_noise]
set scratch [file join $root build tests hold_noise]
source [file join $benches variants.tcl]

file delete -force $scratch
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc case {name file} {
    return [file join $::cases $name $file]
}

proc pair {name} {
    return [list [case $name noise_q0.txt] [case $name noise_q1.txt]]
}

# Status, stdout and stderr of a bench script
proc run_script {script args} {
    lassign [chan pipe] error_read error_write
    set command [list [info nameofexecutable] [file join $::benches $script] {*}$args]
    set channel [open |[concat $command [list 2>@ $error_write]] r]
    close $error_write
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind process code
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status $code
    }
    set errors [read $error_read]
    close $error_read
    return [list $status [string trimright $output] [string trimright $errors]]
}

# Printed margins in mV
proc margins {args} {
    lassign [run_script noise_margin.tcl {*}$args] status output errors
    if {$status != 0 || $errors ne ""} {
        return "exit status $status, $errors"
    }
    set lines [split $output "\n"]
    if {[llength $lines] != 3} {
        return "[llength $lines] lines printed"
    }
    set values {}
    foreach line $lines name {snm_q0 snm_q1 snm} {
        if {![regexp "^$name = (-?\[0-9\]+\\.\[0-9\]{3})\$" $line -> value]} {
            return "unexpected line '$line'"
        }
        lappend values $value
    }
    return $values
}

# Message of a refused run
proc refusal {script args} {
    lassign [run_script $script {*}$args] status output errors
    if {$status != 1} {
        return "exit status $status"
    }
    if {$output ne ""} {
        return "figures printed, $output"
    }
    if {[llength [split $errors "\n"]] != 1} {
        return "message of [llength [split $errors "\n"]] lines"
    }
    return $errors
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Margins
# ------------------------------------------------------------------------------

# Each sweep holds up to its last held point and flips on the next, 5 mV on.
# The margin is the midpoint of the two, 357.5 mV for a last held point at
# 355 mV, 302.5 mV for one at 300 mV and 402.5 mV for one at 400 mV.
test noise_equal_lobes {both sweeps flip after 355 mV} -body {
    margins {*}[pair equal]
} -result {357.500 357.500 357.500}

test noise_q0_lobe_smaller {stored 0 flips after 300 mV, stored 1 after 400 mV} -body {
    margins {*}[pair q0_smaller]
} -result {302.500 402.500 302.500}

test noise_q1_lobe_smaller {stored 0 flips after 400 mV, stored 1 after 300 mV} -body {
    margins {*}[pair q1_smaller]
} -result {402.500 302.500 302.500}

test noise_lost_at_zero {stored 0 already flipped without noise} -body {
    margins {*}[pair lost_at_zero]
} -result {0.000 402.500 0.000}

# The point at 305 mV has a held difference of exactly 0 in one case and of
# 1 uV in the other, with the point at 310 mV flipped in both.
test noise_flip_at_zero_difference {held difference of 0 on the first flipped point} -body {
    margins {*}[pair flip_at_zero]
} -result {402.500 302.500 302.500}

test noise_held_by_microvolt {held difference of 1 uV on the last held point} -body {
    margins {*}[pair held_by_microvolt]
} -result {402.500 307.500 307.500}

test noise_signoff_directory {sweep files named by SIGNOFF_DIR} -setup {
    set ::env(SIGNOFF_DIR) [file join $cases q0_smaller]
} -body {
    margins
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result {302.500 402.500 302.500}

# ------------------------------------------------------------------------------
# Refusals of the margin script
# ------------------------------------------------------------------------------

test noise_holds_again {held again 45 mV after the flip} -body {
    refusal noise_margin.tcl {*}[pair holds_again]
} -match glob -result {noise_margin.tcl: */holds_again/noise_q0.txt line 71: the stored value holds again after the flip on line 62}

test noise_never_flips {stored 1 holds over the whole sweep} -body {
    refusal noise_margin.tcl {*}[pair never_flips]
} -match glob -result {noise_margin.tcl: */never_flips/noise_q1.txt: the stored value never flips over the sweep}

test noise_not_at_zero {sweep starting at 5 mV} -body {
    refusal noise_margin.tcl {*}[pair not_at_zero]
} -match glob -result {noise_margin.tcl: */not_at_zero/noise_q1.txt: the sweep starts at 0.005 V, not at 0}

test noise_wrong_direction {stored 0 swept to positive noise} -body {
    refusal noise_margin.tcl {*}[pair wrong_direction]
} -match glob -result {noise_margin.tcl: */wrong_direction/noise_q0.txt line 2: sweep value 5.00000000e-03 does not decrease}

test noise_signoff_directory_unset {neither SIGNOFF_DIR nor file arguments} -setup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    refusal noise_margin.tcl
} -result {noise_margin.tcl: SIGNOFF_DIR is not set and no sweep files are given}

test noise_missing_file {noise_q1.txt absent from the run folder} -setup {
    set ::env(SIGNOFF_DIR) [file join $cases missing]
} -body {
    refusal noise_margin.tcl
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -match glob -result {noise_margin.tcl: */missing/noise_q1.txt: no such file}

test noise_empty_file {noise_q0.txt of zero bytes} -body {
    refusal noise_margin.tcl {*}[pair empty]
} -match glob -result {noise_margin.tcl: */empty/noise_q0.txt: file is empty}

test noise_garbled_line {a word in place of a number} -body {
    refusal noise_margin.tcl {*}[pair garbled]
} -match glob -result {noise_margin.tcl: */garbled/noise_q1.txt line 101: field 'error' is not a number}

test noise_not_finite {nan in the held difference} -body {
    refusal noise_margin.tcl {*}[pair not_finite]
} -match glob -result {noise_margin.tcl: */not_finite/noise_q0.txt line 120: value nan is not finite}

test noise_short_file {a sweep of two points} -body {
    refusal noise_margin.tcl {*}[pair short]
} -match glob -result {noise_margin.tcl: */short/noise_q1.txt: 2 points, at least 3 needed}

# ------------------------------------------------------------------------------
# Rewired cell
# ------------------------------------------------------------------------------

test noise_cell_rewired {the four inverter gates on gate_l and gate_r} -body {
    set output [file join $scratch rewired.spice]
    lassign [run_script noise_cell.tcl [case cell cells.spice] $output] status printed errors
    list $status $printed $errors [read_text $output]
} -result [list 0 {} {} {* sram8t_cell with the gates of its cross-coupled pair on gate_l and gate_r
.subckt sram8t_noise_cell wwl wbl wblb rwl rbl vdd vss gate_l gate_r
*.PININFO wwl:I wbl:B wblb:B rwl:I rbl:B vdd:B vss:B
XMpu_l q gate_l vdd vdd sg13_lv_pmos w=0.15u l=0.45u ng=1 m=1
XMpu_r qb gate_r vdd vdd sg13_lv_pmos w=0.15u l=0.45u ng=1 m=1
XMpd_l q gate_l vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMpd_r qb gate_r vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMax_l wbl wwl q vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMax_r wblb wwl qb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMrd rmid qb vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMra rbl rwl rmid vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends sram8t_noise_cell
}]

test noise_cell_missing_instance {a netlist without XMpd_r} -body {
    refusal noise_cell.tcl [case missing_pd_r cells.spice] [file join $scratch missing_pd_r.spice]
} -match glob -result {noise_cell.tcl: */missing_pd_r/cells.spice: 0 instance lines XMpd_r in sram8t_cell, expected 1}

test noise_cell_wrong_gate {XMpu_r with its gate on qb} -body {
    refusal noise_cell.tcl [case wrong_gate cells.spice] [file join $scratch wrong_gate.spice]
} -match glob -result {noise_cell.tcl: */wrong_gate/cells.spice: gate of XMpu_r is not q}

test noise_cell_instance_twice {two lines of XMpd_l} -body {
    refusal noise_cell.tcl [case pd_l_twice cells.spice] [file join $scratch pd_l_twice.spice]
} -match glob -result {noise_cell.tcl: */pd_l_twice/cells.spice: 2 instance lines XMpd_l in sram8t_cell, expected 1}

test noise_cell_other_cell {a netlist of another subcircuit} -body {
    refusal noise_cell.tcl [case other_cell cells.spice] [file join $scratch other_cell.spice]
} -match glob -result {noise_cell.tcl: */other_cell/cells.spice: no subcircuit sram8t_cell}

# The command stops on the netlist before it writes a deck or runs ngspice.
test noise_bench_refuses_netlist {the bench on a netlist without XMpd_r} -setup {
    set folder [file join $scratch bench_missing_pd_r]
    file mkdir $folder
    array set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR)     $folder
    set ::env(SIGNOFF_HEADER)  [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [case missing_pd_r cells.spice]
} -body {
    list [refusal hold_noise.tcl] [glob -nocomplain -tails -directory $folder *]
} -cleanup {
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    array set ::env [array get saved]
} -match glob -result {{noise_cell.tcl: */missing_pd_r/cells.spice: 0 instance lines XMpd_r in sram8t_cell, expected 1} {}}

test noise_bench_ngspice_fails {a header whose model file does not exist} -setup {
    set folder [file join $scratch bench_nokit]
    file mkdir $folder
    array set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR)     $folder
    set ::env(SIGNOFF_HEADER)  [case nokit header.spice]
    set ::env(SIGNOFF_NETLIST) [case cell cells.spice]
} -body {
    list [refusal hold_noise.tcl] [file exists [file join $folder noise_q0.txt]]
} -cleanup {
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
    array set ::env [array get saved]
} -match glob -result {{hold_noise.tcl: ngspice failed in */bench_nokit, see run.log} 0}

test noise_bench_outside_signoff {the bench without SIGNOFF_DIR} -setup {
    array set saved [array get ::env SIGNOFF_*]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    refusal hold_noise.tcl
} -cleanup {
    array set ::env [array get saved]
} -result {hold_noise.tcl: SIGNOFF_DIR is not set}

# ------------------------------------------------------------------------------
# Agreement with the butterfly
# ------------------------------------------------------------------------------

set margin_names {snm_q0 snm_q1 snm}
set conditions   {--corner ff --at vdd=1.08 --at temp=125 --samples 0}

# Both benches at ff, 1.08 V and 125 C on the netlist of a folder, printed
proc both_methods {label folder out} {
    set summary [variant_benches $folder signoff/sram8t_second.toml {hold hold_noise} \
                     [concat $::conditions --out $out]]
    set figures {}
    foreach bench {hold hold_noise} {
        set where "$bench ff temp=125.0 vdd=1.08"
        if {![dict exists $summary $where]} {
            error "signoff sim printed no line $where"
        }
        foreach name $::margin_names {
            if {![dict exists $summary $where $name]} {
                error "signoff sim printed no $name for $bench"
            }
            dict set figures $bench $name [dict get $summary $where $name]
        }
    }
    puts "$label at ff, 1.08 V, 125 C, butterfly [dict values [dict get $figures hold]],\
          noise sources [dict values [dict get $figures hold_noise]] mV"
    return $figures
}

# Figures that differ by more than 2 mV
proc disagreements {figures} {
    set misses {}
    foreach name $::margin_names {
        set butterfly [dict get $figures hold $name]
        set noise     [dict get $figures hold_noise $name]
        if {!(abs($butterfly - $noise) <= 2.0)} {
            lappend misses "$name $butterfly against $noise"
        }
    }
    return $misses
}

test noise_agrees_with_butterfly {both lobes and snm within 2 mV at ff, 1.08 V, 125 C} -body {
    disagreements [both_methods "cell" $root build/tests/hold_noise/agreement]
} -result {}

# pd_l 0.15 um wide and 1 um long makes the lobe of a stored 0 the smaller one
# in both methods, which ties the names of the noise source sweeps to those of
# the butterfly.
test noise_lobe_names {the weak pull-down's smaller lobe is snm_q0 in both} -body {
    set copy    [variant_copy $root $scratch weak_pulldown [read_text [case weak_pulldown cells.spice]]]
    set figures [both_methods "weak pull-down" $copy build/signoff/hold_noise]
    set smaller {}
    foreach bench {hold hold_noise} {
        set gap [expr {[dict get $figures $bench snm_q1] - [dict get $figures $bench snm_q0]}]
        if {!($gap > 20.0)} {
            lappend smaller "$bench snm_q1 only $gap mV above snm_q0"
        }
    }
    concat $smaller [disagreements $figures]
} -result {}

cleanupTests
