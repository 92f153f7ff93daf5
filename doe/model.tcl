# ------------------------------------------------------------------------------
# model.tcl : polynomial models, Householder least squares, selection
# ------------------------------------------------------------------------------

namespace eval ::doe {
    variable model_forms {linear linear_interactions quadratic quadratic_interactions}
    # A column whose part outside the earlier columns is below this share of
    # its own length counts as dependent.
    variable rank_tolerance 1e-9
}

# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------

# Terms of equation (1) of the reference paper: the constant, linear terms,
# squares and two-factor interactions, written 1, a, a^2 and a*b.
proc ::doe::model_terms {form kept {others {}}} {
    variable model_forms
    if {$form ni $model_forms} {
        error "model form '$form' is not one of [join $model_forms {, }]"
    }
    foreach name [concat $kept $others] {
        if {[llength [lsearch -all -exact [concat $kept $others] $name]] > 1} {
            error "factor $name is named twice in the model"
        }
    }
    set terms [list 1 {*}$kept {*}$others]
    if {$form in {quadratic quadratic_interactions}} {
        foreach name $kept {
            lappend terms "$name^2"
        }
    }
    if {$form in {linear_interactions quadratic_interactions}} {
        set count [llength $kept]
        for {set first 0} {$first < $count} {incr first} {
            for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
                lappend terms "[lindex $kept $first]*[lindex $kept $second]"
            }
        }
    }
    return $terms
}

# A term as the list of the factor indices it multiplies
proc ::doe::term_indices {term names} {
    if {$term eq "1"} {
        return {}
    }
    if {[regexp {^([a-z][a-z0-9_]*)\^2$} $term -> name]} {
        set parts [list $name $name]
    } else {
        set parts [split $term "*"]
        if {[llength $parts] > 2} {
            error "term '$term' has more than two factors"
        }
    }
    return [lmap part $parts {
        set index [lsearch -exact $names $part]
        if {$index < 0} {
            error "term '$term' names no factor of the plan"
        }
        set index
    }]
}

proc ::doe::design_matrix {terms names points} {
    set products [lmap term $terms {term_indices $term $names}]
    set rows {}
    foreach point $points {
        if {[llength $point] != [llength $names]} {
            error "a point of [llength $point] values for [llength $names] factors"
        }
        lappend rows [lmap indices $products {
            set value 1.0
            foreach index $indices {
                set value [expr {$value * [lindex $point $index]}]
            }
            set value
        }]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Householder QR
# ------------------------------------------------------------------------------

proc ::doe::dot {first second} {
    set sum 0.0
    foreach a $first b $second {
        set sum [expr {$sum + $a * $b}]
    }
    return $sum
}

proc ::doe::reflect {vector beta column start} {
    set head  [lrange $column 0 [expr {$start - 1}]]
    set tail  [lrange $column $start end]
    set scale [expr {2.0 * [dot $vector $tail] / $beta}]
    return [concat $head [lmap v $vector c $tail {expr {$c - $scale * $v}}]]
}

# Solves min |X b - y| and refuses a rank-deficient X, naming the terms.
# Returns a dict of coefficients and the triangular factor R (rows).
proc ::doe::least_squares {rows values terms} {
    variable rank_tolerance
    set runs  [llength $rows]
    set count [llength $terms]
    if {$runs != [llength $values]} {
        error "[llength $values] values for $runs runs"
    }
    if {$runs <= $count} {
        error "a model of $count terms needs more than $count runs, the plan has $runs"
    }
    set columns {}
    for {set term 0} {$term < $count} {incr term} {
        lappend columns [lmap row $rows {lindex $row $term}]
    }
    set lengths   [lmap column $columns {expr {sqrt([dot $column $column])}}]
    set right     $values
    set accepted  {}
    set dependent {}
    for {set term 0} {$term < $count} {incr term} {
        set rank   [llength $accepted]
        set part   [lrange [lindex $columns $term] $rank end]
        set norm   [expr {sqrt([dot $part $part])}]
        set length [lindex $lengths $term]
        if {$length == 0.0 || $norm <= $rank_tolerance * $length} {
            lappend dependent $term
            continue
        }
        set first  [lindex $part 0]
        set alpha  [expr {$first >= 0.0 ? -$norm : $norm}]
        set vector [lreplace $part 0 0 [expr {$first - $alpha}]]
        set beta   [dot $vector $vector]
        for {set later $term} {$later < $count} {incr later} {
            lset columns $later [reflect $vector $beta [lindex $columns $later] $rank]
        }
        set right [reflect $vector $beta $right $rank]
        lappend accepted $term
    }
    if {[llength $dependent] > 0} {
        error [rank_message $columns $terms $accepted $dependent $lengths]
    }
    set triangle {}
    for {set row 0} {$row < $count} {incr row} {
        lappend triangle [lmap column $columns {lindex $column $row}]
    }
    set coefficients [back_substitute $triangle [lrange $right 0 [expr {$count - 1}]]]
    return [dict create coefficients $coefficients triangle $triangle]
}

proc ::doe::back_substitute {triangle right} {
    set count  [llength $right]
    set result [lrepeat $count 0.0]
    for {set row [expr {$count - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set column [expr {$row + 1}]} {$column < $count} {incr column} {
            set sum [expr {$sum - [lindex $triangle $row $column] * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / [lindex $triangle $row $row]}]
    }
    return $result
}

# Names each dependent term and the earlier terms it is a combination of. The
# earlier independent columns already form the top of the triangle, so the
# combination comes from a back substitution over them alone.
proc ::doe::rank_message {columns terms accepted dependent lengths} {
    set parts {}
    foreach term $dependent {
        if {[lindex $lengths $term] == 0.0} {
            lappend parts "[lindex $terms $term] is zero in every run"
            continue
        }
        set earlier [lmap index $accepted {
            if {$index > $term} break
            set index
        }]
        set triangle {}
        set right    {}
        for {set row 0} {$row < [llength $earlier]} {incr row} {
            lappend triangle [lmap index $earlier {lindex $columns $index $row}]
            lappend right [lindex $columns $term $row]
        }
        set named {}
        foreach index $earlier weight [back_substitute $triangle $right] {
            if {abs($weight) > 1e-6} {
                lappend named [lindex $terms $index]
            }
        }
        lappend parts "[lindex $terms $term] is a combination of [join $named {, }]"
    }
    return "rank-deficient design, not fitted: [join $parts {; }]"
}

# ------------------------------------------------------------------------------
# Condition number and leverage
# ------------------------------------------------------------------------------

# Ratio of the largest to the least singular value of X, from a one-sided
# Jacobi rotation of the columns of R, which has the singular values of X.
proc ::doe::condition_number {triangle} {
    set count   [llength $triangle]
    set columns {}
    for {set column 0} {$column < $count} {incr column} {
        lappend columns [lmap row $triangle {lindex $row $column}]
    }
    set converged 0
    for {set sweep 0} {$sweep < 60 && !$converged} {incr sweep} {
        set converged 1
        for {set first 0} {$first < $count - 1} {incr first} {
            for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
                set p [lindex $columns $first]
                set q [lindex $columns $second]
                set a [dot $p $p]
                set b [dot $q $q]
                set c [dot $p $q]
                if {abs($c) <= 1e-15 * sqrt($a * $b)} {
                    continue
                }
                set converged 0
                set zeta    [expr {($b - $a) / (2.0 * $c)}]
                set tangent [expr {($zeta >= 0.0 ? 1.0 : -1.0) / (abs($zeta) + sqrt(1.0 + $zeta * $zeta))}]
                set cosine  [expr {1.0 / sqrt(1.0 + $tangent * $tangent)}]
                set sine    [expr {$cosine * $tangent}]
                lset columns $first  [lmap x $p y $q {expr {$cosine * $x - $sine * $y}}]
                lset columns $second [lmap x $p y $q {expr {$sine * $x + $cosine * $y}}]
            }
        }
    }
    if {!$converged} {
        error "the condition number did not converge in 60 sweeps"
    }
    set values [lsort -real [lmap column $columns {expr {sqrt([dot $column $column])}}]]
    return [expr {[lindex $values end] / [lindex $values 0]}]
}

# Diagonal of the hat matrix, h = |R^-T x|^2 for each row x of X
proc ::doe::leverages {rows triangle} {
    set count [llength $triangle]
    set result {}
    foreach row $rows {
        set solved {}
        for {set index 0} {$index < $count} {incr index} {
            set sum [lindex $row $index]
            for {set inner 0} {$inner < $index} {incr inner} {
                set sum [expr {$sum - [lindex $triangle $inner $index] * [lindex $solved $inner]}]
            }
            lappend solved [expr {$sum / [lindex $triangle $index $index]}]
        }
        lappend result [dot $solved $solved]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

proc ::doe::transform_values {values transform} {
    switch -- $transform {
        none {
            return $values
        }
        log {
            return [lmap value $values {
                if {$value <= 0.0} {
                    error "value $value cannot be fitted on its logarithm"
                }
                expr {log($value)}
            }]
        }
        default {
            error "transform '$transform' is not none or log"
        }
    }
}

proc ::doe::untransform {value transform} {
    if {$transform eq "log"} {
        return [expr {exp($value)}]
    }
    return $value
}

# Fits the terms to the values at the coded points. R2, adjusted R2, Q2 and
# the RMS residual are on the fitted scale; press_in_unit is the PRESS of
# the leave-one-out predictions taken back to the response's own unit.
proc ::doe::fit {names points values terms {transform none}} {
    set fitted   [transform_values $values $transform]
    set rows     [design_matrix $terms $names $points]
    set solution [least_squares $rows $fitted $terms]
    set coefficients [dict get $solution coefficients]
    set triangle     [dict get $solution triangle]

    set runs  [llength $rows]
    set count [llength $terms]
    set mean  [mean $fitted]
    set total 0.0
    foreach value $fitted {
        set total [expr {$total + ($value - $mean) ** 2}]
    }
    if {$total == 0.0} {
        error "the response is the same in every run, so no fit indicator is defined"
    }
    set residuals [lmap row $rows value $fitted {expr {$value - [dot $row $coefficients]}}]
    set squares   [dot $residuals $residuals]

    set press 0.0
    set press_in_unit 0.0
    set point 0
    foreach residual $residuals leverage [leverages $rows $triangle] value $values fitted_value $fitted {
        incr point
        if {1.0 - $leverage <= 1e-12} {
            error "run $point has leverage 1, so PRESS is not defined"
        }
        set left_out [expr {$residual / (1.0 - $leverage)}]
        set press [expr {$press + $left_out ** 2}]
        set predicted [untransform [expr {$fitted_value - $left_out}] $transform]
        set press_in_unit [expr {$press_in_unit + ($value - $predicted) ** 2}]
    }
    return [dict create \
        names         $names \
        terms         $terms \
        transform     $transform \
        coefficients  $coefficients \
        runs          $runs \
        r2            [expr {1.0 - $squares / $total}] \
        adjusted_r2   [expr {1.0 - ($squares / ($runs - $count)) / ($total / ($runs - 1))}] \
        q2            [expr {1.0 - $press / $total}] \
        press         $press \
        press_in_unit $press_in_unit \
        rms           [expr {sqrt($squares / $runs)}] \
        condition     [condition_number $triangle]]
}

proc ::doe::predict {model points} {
    set rows [design_matrix [dict get $model terms] [dict get $model names] $points]
    set coefficients [dict get $model coefficients]
    return [lmap row $rows {
        untransform [dot $row $coefficients] [dict get $model transform]
    }]
}

# ------------------------------------------------------------------------------
# Selection
# ------------------------------------------------------------------------------

# Of the four forms in the kept factors, each with a linear term for every
# other factor, the one with the least PRESS in the response's unit among
# those of at most half as many terms as runs. Ties keep the form listed first.
proc ::doe::select {names points values kept {transform none}} {
    variable model_forms
    foreach name $kept {
        if {$name ni $names} {
            error "kept factor $name is not a factor of the plan"
        }
    }
    set others [lmap name $names {
        if {$name in $kept} continue
        set name
    }]
    set runs       [llength $points]
    set candidates {}
    set best       {}
    foreach form $model_forms {
        set terms [model_terms $form $kept $others]
        set entry [dict create form $form terms [llength $terms]]
        if {2 * [llength $terms] > $runs} {
            dict set entry refused "[llength $terms] terms is more than half of $runs runs"
            lappend candidates $entry
            continue
        }
        if {[catch {fit $names $points $values $terms $transform} model]} {
            dict set entry refused $model
            lappend candidates $entry
            continue
        }
        dict set entry press_in_unit [dict get $model press_in_unit]
        lappend candidates $entry
        if {$best eq "" || [dict get $model press_in_unit] < [dict get $best press_in_unit]} {
            set best [dict merge $model [dict create form $form]]
        }
    }
    if {$best eq ""} {
        error "no model form could be fitted: [join [lmap entry $candidates {
            string cat [dict get $entry form] " (" [dict get $entry refused] ")"
        }] {, }]"
    }
    dict set best candidates $candidates
    return $best
}

# With transform choose, both the plain and the log fit are selected and the
# one with the smaller PRESS in the response's unit is kept.
proc ::doe::choose_model {names points values kept transform} {
    if {$transform ne "choose"} {
        return [select $names $points $values $kept $transform]
    }
    set plain [select $names $points $values $kept none]
    # A value of zero or less has no logarithm, and then the plain fit stands.
    if {[catch {select $names $points $values $kept log} log]} {
        dict set plain press_plain [dict get $plain press_in_unit]
        dict set plain press_log   "not defined ($log)"
        return $plain
    }
    set best  [expr {[dict get $log press_in_unit] < [dict get $plain press_in_unit] ? $log : $plain}]
    dict set best press_plain [dict get $plain press_in_unit]
    dict set best press_log   [dict get $log press_in_unit]
    return $best
}
