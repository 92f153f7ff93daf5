# ------------------------------------------------------------------------------
# doe_runner.test : local offsets, seeds, worker pool, job list, failures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases doe runner]
lappend auto_path $root
package require doe

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
set kit     [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set scratch [file join $root build tests doe_runner]
file delete -force $scratch
file mkdir $scratch

proc bin_doe {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root bin doe] {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] 2]
    }
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $code $output]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Local mismatch model
# ------------------------------------------------------------------------------

set model [doe::local_model]
set sets  [doe::corner_read]

test local_model_no_draw {the copy draws nothing and takes dvt, dbeta, dw and dl} -body {
    set text [read_file $model]
    list [string first agauss $text] [regexp -all {mm_ok=1  dvt=0 dbeta=0 dw=0 dl=0} $text] \
         [regexp -all {delvto='dvt\*sg13g2_lv_nmos_delvto_mm/sqrt\(m\*l\*w\*1e12\)'} $text] \
         [regexp -all {factuo='1\+dbeta\*sg13g2_lv_pmos_factuo_mm/sqrt\(m\*l\*w\*1e12\)'} $text] \
         [regexp -all {w='w\+dw\*sg13g2_lv_nmos_dw_mm'} $text] \
         [regexp -all {l='l\+dl\*sg13g2_lv_pmos_dl_mm'} $text]
} -result {-1 2 6 6 6 6}

test local_model_outside {the copy lies outside the repository} -body {
    string match "$root/*" $model
} -result 0

test local_model_garbled {a kit model without the expected draw} -body {
    catch {doe::local_model_text "* nothing here\n" /x/parm.lib} message
    set message
} -result {the kit's mismatch model has no 'w='agauss(w, sg13g2_lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))''}

# Drain currents and constant-current thresholds (100 nA W/L at |Vds| 1.2 V)
# of a 0.3/0.13 um nmos and pmos
proc device_figures {name corner offsets} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [file join $::kit .spiceinit] $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel "* thresholds and currents\n$corner\n.option num_threads=1"
    puts $channel "vdn dn 0 1.2\nvgn gn 0 0\nvdp dp 0 0\nvgp gp 0 1.2\nvdd vdd 0 1.2"
    puts $channel "xmn dn gn 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 [lindex $offsets 0]"
    puts $channel "xmp dp gp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 [lindex $offsets 1]"
    puts $channel {.control
dc vgn 0 1.2 0.001
wrdata n.txt -i(vdn)
dc vgp 1.2 0 -0.001
wrdata p.txt i(vdp)
alter vgn 1.2
alter vgp 0
alter vdn 0.05
alter vdp 1.15
op
print i(vdn) i(vdp)
.endc
.end}
    close $channel
    set output [exec env OMP_NUM_THREADS=1 PDK=ihp-sg13g2 sh -c "cd [list $folder] && ngspice -b deck.sp" 2>@1]
    if {![regexp {i\(vdn\) = (\S+)} $output -> nmos] || ![regexp {i\(vdp\) = (\S+)} $output -> pmos]} {
        error "no currents printed:\n$output"
    }
    return [dict create \
        vt_n [threshold [file join $folder n.txt] 0] vt_p [threshold [file join $folder p.txt] 1] \
        id_n [expr {abs($nmos)}] id_p [expr {abs($pmos)}]]
}

proc threshold {path pmos} {
    set target [expr {100e-9 * 0.3 / 0.13}]
    set previous {}
    foreach line [split [string trim [read_file $path]] "\n"] {
        lassign $line gate current
        set current [expr {abs($current)}]
        set vgs [expr {$pmos ? 1.2 - $gate : $gate}]
        if {$previous ne "" && $current >= $target} {
            lassign $previous vgs0 current0
            return [expr {$vgs0 + ($vgs - $vgs0) * ($target - $current0) / ($current - $current0)}]
        }
        set previous [list $vgs $current]
    }
    error "$path: the current never reaches $target"
}

set local_corner ".include [doe::local_corner [file join $scratch corner.lib] $sets 0 0 $model]"
set nominal [device_figures nominal ".lib [file join $kit models cornerMOSlv.lib] mos_tt" {{} {}}]

test local_zero_is_nominal {all offsets at 0 give the kit's nominal model to 1e-6} -body {
    set zero [device_figures zero $local_corner {{dvt=0 dbeta=0} {dvt=0 dbeta=0}}]
    lmap name {vt_n vt_p id_n id_p} {
        expr {abs([dict get $zero $name] - [dict get $nominal $name]) <= 1e-6 * abs([dict get $nominal $name])}
    }
} -result {1 1 1 1}

# One sigma is 3.9 mV um over the root of the gate area for the nmos and
# 2.2 mV um for the pmos, 19.75 and 11.14 mV at 0.3/0.13 um.
test local_dvt_nmos {dvt +1 raises the nmos threshold by its sigma, within 5 %} -body {
    set shifted [device_figures dvt_n $local_corner {{dvt=1 dbeta=0} {}}]
    set shift [expr {[dict get $shifted vt_n] - [dict get $nominal vt_n]}]
    set sigma [expr {3.9e-3 / sqrt(0.3 * 0.13)}]
    puts [format "local_dvt_nmos: shift %.2f mV, sigma %.2f mV" [expr {1e3 * $shift}] [expr {1e3 * $sigma}]]
    list [expr {$shift > 0}] [expr {abs($shift / $sigma - 1.0) < 0.05}]
} -result {1 1}

test local_dvt_pmos {dvt +1 raises the pmos threshold magnitude by its sigma, within 5 %} -body {
    set shifted [device_figures dvt_p $local_corner {{} {dvt=1 dbeta=0}}]
    set shift [expr {[dict get $shifted vt_p] - [dict get $nominal vt_p]}]
    set sigma [expr {2.2e-3 / sqrt(0.3 * 0.13)}]
    puts [format "local_dvt_pmos: shift %.2f mV, sigma %.2f mV" [expr {1e3 * $shift}] [expr {1e3 * $sigma}]]
    list [expr {$shift > 0}] [expr {abs($shift / $sigma - 1.0) < 0.05}]
} -result {1 1}

# The current factor is one sigma up, 2.53 % for the nmos and 1.67 % for the
# pmos, but series resistance and velocity saturation pass only part of it
# to the drain current in the linear region.
test local_dbeta {dbeta +1 raises both linear currents by half to all of its sigma} -body {
    set shifted [device_figures dbeta $local_corner {{dvt=0 dbeta=1} {dvt=0 dbeta=1}}]
    set nmos [expr {([dict get $shifted id_n] / [dict get $nominal id_n] - 1.0) / (0.005 / sqrt(0.039))}]
    set pmos [expr {([dict get $shifted id_p] / [dict get $nominal id_p] - 1.0) / (0.0033 / sqrt(0.039))}]
    puts [format "local_dbeta: nmos %+.2f %%, pmos %+.2f %%" \
        [expr {100.0 * ([dict get $shifted id_n] / [dict get $nominal id_n] - 1.0)}] \
        [expr {100.0 * ([dict get $shifted id_p] / [dict get $nominal id_p] - 1.0)}]]
    list [expr {$nmos > 0.5 && $nmos <= 1.0}] [expr {$pmos > 0.5 && $pmos <= 1.0}]
} -result {1 1}

# Linear (|Vds| 0.05 V) and saturated (|Vds| 1.2 V) drain currents at |Vgs|
# 1.2 V of one nmos and one pmos with the given instance parameters
proc drain_currents {name corner nmos pmos} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy -force [file join $::kit .spiceinit] $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel "* drain currents\n$corner\n.option num_threads=1"
    puts $channel "vdn dn 0 0.05\nvgn gn 0 1.2\nvdp dp 0 1.15\nvgp gp 0 0\nvdd vdd 0 1.2"
    puts $channel "xmn dn gn 0 0 sg13_lv_nmos ng=1 m=1 $nmos"
    puts $channel "xmp dp gp vdd vdd sg13_lv_pmos ng=1 m=1 $pmos"
    puts $channel {.control
op
print i(vdn) i(vdp)
alter vdn 1.2
alter vdp 0
op
print i(vdn) i(vdp)
.endc
.end}
    close $channel
    set output [exec env OMP_NUM_THREADS=1 PDK=ihp-sg13g2 sh -c "cd [list $folder] && ngspice -b deck.sp" 2>@1]
    set currents [regexp -all -inline {i\(vd[np]\) = (\S+)} $output]
    if {[llength $currents] != 8} {
        error "four currents were not printed:\n$output"
    }
    lassign [lmap {match value} $currents {expr {abs($value)}}] n_linear p_linear n_saturated p_saturated
    return [list $n_linear $n_saturated $p_linear $p_saturated]
}

# Relative difference of each current, rounded to 1e-4
proc current_ratios {shifted drawn} {
    lmap a $shifted b $drawn {format %.4f [expr {$a / $b - 1.0}]}
}

proc within {shifted drawn limit} {
    lmap a $shifted b $drawn {expr {abs($a / $b - 1.0) <= $limit}}
}

set plain_corner ".lib [file join $kit models cornerMOSlv.lib] mos_tt"
set plain [drain_currents plain $plain_corner "w=0.3u l=0.13u" "w=0.3u l=0.13u"]

# The kit's width and length sigmas are 4 and 2 nm for both types, so 3
# sigma is 12 nm of width and 6 nm of length.
test local_dw_wider {dw +3 equals a plain instance drawn 12 nm wider, within 0.1 %} -body {
    set shifted [drain_currents dw_up $local_corner \
        "w=0.3u l=0.13u dvt=0 dbeta=0 dw=3 dl=0" "w=0.3u l=0.13u dvt=0 dbeta=0 dw=3 dl=0"]
    set drawn [drain_currents dw_drawn $plain_corner "w=0.312u l=0.13u" "w=0.312u l=0.13u"]
    puts "local_dw_wider: [current_ratios $shifted $drawn] against the wider drawing,\
        [current_ratios $shifted $plain] against the nominal"
    concat [within $shifted $drawn 1e-3] [lmap a $shifted b $plain {expr {$a > $b}}]
} -result {1 1 1 1 1 1 1 1}

test local_dl_shorter {dl -3 equals a plain instance drawn 6 nm shorter, within 0.1 %} -body {
    set shifted [drain_currents dl_down $local_corner \
        "w=0.3u l=0.13u dvt=0 dbeta=0 dw=0 dl=-3" "w=0.3u l=0.13u dvt=0 dbeta=0 dw=0 dl=-3"]
    set drawn [drain_currents dl_drawn $plain_corner "w=0.3u l=0.124u" "w=0.3u l=0.124u"]
    puts "local_dl_shorter: [current_ratios $shifted $drawn] against the shorter drawing,\
        [current_ratios $shifted $plain] against the nominal"
    concat [within $shifted $drawn 1e-3] [lmap a $shifted b $plain {expr {$a > $b}}]
} -result {1 1 1 1 1 1 1 1}

test local_dw_narrower {dw -3 goes the other way, a plain instance 12 nm narrower} -body {
    set shifted [drain_currents dw_down $local_corner \
        "w=0.3u l=0.13u dvt=0 dbeta=0 dw=-3 dl=0" "w=0.3u l=0.13u dvt=0 dbeta=0 dw=-3 dl=0"]
    set drawn [drain_currents dw_narrow $plain_corner "w=0.288u l=0.13u" "w=0.288u l=0.13u"]
    puts "local_dw_narrower: [current_ratios $shifted $drawn] against the narrower drawing,\
        [current_ratios $shifted $plain] against the nominal"
    concat [within $shifted $drawn 1e-3] [lmap a $shifted b $plain {expr {$a < $b}}]
} -result {1 1 1 1 1 1 1 1}

test local_netlist {offsets land on their instance lines} -body {
    set text "XMpd_l q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1\nXMra rbl rwl rmid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1"
    doe::localise_netlist $text [dict create pd_l {dvt -1.5 dbeta 0.25} ra {dvt 0.0 dbeta 3.0}]
} -result "XMpd_l q qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 dvt=-1.5 dbeta=0.25 dw=0 dl=0\nXMra rbl rwl rmid vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 dvt=0 dbeta=3 dw=0 dl=0"

test local_netlist_width_length {width and length offsets land beside the others} -body {
    set text "XMpu_l q qb vdd vdd sg13_lv_pmos w=0.15u l=0.45u ng=1 m=1"
    doe::localise_netlist $text [dict create pu_l {dvt 0 dbeta 0 dw 3 dl -2.5}]
} -result "XMpu_l q qb vdd vdd sg13_lv_pmos w=0.15u l=0.45u ng=1 m=1 dvt=0 dbeta=0 dw=3 dl=-2.5"

test local_netlist_missing {a device the netlist lacks} -body {
    catch {doe::localise_netlist "XMpd_l q qb vss vss sg13_lv_nmos" [dict create pd_r {dvt 1 dbeta 0}]} message
    set message
} -result {the cell netlist has no instance XMpd_r}

# ------------------------------------------------------------------------------
# Study settings
# ------------------------------------------------------------------------------

test settings_unknown_name {a factor that is no size, setting or device} -body {
    set study [doe::study_read [file join $root studies smoke.tcl]]
    dict set study fixed dvt_gate 1.0
    catch {doe::point_settings $study $root {0 0 0 0}} message
    set message
} -match glob -result {*/smoke.tcl: dvt_gate is no size, setting or local factor of the cell}

test settings_point {coded point to sizes, supply, temperature and offsets} -body {
    set study [doe::study_read [file join $root studies smoke.tcl]]
    set point [doe::point_settings $study $root {1 -1 0 0.5}]
    list [dict get $point sizes w_pd] [dict get $point settings vdd] [dict get $point settings temp] \
         [dict get $point locals pd_l dvt] [dict get $point locals pd_r dvt]
} -result {0.6 1.08 42.5 1.5 0.0}

test settings_supply_digits {the supply as the benches sweep it, six digits} -body {
    list [doe::supply_text 1.19914285714] [doe::supply_text 1.08] [doe::supply_text 1.32]
} -result {1.19914 1.08 1.32}

test benches_missing_file {a sign-off configuration that does not exist} -body {
    catch {doe::signoff_benches [file join $cases absent.toml]} message
    set message
} -match glob -result {*/absent.toml: no such sign-off configuration}

test benches_read {the decks and post scripts signoff runs} -body {
    set benches [doe::signoff_benches [file join $root signoff sram8t.toml]]
    list [dict keys $benches] [dict get $benches hold post] [dict get $benches read post]
} -result {{hold write read leak pattern} {tclsh benches/snm.tcl} {}}

# ------------------------------------------------------------------------------
# Smoke plan through the pool, resumed, and through GNU parallel
# ------------------------------------------------------------------------------

set smoke [file join $root studies smoke.tcl]
set table [file join $root build doe smoke corners_runs.csv]

proc fresh_run {args} {
    file delete -force [file join $::root build doe smoke]
    return [bin_doe run $::smoke -plan corners {*}$args]
}

set first_run [fresh_run -workers 4]
set reference_table [read_file $table]

test smoke_complete {every point of the smoke plan is ok} -body {
    set rows [lrange [split [string trim $reference_table] "\n"] 1 end]
    list [lindex $first_run 0] [llength $rows] \
        [lsort -unique [lmap row $rows {lindex [split $row ,] 10}]]
} -result {0 16 ok}

test smoke_resumed {stopped after 5 runs and resumed, the same table bit for bit} -body {
    set stopped [fresh_run -workers 2 -stop 5]
    set partial [read_file $table]
    set resumed [bin_doe run $smoke -plan corners -workers 3]
    list [lindex $stopped 0] [regexp -all {,ok,} $partial] [regexp -all {,missing,} $partial] \
         [lindex $resumed 0] [string equal [read_file $table] $reference_table]
} -result {3 5 11 0 1}

test smoke_one_worker {one worker gives the same table} -body {
    fresh_run -workers 1
    string equal [read_file $table] $reference_table
} -result 1

test smoke_parallel {the job list through GNU parallel gives the same table} -body {
    file delete -force [file join $root build doe smoke]
    set jobs [file join $scratch jobs.txt]
    set written [bin_doe run $smoke -plan corners -jobs $jobs]
    exec parallel --jobs 2 < $jobs 2>@1
    set collected [bin_doe collect $smoke -plan corners]
    list [lindex $written 0] [llength [split [string trim [read_file $jobs]] "\n"]] \
         [lindex $collected 0] [string equal [read_file $table] $reference_table]
} -result {0 16 0 1}

test smoke_table_changed {a table of another plan is not resumed} -body {
    set channel [open $table w]
    puts $channel "point,coded_w_pd\n1,0"
    close $channel
    bin_doe run $smoke -plan corners
} -match glob -result {1 {doe: */corners_runs.csv: the run table has other columns than the study, remove it to start again}}

# ------------------------------------------------------------------------------
# Reference Monte Carlo seeds
# ------------------------------------------------------------------------------

test seeds_repeat {seed 1 twice gives equal figures, seeds 1 and 2 differ} -body {
    set path [file join $root build doe smoke reference_runs.csv]
    file delete $path
    bin_doe run $smoke -plan reference -workers 2
    set first [split [string trim [read_file $path]] "\n"]
    file delete $path
    bin_doe run $smoke -plan reference -workers 1
    set second [split [string trim [read_file $path]] "\n"]
    set one [lrange [split [lindex $first 1] ,] 9 end]
    set two [lrange [split [lindex $first 2] ,] 9 end]
    list [lindex $one 0] [lindex $two 0] [string equal [lindex $first 1] [lindex $second 1]] \
         [string equal [lrange $one 3 end] [lrange $two 3 end]]
} -result {1 2 1 0}

test seeds_in_deck {the seed is set in the deck, with the kit's mismatch library} -body {
    set deck [read_file [file join $root build doe smoke reference point_0002 hold deck.sp]]
    list [regexp {\n\.option seed=2\n} $deck] [regexp {cornerMOSlv\.lib mos_tt_mismatch\n} $deck]
} -result {1 1}

# The cut leaves the last figure a number, one digit past its point.
test resume_cut_line {a table whose last line is cut is refused and left as it was} -body {
    set path [file join $root build doe smoke reference_runs.csv]
    set text [read_file $path]
    set cut  [string range $text 0 [expr {[string last . $text] + 1}]]
    set channel [open $path w]
    puts -nonewline $channel $cut
    close $channel
    set outcome [bin_doe run $smoke -plan reference]
    set kept [string equal [read_file $path] $cut]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    concat $outcome $kept
} -match glob -result {1 {doe: */reference_runs.csv line 3: the last line has no line end, so the file may be cut short} 1}

test resume_settings_missing {a table without its settings file} -body {
    set path [file join $root build doe smoke reference_runs.settings]
    set text [read_file $path]
    file delete $path
    set outcome [bin_doe run $smoke -plan reference]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    set outcome
} -match glob -result {1 {doe: */reference_runs.csv: the run table has no settings file */reference_runs.settings beside it, remove the table to start again}}

test resume_other_seed {a table run under other seeds is not resumed} -body {
    set study [doe::study_read $smoke]
    dict set study plans reference seed 7
    catch {doe::run_plan $study $root reference 1} message
    set message
} -match glob -result {*/reference_runs.csv: the run table was run under other settings than the study's, remove it to start again}

test resume_garbled_status {a status that is not ok, failed or missing} -body {
    set path [file join $root build doe smoke reference_runs.csv]
    set text [read_file $path]
    set channel [open $path w]
    puts -nonewline $channel [regsub {,ok,} $text {,done,}]
    close $channel
    bin_doe run $smoke -plan reference
} -match glob -result {1 {doe: */reference_runs.csv line 2: status 'done' is not ok, failed or missing}}

test resume_empty_figure {an ok point without its figure} -body {
    file delete [file join $root build doe smoke reference_runs.csv]
    bin_doe run $smoke -plan reference -workers 2
    set path [file join $root build doe smoke reference_runs.csv]
    set text [read_file $path]
    set channel [open $path w]
    puts -nonewline $channel [regsub {,[0-9.e+-]+\n} $text ",\n"]
    close $channel
    bin_doe run $smoke -plan reference
} -match glob -result {1 {doe: */reference_runs.csv line 2, column iread: cell '' is not a number}}

# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

proc failure_rows {kind} {
    file delete -force [file join $::root build doe $kind]
    set outcome [bin_doe run [file join $::cases $kind.tcl] -workers 2]
    set rows [lrange [split [string trim [read_file [file join $::root build doe $kind one_runs.csv]]] "\n"] 1 end]
    return [list [lindex $outcome 0] [lmap row $rows {lrange [split $row ,] 4 5}]]
}

test failure_error {a deck that ngspice refuses} -body {
    failure_rows error
} -result {1 {{failed {ngspice exited with 1 on bench error}} {failed {ngspice exited with 1 on bench error}}}}

test failure_silent {a deck that prints no figure} -body {
    failure_rows silent
} -result {1 {{failed {bench silent printed no figure}} {failed {bench silent printed no figure}}}}

test failure_nan {a deck that prints nan} -body {
    failure_rows nan
} -result {1 {{failed {bench nan printed figure as nan}} {failed {bench nan printed figure as nan}}}}

test failure_limit {an output that reports the iteration limit} -body {
    failure_rows limit
} -result {1 {{failed {bench limit passed its step-count limit (doAnalyses: iteration limit reached)}} {failed {bench limit passed its step-count limit (doAnalyses: iteration limit reached)}}}}

test kit_nokit {limits that name the kit nokit are refused before anything is written} -body {
    file delete -force [file join $root build doe nokit]
    concat [bin_doe run [file join $cases nokit.tcl]] \
        [list [glob -nocomplain -directory [file join $root build doe nokit] *]]
} -match glob -result {1 {doe: */tests/cases/doe/runner/nokit_limits.toml line 6: kit 'nokit' is not ihp-sg13g2, the one kit the runner simulates} {}}

test kit_absent {a configuration that names no kit is refused} -body {
    file delete -force [file join $root build doe without_kit]
    bin_doe run [file join $cases without_kit.tcl]
} -match glob -result {1 {doe: */tests/cases/doe/runner/without_kit.toml: no kit is named in it or in a file it includes, and the runner simulates ihp-sg13g2 alone}}

test bench_unknown {a response of a bench the configuration lacks} -body {
    file delete -force [file join $root build doe unknown_bench]
    bin_doe run [file join $cases unknown_bench.tcl]
} -match glob -result {1 {doe: */tests/cases/doe/runner/unknown_bench.tcl line 13: response snm_q0 names the bench holdx, and */signoff/sram8t.toml has no bench of that name}}

test failure_not_fitted {doe fit refuses a table with a failed point, naming it} -body {
    failure_rows nan
    bin_doe fit [file join $cases nan.tcl] -table [file join $root build doe nan one_runs.csv]
} -match glob -result {1 {doe: */one_runs.csv: not fitted, line 2, point 1 failed (bench nan printed figure as nan); line 3, point 2 failed (*)}}

test failure_missing_not_fitted {doe fit refuses a table with a missing point} -body {
    fresh_run -workers 2 -stop 3
    bin_doe fit $smoke -table $table
} -match glob -result {1 {doe: */corners_runs.csv: not fitted, line 5, point 4 missing; *}}

# The supply range moved, so the coded points stay and their supplies change.
test resume_other_points_plan_kept {a resume refused for other points leaves the plan file as it was} -body {
    set study [doe::study_read $smoke]
    dict set study factors [lmap factor [dict get $study factors] {
        if {[dict get $factor name] eq "vdd"} {
            dict set factor low 1.0
        }
        set factor
    }]
    set plan [file join $root build doe smoke corners.csv]
    set before [read_file $plan]
    list [catch {doe::run_plan $study $root corners 1} message] $message \
        [string equal [read_file $plan] $before]
} -match glob -result {1 {*/corners_runs.csv line 2: vdd 1.08 is not the decoded value of coded -1.0, remove the table to start again} 1}

# ------------------------------------------------------------------------------
# Agreement with signoff sim
# ------------------------------------------------------------------------------

test agreement_tt_ss {hold, write, read and leak equal signoff sim at tt and ss to 0.1 %} -body {
    set status [catch {exec [info nameofexecutable] [file join $root tests doe_agreement.tcl] tt ss 2>@1} output]
    list $status [lindex [split [string trim $output] "\n"] end]
} -result {0 {every figure within 0.1 %}}

file delete -force [file join $root build doe smoke]
cleanupTests
