# ------------------------------------------------------------------------------
# fitting.tcl : fit and held-out check of a study's responses
# ------------------------------------------------------------------------------

namespace eval ::doe {
    # Held-out errors listed in the report for each model
    variable largest_listed 3
}

# ------------------------------------------------------------------------------
# Points of a response
# ------------------------------------------------------------------------------

# The values of a response at the given points, on its logarithm for a log
# response, each error naming the point's file and line
proc ::doe::response_values {study table response indices} {
    set values  [dict get $table values $response]
    set sources [dict get $table sources]
    if {[dict get $study responses $response transform] ne "log"} {
        return [pick $values $indices]
    }
    return [lmap index $indices {
        set value [lindex $values $index]
        if {!($value > 0.0)} {
            error "[lindex $sources $index], column $response: $value has no logarithm"
        }
        expr {log($value)}
    }]
}

# Runs a step on a table and names the table in any error
proc ::doe::about_table {table subject script} {
    if {[catch {uplevel 1 $script} result]} {
        error "[dict get $table path]: $subject: $result"
    }
    return $result
}

# Indices of the points a response may use: where its flag response reads 1
proc ::doe::usable {study table response} {
    set flag    [dict get $study responses $response flag]
    set indices {}
    set index   0
    foreach point [dict get $table points] {
        if {$flag eq "" || [lindex [dict get $table values $flag] $index] == 1.0} {
            lappend indices $index
        }
        incr index
    }
    return $indices
}

proc ::doe::pick {items indices} {
    return [lmap index $indices {lindex $items $index}]
}

proc ::doe::fitted_responses {study} {
    return [dict keys [dict filter [dict get $study responses] script {name settings} {
        expr {[dict get $settings role] eq "fitted"}
    }]]
}

# ------------------------------------------------------------------------------
# Fit and held-out check
# ------------------------------------------------------------------------------

# Fit on the runs of a table that a response may use. The spread of the
# held-out rule is taken over the usable runs of the spread table, the
# fitting table itself where none is given.
proc ::doe::fit_response {study response kept table {spread_table ""}} {
    set names  [factor_names [dict get $study factors]]
    set usable [usable $study $table $response]
    set values [pick [dict get $table values $response] $usable]
    # Log values with no logarithm, named by file and line
    response_values $study $table $response $usable
    set model  [about_table $table "response $response" {
        choose_model $names [pick [dict get $table points] $usable] $values $kept \
            [dict get $study responses $response transform]
    }]
    if {$spread_table eq ""} {
        set spread_table $table
    }
    set spread_values [pick [dict get $spread_table values $response] \
        [usable $study $spread_table $response]]
    dict set model spread [about_table $spread_table "response $response" {spread $spread_values}]
    dict set model used [llength $usable]
    return $model
}

# Fit on the runs a response may use, judged on its usable points of each
# held-out group that holds it. Every group is judged by the same rule and a
# miss in any one rejects the model. The first group gives the RMS error.
proc ::doe::fit_and_judge {study response kept fit_table groups {spread_table ""}} {
    variable largest_listed
    set model  [fit_response $study $response $kept $fit_table $spread_table]
    set checks [dict create]
    set errors {}
    dict for {group table} $groups {
        if {![dict exists $table values $response]} {
            continue
        }
        set held      [usable $study $table $response]
        set points    [pick [dict get $table points] $held]
        set simulated [pick [dict get $table values $response] $held]
        set predicted [predict $model $points]
        set check [about_table $table "response $response" {
            heldout_check $predicted $simulated [dict get $model spread]
        }]
        # The worst point is named by its place in the group's plan.
        dict set check worst_point [expr {[lindex $held [dict get $check worst_point]-1] + 1}]
        dict set check used      [llength $held]
        dict set check predicted $predicted
        dict set check simulated $simulated
        dict set check indices   $held
        dict set checks $group $check
        foreach index $held point $points a $predicted b $simulated {
            lappend errors [dict create group $group point [expr {$index + 1}] coded $point \
                error [expr {abs($a - $b)}] share [expr {abs($a - $b) / [dict get $model spread]}]]
        }
    }
    if {[dict size $checks] == 0} {
        error "no held-out group holds response $response"
    }
    set first [lindex [dict values $checks] 0]
    dict set model heldout [combine_checks $checks]
    dict set model groups $checks
    dict set model largest_errors [lrange [lsort -command ::doe::larger_error $errors] \
        0 [expr {$largest_listed - 1}]]
    dict set model heldout_used      [dict get $first used]
    dict set model heldout_predicted [dict get $first predicted]
    dict set model heldout_simulated [dict get $first simulated]
    dict set model heldout_indices   [dict get $first indices]
    return $model
}

# Larger error first; equal errors keep their order
proc ::doe::larger_error {first second} {
    set a [dict get $first error]
    set b [dict get $second error]
    return [expr {$a > $b ? -1 : ($a < $b ? 1 : 0)}]
}

# The judgement of every group together: accepted when each group accepts,
# the largest error of all, and the RMS error of the first group
proc ::doe::combine_checks {checks} {
    set accepted 1
    set largest  -1.0
    set worst    ""
    dict for {group check} $checks {
        if {![dict get $check accepted]} {
            set accepted 0
        }
        if {[dict get $check largest] > $largest} {
            set largest [dict get $check largest]
            set worst   $group
        }
    }
    set first [lindex [dict values $checks] 0]
    set worst_check [dict get $checks $worst]
    return [dict create accepted $accepted largest $largest \
        largest_share [dict get $worst_check largest_share] \
        worst_point [dict get $worst_check worst_point] worst_group $worst \
        rms [dict get $first rms] rms_share [dict get $first rms_share]]
}

# ------------------------------------------------------------------------------
# Two-sided figures
# ------------------------------------------------------------------------------

# The smaller of the two side models against the smaller simulated side at
# each point of every held-out group that judged both. The spread is taken
# over the hypercube runs of the side with more added points.
proc ::doe::judge_sides {study models spread_tables} {
    set figures [dict create]
    dict for {figure pair} [dict get $study sides] {
        lassign $pair first second
        set one   [dict get $models $first]
        set two   [dict get $models $second]
        set table [lindex $spread_tables [expr {max([dict get $one rounds], [dict get $two rounds])}]]
        if {[usable $study $table $first] ne [usable $study $table $second]} {
            dict set figures $figure [dict create skipped "its two sides use different points"]
            continue
        }
        set used [usable $study $table $first]
        set both [smaller_of [pick [dict get $table values $first] $used] \
                             [pick [dict get $table values $second] $used]]
        set spread [about_table $table "figure $figure" {spread $both}]
        set checks [dict create]
        set skipped ""
        dict for {group check} [dict get $one groups] {
            if {![dict exists $two groups $group]} {
                continue
            }
            set other [dict get $two groups $group]
            if {[dict get $check indices] ne [dict get $other indices]} {
                set skipped "its two sides use different points of group $group"
                break
            }
            set judged [heldout_check \
                [smaller_of [dict get $check predicted] [dict get $other predicted]] \
                [smaller_of [dict get $check simulated] [dict get $other simulated]] $spread]
            dict set judged worst_point [expr {[lindex [dict get $check indices] \
                [dict get $judged worst_point]-1] + 1}]
            dict set judged used [dict get $check used]
            dict set checks $group $judged
        }
        if {$skipped ne ""} {
            dict set figures $figure [dict create skipped $skipped]
        } elseif {[dict size $checks] == 0} {
            dict set figures $figure [dict create skipped "no held-out group judged both sides"]
        } else {
            dict set figures $figure [dict merge [combine_checks $checks] [dict create groups $checks]]
        }
    }
    return $figures
}
