# ------------------------------------------------------------------------------
# variants.test : rows and worst values read from signoff sim results
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases variants]
source [file join $root benches variants.tcl]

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

test variants_no_header {a file without the header} -body {
    catch {rows no_header} message
    set message
} -match glob -result {*/no_header.csv does not start with the header of spec/values.csv}

test variants_missing_file {a results file that does not exist} -body {
    catch {rows absent} message
    set message
} -match glob -result {*/absent.csv is missing}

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

cleanupTests
