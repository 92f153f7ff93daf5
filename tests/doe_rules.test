# ------------------------------------------------------------------------------
# doe_rules.test : held-out acceptance, spread and the smaller of two sides
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require doe

proc verdict {predicted simulated spread} {
    set check [doe::heldout_check $predicted $simulated $spread]
    return [list [dict get $check accepted] [format %.4f [dict get $check largest]] \
        [dict get $check worst_point]]
}

# ------------------------------------------------------------------------------
# Held-out rule, 10 % of the spread
# ------------------------------------------------------------------------------

test heldout_just_inside {an error of 9.9 mV on a 100 mV spread} -body {
    verdict {300.0 250.0 200.0} {300.5 259.9 199.0} 100.0
} -result {1 9.9000 2}

test heldout_at_limit {an error of exactly 10 % is within} -body {
    verdict {0.0 0.0} {0.25 -0.5} 5.0
} -result {1 0.5000 2}

test heldout_just_past {an error of 10.1 mV on a 100 mV spread} -body {
    verdict {300.0 250.0 200.0} {300.5 260.1 199.0} 100.0
} -result {0 10.1000 2}

test heldout_worst_first {the largest error first} -body {
    verdict {1.0 2.0 3.0} {1.8 2.1 3.2} 10.0
} -result {1 0.8000 1}

test heldout_worst_last {the largest error last} -body {
    verdict {1.0 2.0 3.0} {1.2 2.1 3.8} 10.0
} -result {1 0.8000 3}

test heldout_negative_error {an error below the simulated value counts too} -body {
    verdict {1.0 2.0} {1.0 0.5} 10.0
} -result {0 1.5000 2}

test heldout_shares {largest and RMS errors as shares of the spread} -body {
    set check [doe::heldout_check {0.0 0.0} {3.0 4.0} 50.0]
    list [format %.4f [dict get $check rms]] [format %.4f [dict get $check largest_share]] \
         [format %.4f [dict get $check rms_share]]
} -result {3.5355 0.0800 0.0707}

test heldout_lengths {predictions and values of unequal count} -body {
    catch {doe::heldout_check {1.0 2.0} {1.0} 1.0} message
    set message
} -result {2 predictions for 1 held-out values}

test heldout_empty {an empty held-out set} -body {
    catch {doe::heldout_check {} {} 1.0} message
    set message
} -result {the held-out set is empty}

test heldout_zero_spread {a response without spread} -body {
    catch {doe::heldout_check {1.0} {1.0} 0.0} message
    set message
} -result {the spread 0.0 is not above zero, so no held-out error can be judged}

# ------------------------------------------------------------------------------
# Spread
# ------------------------------------------------------------------------------

test spread_rising {greatest last, least first} -body {
    doe::spread {1.0 4.0 9.5}
} -result 8.5

test spread_falling {greatest first, least last} -body {
    doe::spread {9.5 4.0 1.0}
} -result 8.5

test spread_one_value {one value has no spread} -body {
    catch {doe::spread {1.0}} message
    set message
} -result {a spread needs at least two values}

# ------------------------------------------------------------------------------
# Smaller of two sides
# ------------------------------------------------------------------------------

test smaller_both_orders {each side the smaller at one point} -body {
    list [doe::smaller_of {300.0 410.0} {350.0 390.0}] [doe::smaller_of {350.0 390.0} {300.0 410.0}]
} -result {{300.0 390.0} {300.0 390.0}}

test smaller_lengths {sides of unequal count} -body {
    catch {doe::smaller_of {1.0 2.0} {1.0}} message
    set message
} -result {2 values of one side for 1 of the other}

test heldout_all_exact {no error at all names the first point} -body {
    verdict {1.0 2.0 3.0} {1.0 2.0 3.0} 1.0
} -result {1 0.0000 1}

cleanupTests
