# ------------------------------------------------------------------------------
# run.tcl : run every test file and count the cases
# ------------------------------------------------------------------------------

set runner [file normalize [info script]]

# ------------------------------------------------------------------------------
# One test file
# ------------------------------------------------------------------------------

# Run each file in its own tclsh and mark every case, so a crash loses no counts.
proc run_file {path} {
    package require tcltest
    rename ::tcltest::test ::tcltest::run_case
    proc ::tcltest::test {name args} {
        variable numTests
        set passed  $numTests(Passed)
        set failed  $numTests(Failed)
        set skipped $numTests(Skipped)
        uplevel 1 [list ::tcltest::run_case $name {*}$args]
        if {$numTests(Failed) > $failed} {
            puts "@@@ failed $name"
        } elseif {$numTests(Passed) > $passed} {
            puts "@@@ passed $name"
        } elseif {$numTests(Skipped) > $skipped} {
            puts "@@@ skipped $name"
        }
    }
    set ::argv  {}
    set ::argv0 $path
    if {[catch {uplevel #0 [list source $path]} message]} {
        puts "[file tail $path]: $message"
        exit 1
    }
    puts "@@@ end"
    exit 0
}

if {[lindex $argv 0] eq "-file"} {
    run_file [lindex $argv 1]
}

# ------------------------------------------------------------------------------
# Known misses
# ------------------------------------------------------------------------------

proc read_known_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# ------------------------------------------------------------------------------
# All test files
# ------------------------------------------------------------------------------

# A folder, then optionally the test files to run from it
set directory [file dirname $runner]
if {[llength $argv] >= 1} {
    set directory [file normalize [lindex $argv 0]]
}
set known [read_known_misses [file join $directory known_misses]]

set passed   {}
set failed   {}
set skipped  {}
set paths    [lsort [glob -nocomplain -types f -directory $directory *.test]]
if {[llength $argv] > 1} {
    set paths {}
    foreach name [lrange $argv 1 end] {
        set path [file join $directory $name]
        if {![file isfile $path]} {
            puts "no test file $path"
            lappend failed $name
            continue
        }
        lappend paths $path
    }
}

if {[llength $paths] == 0} {
    puts "no test files in $directory"
    lappend failed "no_test_files"
}

foreach path $paths {
    set file     [file tail $path]
    set finished 0
    if {[catch {open |[list [info nameofexecutable] $runner -file $path 2>@1] r} channel]} {
        puts "$file: $channel"
        lappend failed $file
        continue
    }
    set output [read $channel]
    set status [catch {close $channel}]
    foreach line [split [string trimright $output "\n"] "\n"] {
        if {[regexp {^@@@ (passed|failed|skipped) (\S+)$} $line -> outcome name]} {
            # nothing may be skipped, so a skipped case counts as failed
            if {$outcome eq "skipped"} {
                lappend skipped $name
                set outcome failed
            }
            lappend $outcome $name
        } elseif {$line eq "@@@ end"} {
            set finished 1
        } else {
            puts $line
        }
    }
    # Crash or early exit
    if {$status || !$finished} {
        puts "$file: stopped before its end"
        lappend failed $file
    }
}

# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

set unexpected 0
set misses     0
foreach name $failed {
    if {[dict exists $known $name]} {
        puts "known miss: $name ([dict get $known $name])"
        incr misses
    } else {
        puts "FAILED: $name"
        incr unexpected
    }
}
foreach name [dict keys $known] {
    if {$name in $failed} {
        continue
    }
    if {$name in $passed} {
        puts "listed in known_misses but passes: $name"
    } else {
        puts "listed in known_misses but not run: $name"
    }
}
if {[llength $skipped] > 0} {
    puts "skipped, counted as failed: [join $skipped {, }]"
}
puts "known misses: $misses"
puts "[llength $passed] passed, [llength $failed] failed"
exit [expr {$unexpected > 0}]
