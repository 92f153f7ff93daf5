# ------------------------------------------------------------------------------
# worst.tcl : worst-case factor sets in the local sphere
# ------------------------------------------------------------------------------

namespace eval ::doe {
    # Jacobi sweeps and Newton steps are limited by count.
    variable jacobi_sweeps   100
    variable newton_steps    200
    variable halvings        40
    variable secular_steps   200
    # Sigmas of the scan along the worst set's local direction
    variable scan_sigmas     {1 2 3}
}

# ------------------------------------------------------------------------------
# Linear algebra
# ------------------------------------------------------------------------------

proc ::doe::zeros {count} {
    return [lrepeat $count 0.0]
}

proc ::doe::identity {count} {
    set matrix {}
    for {set row 0} {$row < $count} {incr row} {
        lappend matrix [lreplace [zeros $count] $row $row 1.0]
    }
    return $matrix
}

proc ::doe::matrix_vector {matrix vector} {
    return [lmap row $matrix {dot $row $vector}]
}

proc ::doe::norm {vector} {
    return [expr {sqrt([dot $vector $vector])}]
}

proc ::doe::scale {vector factor} {
    return [lmap value $vector {expr {$value * $factor}}]
}

proc ::doe::add {first second} {
    return [lmap a $first b $second {expr {$a + $b}}]
}

# Eigenvalues and eigenvectors (the columns of the second list's rows) of a
# symmetric matrix by cyclic Jacobi rotations
proc ::doe::symmetric_eigen {matrix} {
    variable jacobi_sweeps
    set count [llength $matrix]
    foreach row $matrix {
        if {[llength $row] != $count} {
            error "the matrix is not square"
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            set a [lindex $matrix $i $j]
            set b [lindex $matrix $j $i]
            if {abs($a - $b) > 1e-9 * max(1.0, abs($a), abs($b))} {
                error "the matrix is not symmetric at $i, $j"
            }
        }
    }
    set a $matrix
    set v [identity $count]
    set scale 0.0
    foreach row $a {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set sweep 0} {$sweep < $jacobi_sweeps} {incr sweep} {
        set off 0.0
        for {set p 0} {$p < $count} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $count} {incr q} {
                set off [expr {$off + [lindex $a $p $q] ** 2}]
            }
        }
        if {$off <= (1e-15 * max($scale, 1e-300)) ** 2} {
            set values [lmap index [lsearch -all $a *] {lindex $a $index $index}]
            return [list $values $v]
        }
        for {set p 0} {$p < $count} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $count} {incr q} {
                set apq [lindex $a $p $q]
                if {$apq == 0.0} {
                    continue
                }
                set app [lindex $a $p $p]
                set aqq [lindex $a $q $q]
                set theta [expr {($aqq - $app) / (2.0 * $apq)}]
                set t [expr {($theta >= 0.0 ? 1.0 : -1.0) / (abs($theta) + sqrt($theta * $theta + 1.0))}]
                set c [expr {1.0 / sqrt($t * $t + 1.0)}]
                set s [expr {$t * $c}]
                for {set k 0} {$k < $count} {incr k} {
                    set akp [lindex $a $k $p]
                    set akq [lindex $a $k $q]
                    lset a $k $p [expr {$c * $akp - $s * $akq}]
                    lset a $k $q [expr {$s * $akp + $c * $akq}]
                }
                for {set k 0} {$k < $count} {incr k} {
                    set apk [lindex $a $p $k]
                    set aqk [lindex $a $q $k]
                    lset a $p $k [expr {$c * $apk - $s * $aqk}]
                    lset a $q $k [expr {$s * $apk + $c * $aqk}]
                }
                for {set k 0} {$k < $count} {incr k} {
                    set vkp [lindex $v $k $p]
                    set vkq [lindex $v $k $q]
                    lset v $k $p [expr {$c * $vkp - $s * $vkq}]
                    lset v $k $q [expr {$s * $vkp + $c * $vkq}]
                }
            }
        }
    }
    error "the Jacobi rotations did not converge in $jacobi_sweeps sweeps"
}

proc ::doe::column {matrix index} {
    return [lmap row $matrix {lindex $row $index}]
}

# ------------------------------------------------------------------------------
# Quadratic form of a model
# ------------------------------------------------------------------------------

# Constant, gradient and Hessian at zero of a model on its fitted scale, so
# that f(x) = a + b'x + x'Hx / 2
proc ::doe::model_quadratic {model} {
    foreach key {names terms coefficients transform} {
        if {![dict exists $model $key]} {
            error "the model has no $key"
        }
    }
    set names [dict get $model names]
    set terms [dict get $model terms]
    if {[llength $terms] != [llength [dict get $model coefficients]]} {
        error "the model has [llength $terms] terms and [llength [dict get $model coefficients]] coefficients"
    }
    set count [llength $names]
    set constant 0.0
    set gradient [zeros $count]
    set hessian  [lrepeat $count [zeros $count]]
    foreach term $terms coefficient [dict get $model coefficients] {
        if {![string is double -strict $coefficient]} {
            error "term '$term' has the coefficient '$coefficient', which is no number"
        }
        set indices [term_indices $term $names]
        switch [llength $indices] {
            0 {
                set constant [expr {$constant + $coefficient}]
            }
            1 {
                set i [lindex $indices 0]
                lset gradient $i [expr {[lindex $gradient $i] + $coefficient}]
            }
            2 {
                lassign $indices i j
                if {$i == $j} {
                    lset hessian $i $i [expr {[lindex $hessian $i $i] + 2.0 * $coefficient}]
                } else {
                    lset hessian $i $j [expr {[lindex $hessian $i $j] + $coefficient}]
                    lset hessian $j $i [expr {[lindex $hessian $j $i] + $coefficient}]
                }
            }
        }
    }
    return [dict create constant $constant gradient $gradient hessian $hessian]
}

proc ::doe::quadratic_value {form point} {
    set gradient [dict get $form gradient]
    set hessian  [dict get $form hessian]
    return [expr {[dict get $form constant] + [dot $gradient $point]
        + 0.5 * [dot $point [matrix_vector $hessian $point]]}]
}

proc ::doe::quadratic_gradient {form point} {
    return [add [dict get $form gradient] [matrix_vector [dict get $form hessian] $point]]
}

# ------------------------------------------------------------------------------
# Trust-region subproblem
# ------------------------------------------------------------------------------

# The point -sum gamma_i / (lambda_i + mu) v_i of the eigenbasis, leaving
# out the indices given
proc ::doe::eigen_step {values gammas vectors mu {skip {}}} {
    set point [zeros [llength $gammas]]
    set index 0
    foreach value $values gamma $gammas {
        if {$index ni $skip} {
            set point [add $point [scale [column $vectors $index] [expr {-$gamma / ($value + $mu)}]]]
        }
        incr index
    }
    return $point
}

# The least of g'c + c'Hc / 2 over |c| <= radius, exactly, from the
# eigenvalues of H, the hard case included. Returns the point, its value and
# the case that gave it. A caller that solves many problems with one Hessian
# passes its eigenvalues and eigenvectors.
proc ::doe::trust_region {gradient hessian radius {eigen {}}} {
    variable secular_steps
    set count [llength $gradient]
    if {[llength $eigen] == 2} {
        lassign $eigen values vectors
    } else {
        lassign [symmetric_eigen $hessian] values vectors
    }
    set gammas {}
    for {set index 0} {$index < $count} {incr index} {
        lappend gammas [dot [column $vectors $index] $gradient]
    }
    set least  [tcl::mathfunc::min {*}$values]
    set spread [expr {max(1.0, [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]])}]
    set tolerance [expr {1e-10 * $spread}]
    set gradient_norm [norm $gradient]
    set value_of {{gradient hessian point} {
        expr {[::doe::dot $gradient $point] + 0.5 * [::doe::dot $point [::doe::matrix_vector $hessian $point]]}
    }}

    # Interior minimum of a positive definite part
    if {$least > $tolerance} {
        set point [eigen_step $values $gammas $vectors 0.0]
        if {[norm $point] <= $radius} {
            return [list $point [apply $value_of $gradient $hessian $point] interior]
        }
    }

    # The eigenvectors of the least eigenvalue, and whether g has any part
    # along them
    set lowest {}
    set touches 0
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $values $index] - $least <= $tolerance} {
            lappend lowest $index
            if {abs([lindex $gammas $index]) > 1e-12 * max(1.0, $gradient_norm)} {
                set touches 1
            }
        }
    }
    set floor [expr {max(0.0, -$least)}]
    if {!$touches && $least <= $tolerance} {
        set partial [eigen_step $values $gammas $vectors $floor $lowest]
        set length [norm $partial]
        if {$length <= $radius} {
            if {$least >= -$tolerance} {
                # A flat direction that g misses: the least-norm point is a minimum.
                return [list $partial [apply $value_of $gradient $hessian $partial] \
                    [expr {$length == 0.0 ? "zero" : "interior"}]]
            }
            # Hard case: a step along the least eigenvector fills the sphere.
            set tau [expr {sqrt(max(0.0, $radius * $radius - $length * $length))}]
            set point [add $partial [scale [column $vectors [lindex $lowest 0]] $tau]]
            return [list $point [apply $value_of $gradient $hessian $point] hard]
        }
    }

    # On the sphere: |c(mu)| = radius for one mu above the floor, by bisection
    set low  $floor
    set high [expr {$floor + $gradient_norm / $radius + $spread}]
    for {set step 0} {$step < $secular_steps} {incr step} {
        set mu [expr {0.5 * ($low + $high)}]
        if {$mu <= $low || $mu >= $high} {
            break
        }
        set squares 0.0
        foreach value $values gamma $gammas {
            set squares [expr {$squares + ($gamma / ($value + $mu)) ** 2}]
        }
        if {sqrt($squares) > $radius} {
            set low $mu
        } else {
            set high $mu
        }
    }
    set point [eigen_step $values $gammas $vectors $high]
    set point [scale $point [expr {$radius / max([norm $point], 1e-300)}]]
    return [list $point [apply $value_of $gradient $hessian $point] boundary]
}

# ------------------------------------------------------------------------------
# Projected Newton search
# ------------------------------------------------------------------------------

# The point held to its box (the free global factors) and its sphere (the
# local factors)
proc ::doe::project {point box sphere radius} {
    foreach index $box {
        lset point $index [expr {max(-1.0, min(1.0, [lindex $point $index]))}]
    }
    set length [norm [lmap index $sphere {lindex $point $index}]]
    if {$length > $radius} {
        foreach index $sphere {
            lset point $index [expr {[lindex $point $index] * $radius / $length}]
        }
    }
    return $point
}

# Minimises a quadratic form over the free indices from a start, with the
# Newton step of the Hessian shifted to be positive definite and a projected
# gradient step where that step does not descend
proc ::doe::projected_newton {form start box sphere radius} {
    variable newton_steps
    variable halvings
    set free [concat $box $sphere]
    set sub [lmap i $free {lmap j $free {lindex [dict get $form hessian] $i $j}}]
    lassign [symmetric_eigen $sub] values vectors
    set least [tcl::mathfunc::min {*}$values]
    set largest [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
    set shift [expr {max(0.0, -$least) + 1e-8 * max(1.0, $largest)}]
    set point [project $start $box $sphere $radius]
    set value [quadratic_value $form $point]
    for {set step 0} {$step < $newton_steps} {incr step} {
        set gradient [quadratic_gradient $form $point]
        set free_gradient [lmap i $free {lindex $gradient $i}]
        set direction [zeros [llength $free]]
        foreach eigen $values index [lsearch -all $values *] {
            set vector [column $vectors $index]
            set direction [add $direction [scale $vector \
                [expr {-[dot $vector $free_gradient] / ($eigen + $shift)}]]]
        }
        set moved 0
        foreach candidate [list $direction [scale $free_gradient -1.0]] {
            set alpha 1.0
            for {set halving 0} {$halving < $halvings} {incr halving} {
                set trial $point
                foreach i $free d $candidate {
                    lset trial $i [expr {[lindex $point $i] + $alpha * $d}]
                }
                set trial [project $trial $box $sphere $radius]
                set trial_value [quadratic_value $form $trial]
                if {$trial_value < $value - 1e-13 * max(1.0, abs($value))} {
                    set point $trial
                    set value $trial_value
                    set moved 1
                    break
                }
                set alpha [expr {$alpha / 2.0}]
            }
            if {$moved} {
                break
            }
        }
        if {!$moved} {
            break
        }
    }
    return [list $point $value $step]
}

# ------------------------------------------------------------------------------
# Worst case of one model at one corner
# ------------------------------------------------------------------------------

# The least of a model over the supply and temperature box and the local
# sphere, with the process factors at the corner. At each vertex of the box
# the local part is solved exactly, and a projected Newton search starts from
# each vertex's solution.
proc ::doe::worst_case {model base box sphere radius} {
    set form [model_quadratic $model]
    set best {}
    set starts {}
    # Every vertex of the box, -1 or +1 in each of its factors
    set corners {{}}
    foreach index $box {
        set corners [concat {*}[lmap vertex $corners {list [concat $vertex -1.0] [concat $vertex 1.0]}]]
    }
    foreach vertex $corners {
        set point $base
        foreach index $box value $vertex {
            lset point $index $value
        }
        foreach index $sphere {
            lset point $index 0.0
        }
        set gradient [quadratic_gradient $form $point]
        set local_gradient [lmap i $sphere {lindex $gradient $i}]
        set local_hessian [lmap i $sphere {lmap j $sphere {lindex [dict get $form hessian] $i $j}}]
        lassign [trust_region $local_gradient $local_hessian $radius] local local_value kind
        foreach index $sphere value $local {
            lset point $index $value
        }
        set value [quadratic_value $form $point]
        lappend starts [dict create vertex $vertex point $point value $value kind $kind]
        if {$best eq "" || $value < [dict get $best value]} {
            set best [dict create point $point value $value from "vertex [join $vertex { }]" kind $kind]
        }
    }
    foreach start $starts {
        lassign [projected_newton $form [dict get $start point] $box $sphere $radius] point value steps
        if {$value < [dict get $best value] - 1e-12 * max(1.0, abs([dict get $best value]))} {
            set best [dict create point $point value $value \
                from "Newton from vertex [join [dict get $start vertex] { }]" kind [dict get $start kind]]
        }
    }
    dict set best predicted [untransform [dict get $best value] [dict get $model transform]]
    dict set best starts $starts
    return $best
}

# ------------------------------------------------------------------------------
# Search and its ngspice check
# ------------------------------------------------------------------------------

# Indices of the supply and temperature factors, of the local factors, and
# the coded radius of the sphere, with every local factor spanning the same
# sigmas either side of zero
proc ::doe::worst_geometry {study radius} {
    set box    {}
    set sphere {}
    set halves {}
    set index  0
    foreach factor [dict get $study factors] {
        switch [dict get $factor kind] {
            supply - temperature {
                lappend box $index
            }
            local {
                lappend sphere $index
                if {abs([dict get $factor low] + [dict get $factor high]) > 1e-12} {
                    error "local factor [dict get $factor name] is not centred on zero"
                }
                lappend halves [dict get $factor high]
            }
        }
        incr index
    }
    if {[llength $sphere] == 0} {
        error "[dict get $study path]: the study has no local factor to search"
    }
    set half [lindex $halves 0]
    foreach value $halves {
        if {abs($value - $half) > 1e-12} {
            error "the local factors span unequal ranges, so no sphere holds them"
        }
    }
    return [list $box $sphere [expr {double($radius) / $half}] $half]
}

# The coded point with the process factors at a corner and the others at zero
proc ::doe::corner_base {study corner} {
    lassign [dict get $::doe::corner_positions $corner] nproc pproc
    set base {}
    foreach factor [dict get $study factors] {
        switch [dict get $factor name] {
            nproc   { lappend base [code $factor $nproc] }
            pproc   { lappend base [code $factor $pproc] }
            default { lappend base 0.0 }
        }
    }
    return $base
}

# The worst set and its local part at each of the scan's sigmas along its
# direction
proc ::doe::scan_points {point sphere half} {
    variable scan_sigmas
    set local [lmap index $sphere {lindex $point $index}]
    set length [norm $local]
    if {!($length > 0.0)} {
        error "the worst set's local direction is zero, so it cannot be scanned"
    }
    set points [list $point]
    foreach sigma $scan_sigmas {
        set scanned $point
        foreach index $sphere value $local {
            lset scanned $index [expr {$value / $length * $sigma / $half}]
        }
        lappend points $scanned
    }
    return $points
}

proc ::doe::worst_run {study root workers fitted runs} {
    variable scan_sigmas
    set settings [dict get $study worstcase]
    lassign [worst_geometry $study [dict get $settings radius]] box sphere radius half
    set rows [spec_rows [file join $root [dict get $study cell benches]] $root]
    set results [dict create]
    dict for {figure worst} [dict get $study worsts] {
        set sides [figure_sides $study $figure]
        lassign [row_limit $rows [dict get $worst row]] sense limit unit
        if {$sense ne "min"} {
            error "row [dict get $worst row] holds its figure from above, and the search looks for the least"
        }
        foreach corner [dict get $settings corners] {
            set entry [dict create figure $figure corner $corner row [dict get $worst row] \
                limit $limit unit $unit sides [dict create]]
            set rejected {}
            foreach side $sides {
                set model [dict get $fitted models $side]
                if {![dict get $model heldout accepted]} {
                    lappend rejected $side
                    continue
                }
                set found [worst_case $model [corner_base $study $corner] $box $sphere $radius]
                set points [scan_points [dict get $found point] $sphere $half]
                set plan worst_${side}_$corner
                set derived [figure_study $study $sides $plan [dict create kind coded points $points]]
                set table [analysis_table $derived $root $plan $workers $runs]
                set predicted [predict $model $points]
                set simulated [lmap index [lsearch -all $points *] {lindex [dict get $table values $side] $index}]
                set figures [figure_runs $derived $table $sides]
                set local [lmap index $sphere {expr {[lindex [dict get $found point] $index] * $half}}]
                set offsets [lrange [lsort -real -decreasing -index 1 [lmap index $sphere value $local {
                    list [dict get [lindex [dict get $study factors] $index] name] [expr {abs($value)}] $value
                }]] 0 2]
                set conditions [dict create vdd "" temp ""]
                foreach index $box {
                    set factor [lindex [dict get $study factors] $index]
                    dict set conditions [expr {[dict get $factor kind] eq "supply" ? "vdd" : "temp"}] \
                        [decode $factor [lindex [dict get $found point] $index]]
                }
                set phrases {}
                set value [lindex $simulated 0]
                if {[lindex $figures 0] eq ""} {
                    lappend phrases "the flag is lost at the worst set"
                } else {
                    if {$value < $limit} {
                        lappend phrases [format "simulated %.4g" $value]
                    }
                    if {abs([lindex $predicted 0] - $value) > [dict get $model heldout largest]} {
                        lappend phrases [format "predicted %.4g against simulated %.4g" \
                            [lindex $predicted 0] $value]
                    }
                }
                dict set entry sides $side [dict create found $found points $points \
                    predicted $predicted simulated $simulated figures $figures \
                    rms [dict get $model heldout rms] largest [dict get $model heldout largest] \
                    norm [norm $local] offsets $offsets \
                    vdd [dict get $conditions vdd] temp [dict get $conditions temp] phrases $phrases]
            }
            set phrases {}
            if {[llength $rejected] > 0} {
                lappend phrases "[join $rejected { and }] [expr {[llength $rejected] > 1 ? "are" : "is"}] rejected"
            } elseif {[llength $sides] > 1} {
                set lower ""
                dict for {side found} [dict get $entry sides] {
                    if {$lower eq "" || [dict get $found found predicted] < [dict get $entry sides $lower found predicted]} {
                        set lower $side
                    }
                }
                set value [lindex [dict get $entry sides $lower figures] 0]
                dict set entry smaller [dict create side $lower \
                    predicted [dict get $entry sides $lower found predicted] simulated $value]
                if {$value eq ""} {
                    lappend phrases "the flag is lost at the worst set"
                } elseif {$value < $limit} {
                    lappend phrases [format "simulated %.4g" $value]
                }
            }
            dict set entry rejected $rejected
            dict set entry phrases $phrases
            dict set results $figure:$corner $entry
        }
    }
    return $results
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc ::doe::worst_report {result number} {
    variable scan_sigmas
    set study    [dict get $result study]
    set settings [dict get $study worstcase]
    set lines [list "## $number. Worst-case factor sets" ""]
    lappend lines [format "For each figure and each corner the search finds the supply,\
        temperature and local factors within a sphere of %g sigma that minimise each side's\
        model. At each vertex of the supply and temperature box it solves the local part\
        exactly from the eigenvalues of its Hessian, the hard case included, and a projected\
        Newton search over supply, temperature and the local factors starts from each\
        vertex's solution. Each set is simulated through the figure's bench, and so is its\
        local part at %s sigma along its direction with the same supply and temperature. A\
        difference is given in the model's RMS held-out errors." [dict get $settings radius] \
        [join $scan_sigmas {, }]] ""
    lappend lines "| side | corner | vdd | temp | local norm | largest offsets | predicted |\
        simulated | difference | scan predicted | scan simulated | verdict |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|"
    dict for {name entry} [dict get $result worsts] {
        set corner [dict get $entry corner]
        foreach side [dict get $entry rejected] {
            lappend lines "| $side | $corner | | | | | | | | | | not searched, $side is rejected |"
        }
        dict for {side found} [dict get $entry sides] {
            set predicted [dict get $found predicted]
            set simulated [dict get $found simulated]
            set offsets [join [lmap offset [dict get $found offsets] {
                format "%s %+.2f" [lindex $offset 0] [lindex $offset 2]
            }] ", "]
            set difference [expr {[dict get $found rms] > 0.0
                ? ([lindex $predicted 0] - [lindex $simulated 0]) / [dict get $found rms] : 0.0}]
            # A study without a supply or a temperature factor leaves its column empty.
            set vdd  [dict get $found vdd]
            set temp [dict get $found temp]
            if {$vdd ne ""} {
                set vdd [format %.3f $vdd]
            }
            if {$temp ne ""} {
                set temp [format %.1f $temp]
            }
            lappend lines [format "| %s | %s | %s | %s | %.2f sigma | %s | %.4g | %.4g | %+.2f RMS |\
                %s | %s | %s |" $side $corner $vdd $temp \
                [dict get $found norm] $offsets [lindex $predicted 0] [lindex $simulated 0] $difference \
                [join [lmap value [lrange $predicted 1 end] {format %.4g $value}] " / "] \
                [join [lmap value [lrange $simulated 1 end] {format %.4g $value}] " / "] \
                [expr {[llength [dict get $found phrases]] ? "miss, [join [dict get $found phrases] {, }]" : "met"}]]
        }
    }
    lappend lines ""
    set smaller [dict filter [dict get $result worsts] script {name entry} {
        expr {[dict exists $entry smaller] || [llength [dict get $entry rejected]] > 0}
    }]
    if {[dict size $smaller] > 0} {
        lappend lines "The smaller side of each two-sided figure is below, at the set of the side\
            whose worst case the models predict lower, simulated on both sides." "" \
            "| figure | corner | side | predicted | simulated | limit | verdict |" "|---|---|---|---|---|---|---|"
        dict for {name entry} $smaller {
            if {![dict exists $entry smaller]} {
                lappend lines [format "| %s | %s | | | | %g | not formed, %s |" [dict get $entry figure] \
                    [dict get $entry corner] [dict get $entry limit] [join [dict get $entry phrases] {, }]]
                continue
            }
            set pick [dict get $entry smaller]
            lappend lines [format "| %s | %s | %s | %.4g | %s | %g | %s |" [dict get $entry figure] \
                [dict get $entry corner] [dict get $pick side] [dict get $pick predicted] \
                [expr {[dict get $pick simulated] eq "" ? "lost" : [format %.4g [dict get $pick simulated]]}] \
                [dict get $entry limit] \
                [expr {[llength [dict get $entry phrases]] ? "miss, [join [dict get $entry phrases] {, }]" : "met"}]]
        }
        lappend lines ""
    }
    return $lines
}
