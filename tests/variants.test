# ------------------------------------------------------------------------------
# variants.test : rows and worst values read from signoff sim results
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root    [file dirname [file dirname [file normalize [info script]]]]
set cases   [file join $root tests cases variants]
set stub    [file join $cases stub]
set scratch [file join $root build tests variants]
source [file join $root benches variants.tcl]

file delete -force $scratch
file mkdir $scratch

proc rows {name} {
    return [variant_rows [file join $::cases $name.csv]]
}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

test variants_quoted_where {a where that holds a comma} -body {
    lindex [rows least_middle] 3
} -result {hold_snm_mismatch {tt temp=-40 vdd=1.08, 3sigma of 40 samples} 439.48886337875865}

test variants_exponent {a value with an exponent} -body {
    lindex [rows least_first] 3
} -result {leakage {ss temp=125 vdd=1.2} 1.2e+03}

test variants_garbled_value {a value with a letter in it} -body {
    catch {rows garbled} message
    set message
} -match glob -result {unread line in */garbled.csv: hold_snm,*}

test variants_two_points {a value with two decimal points} -body {
    catch {rows two_points} message
    set message
} -match glob -result {unread line in */two_points.csv: hold_snm,*}

test variants_no_header {a file without the header} -body {
    catch {rows no_header} message
    set message
} -match glob -result {*/no_header.csv does not start with the header of spec/values.csv}

test variants_missing_file {a results file that does not exist} -body {
    catch {rows absent} message
    set message
} -match glob -result {*/absent.csv is missing}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# The stub signoff put first on PATH acts on the bench name. It exits 1 for
# failing and writes nothing, exits 1 for missed after it writes least_first.csv
# as values.csv, and exits 0 for any other bench without writing anything.
test variants_sim_failed {signoff sim exits 1 and writes no values} -setup {
    set path $env(PATH)
    set env(PATH) $stub:$path
    file mkdir [file join $scratch failing]
} -body {
    catch {variant_sim [file join $scratch failing] failing {--samples 0}} message
    set message
} -cleanup {
    set env(PATH) $path
} -match glob -result "signoff sim failing failed in */build/tests/variants/failing:\
    sim signoff/sram8t.toml failing --schematic --samples 0\nchild process exited abnormally"

# Values left by an earlier run in the same copy must not pass for this one.
test variants_sim_stale_values {a failed run over the values of an earlier one} -setup {
    set path $env(PATH)
    set env(PATH) $stub:$path
    set stale [file join $scratch stale build signoff sram8t.sim.failing spec]
    file mkdir $stale
    file copy -force [file join $cases least_first.csv] [file join $stale values.csv]
} -body {
    catch {variant_sim [file join $scratch stale] failing {}} message
    string match "signoff sim failing failed in *" $message
} -cleanup {
    set env(PATH) $path
} -result 1

# A run that exits 1 but leaves its values.csv still gives its rows.
test variants_sim_missed_spec {signoff sim exits 1 after writing its values} -setup {
    set path $env(PATH)
    set env(PATH) $stub:$path
    file mkdir [file join $scratch missed]
} -body {
    lindex [variant_sim [file join $scratch missed] missed {}] 3
} -cleanup {
    set env(PATH) $path
} -result {leakage {ss temp=125 vdd=1.2} 1.2e+03}

test variants_sim_no_values {signoff sim exits 0 and writes no values} -setup {
    set path $env(PATH)
    set env(PATH) $stub:$path
    file mkdir [file join $scratch silent]
} -body {
    catch {variant_sim [file join $scratch silent] silent {}} message
    set message
} -cleanup {
    set env(PATH) $path
} -match glob -result {*/build/tests/variants/silent/build/signoff/sram8t.sim.silent/spec/values.csv is missing}

# ------------------------------------------------------------------------------
# Worst values, unequal in both orders
# ------------------------------------------------------------------------------

test variants_least_in_middle {least of three, in the middle} -body {
    variant_worst [rows least_middle] hold_snm least
} -result {367.615 {ff temp=125 vdd=1.08}}

test variants_least_first {least of two, first} -body {
    variant_worst [rows least_first] hold_snm least
} -result {367.615 {ff temp=125 vdd=1.08}}

test variants_greatest_last {greatest of two, last} -body {
    variant_worst [rows least_first] leakage greatest
} -result {1.2e+03 {ss temp=125 vdd=1.2}}

test variants_greatest_first {greatest of two, first} -body {
    variant_worst [lreverse [rows least_first]] leakage greatest
} -result {1.2e+03 {ss temp=125 vdd=1.2}}

test variants_least_last {least of two, last} -body {
    variant_worst [lreverse [rows least_first]] hold_snm least
} -result {367.615 {ff temp=125 vdd=1.08}}

test variants_row_absent {a row with no value} -body {
    catch {variant_worst [rows least_first] write_margin least} message
    set message
} -result {no value of row write_margin}

# ------------------------------------------------------------------------------
# Leading zeros
# ------------------------------------------------------------------------------

test variants_leading_zero_least {010 is ten, not octal eight} -body {
    variant_worst [rows leading_zero] hold_snm least
} -result {9 {tt temp=27 vdd=1.2}}

test variants_leading_zero_greatest {010 is the greater of 010 and 9} -body {
    variant_worst [rows leading_zero] hold_snm greatest
} -result {010 {ff temp=125 vdd=1.08}}

# ------------------------------------------------------------------------------
# Summary lines of signoff sim
# ------------------------------------------------------------------------------

proc summary {name} {
    set channel [open [file join $::cases $name.txt] r]
    set output [read $channel]
    close $channel
    return [variant_summary $output]
}

test variants_summary_conditions {a bench at two conditions and one at none} -body {
    set figures [summary summary]
    list [dict keys $figures] [dict get $figures {hold ff temp=125.0 vdd=1.08 wordline=1}]
} -result {{{hold ff temp=125.0 vdd=1.08} {hold ff temp=125.0 vdd=1.08 wordline=1}\
    {hold_noise ff temp=125.0 vdd=1.08} {write_pulse tt}} {snm_q0 98.471 snm_q1 98.471 snm 98.471}}

test variants_summary_unread_line {a line that is neither a summary nor a row} -body {
    catch {summary summary_unread} message
    set message
} -result {unread line of signoff sim: note: the hold bench ran on one core}

test variants_summary_garbled_figure {a letter in a figure} -body {
    catch {summary summary_garbled} message
    set message
} -match glob -result {unread figure 'snm_q1=3S6.99' in: hold ff *}

test variants_summary_failed_bench {a bench whose post script failed} -body {
    catch {summary summary_failed} message
    set message
} -match glob -result {unread figure 'the post of bench write_pulse exited with 1: *}

test variants_summary_twice {two lines for the same bench and conditions} -body {
    catch {summary summary_twice} message
    set message
} -result {two summary lines for hold ff temp=125.0 vdd=1.08}

cleanupTests
