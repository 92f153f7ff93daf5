# ------------------------------------------------------------------------------
# run.test : test runner on small scratch test folders
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set runner    [file join [file dirname [file normalize [info script]]] run.tcl]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set scratch   [file join $temporary run_test_[pid]]

set two_cases {
    package require tcltest
    namespace import ::tcltest::*
    test case_passes {} {expr {1 + 1}} 2
    test case_fails  {} {expr {1 + 1}} 3
    cleanupTests
}

set crash {
    package require tcltest
    namespace import ::tcltest::*
    test case_before_crash {} {expr {1 + 1}} 2
    error "file breaks here"
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Scratch test folder
proc folder {name files} {
    set path [file join $::scratch $name]
    file mkdir $path
    foreach {file text} $files {
        set channel [open [file join $path $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $path
}

# Status, misses and last line
proc run_runner {path} {
    set channel [open |[list [info nameofexecutable] $::runner $path 2>@1] r]
    set output [string trimright [read $channel] "\n"]
    set status [catch {close $channel}]
    set lines  [split $output "\n"]
    set misses [lsearch -inline -glob $lines "known misses: *"]
    return [list $status $misses [lindex $lines end]]
}

proc runner_output {path} {
    set channel [open |[list [info nameofexecutable] $::runner $path 2>@1] r]
    set output [read $channel]
    catch {close $channel}
    return $output
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

test run_counts_unlisted_failure {a failure not in known_misses fails the run} -body {
    run_runner [folder unlisted [list cases.test $two_cases]]
} -result {1 {known misses: 0} {1 passed, 1 failed}}

test run_accepts_known_miss {a listed failure is counted but passes the run} -body {
    run_runner [folder listed [list cases.test $two_cases \
        known_misses "# name and reason\ncase_fails    expected three\n"]]
} -result {0 {known misses: 1} {1 passed, 1 failed}}

test run_reports_listed_pass {a listed case that passes is reported} -body {
    set output [runner_output [folder listed_pass [list cases.test $two_cases \
        known_misses "case_fails expected three\ncase_passes once failed\n"]]]
    string match "*listed in known_misses but passes: case_passes*" $output
} -result 1

test run_counts_crashed_file {a file that stops early counts as a failure} -body {
    run_runner [folder crashed [list crash.test $crash]]
} -result {1 {known misses: 0} {1 passed, 1 failed}}

test run_counts_empty_folder {a folder without test files fails the run} -body {
    run_runner [folder nothing {}]
} -result {1 {known misses: 0} {0 passed, 1 failed}}

file delete -force $scratch
cleanupTests
