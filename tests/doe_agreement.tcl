# ------------------------------------------------------------------------------
# doe_agreement.tcl : runner figures against signoff sim at kit corners
# ------------------------------------------------------------------------------
# tclsh tests/doe_agreement.tcl CORNER ...   (from the project root)

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require doe

set study_path [file join $root tests cases doe runner agreement.tcl]
set study      [doe::study_read $study_path]
set benches    {hold write read leak}
set tolerance  1e-3

proc fail {message} {
    puts stderr "doe_agreement.tcl: $message"
    exit 1
}

# Figures of the printed summary lines, BENCH CORNER temp=T vdd=V: a=1, b=2
proc signoff_figures {corner vdd temp out} {
    set status [catch {exec signoff sim signoff/sram8t.toml {*}$::benches --schematic \
        --corner $corner --at vdd=$vdd --at temp=$temp --samples 0 --out $out 2>@1} output]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {![regexp {^(\w+) (\w+) temp=\S+ vdd=\S+: (.*)$} $line -> bench seen list]} {
            continue
        }
        if {$seen ne $corner} {
            fail "signoff sim printed corner $seen for $corner"
        }
        foreach pair [split $list ","] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                fail "unread figure '$pair' in: $line"
            }
            dict set figures $name $value
        }
    }
    if {[dict size $figures] == 0} {
        fail "signoff sim printed no figure at $corner (status $status):\n$output"
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

if {[llength $argv] == 0} {
    fail "name at least one corner"
}
cd $root
set misses 0
puts [format "%-6s %-10s %14s %14s %10s" corner figure runner signoff difference]
foreach corner $argv {
    if {![dict exists $study plans $corner]} {
        fail "no plan $corner in $study_path"
    }
    lassign [lindex [dict get $study plans $corner physical] 0] nproc pproc vdd temp
    file delete [file join $root build doe agreement ${corner}_runs.csv]
    lassign [doe::run_plan $study $root $corner 4] table results
    lassign [dict get $results 1] status reason runner
    if {$status ne "ok"} {
        fail "the runner failed at $corner: $reason"
    }
    set reference [signoff_figures $corner $vdd $temp [file join $root build tests agreement $corner]]
    dict for {name value} $runner {
        if {![dict exists $reference $name]} {
            fail "signoff sim printed no $name at $corner"
        }
        set other [dict get $reference $name]
        set scale [expr {max(abs($value), abs($other))}]
        set difference [expr {$scale == 0.0 ? 0.0 : abs($value - $other) / $scale}]
        set verdict ""
        if {$difference > $tolerance} {
            set verdict "  MISS"
            incr misses
        }
        puts [format "%-6s %-10s %14s %14s %9.5f%%%s" $corner $name $value $other \
            [expr {100.0 * $difference}] $verdict]
    }
}
if {$misses > 0} {
    fail "$misses figures differ by more than [expr {100.0 * $tolerance}] %"
}
puts "every figure within [expr {100.0 * $tolerance}] %"
