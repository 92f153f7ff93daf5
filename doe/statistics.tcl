# ------------------------------------------------------------------------------
# statistics.tcl : distributions, intervals and sample figures
# ------------------------------------------------------------------------------

namespace eval ::doe {
    # Bisection of a quantile stops at this width of its bracket.
    variable quantile_tolerance 1e-12
}

# ------------------------------------------------------------------------------
# Special functions
# ------------------------------------------------------------------------------

# Lanczos approximation, g = 7, nine terms
proc ::doe::log_gamma {x} {
    if {!($x > 0.0)} {
        error "log_gamma of $x, which is not above zero"
    }
    set terms {0.99999999999980993 676.5203681218851 -1259.1392167224028
        771.32342877765313 -176.61502916214059 12.507343278686905
        -0.13857109526572012 9.9843695780195716e-6 1.5056327351493116e-7}
    if {$x < 0.5} {
        set pi [expr {acos(-1.0)}]
        return [expr {log($pi / abs(sin($pi * $x))) - [log_gamma [expr {1.0 - $x}]]}]
    }
    set x [expr {$x - 1.0}]
    set sum [lindex $terms 0]
    for {set index 1} {$index < 9} {incr index} {
        set sum [expr {$sum + [lindex $terms $index] / ($x + $index)}]
    }
    set t [expr {$x + 7.5}]
    return [expr {0.5 * log(2.0 * acos(-1.0)) + ($x + 0.5) * log($t) - $t + log($sum)}]
}

# Regularised lower incomplete gamma P(a, x), by its series below a + 1 and
# its continued fraction above
proc ::doe::gamma_lower {a x} {
    if {$x < 0.0 || !($a > 0.0)} {
        error "gamma_lower($a, $x) is not defined"
    }
    if {$x == 0.0} {
        return 0.0
    }
    set front [expr {$a * log($x) - $x - [log_gamma $a]}]
    if {$x < $a + 1.0} {
        set term [expr {1.0 / $a}]
        set sum  $term
        for {set n 1} {$n < 1000} {incr n} {
            set term [expr {$term * $x / ($a + $n)}]
            set sum  [expr {$sum + $term}]
            if {abs($term) < abs($sum) * 1e-16} {
                return [expr {$sum * exp($front)}]
            }
        }
        error "gamma_lower($a, $x): the series does not converge"
    }
    set tiny 1e-300
    set b [expr {$x + 1.0 - $a}]
    set c [expr {1.0 / $tiny}]
    set d [expr {1.0 / $b}]
    set h $d
    for {set n 1} {$n < 1000} {incr n} {
        set an [expr {-$n * ($n - $a)}]
        set b  [expr {$b + 2.0}]
        set d  [expr {$an * $d + $b}]
        if {abs($d) < $tiny} { set d $tiny }
        set c  [expr {$b + $an / $c}]
        if {abs($c) < $tiny} { set c $tiny }
        set d  [expr {1.0 / $d}]
        set step [expr {$d * $c}]
        set h  [expr {$h * $step}]
        if {abs($step - 1.0) < 1e-16} {
            return [expr {1.0 - exp($front) * $h}]
        }
    }
    error "gamma_lower($a, $x): the continued fraction does not converge"
}

# Regularised incomplete beta I_x(a, b) by its continued fraction
proc ::doe::beta_regularised {a b x} {
    if {$x < 0.0 || $x > 1.0} {
        error "beta_regularised at $x, outside 0 to 1"
    }
    if {$x == 0.0 || $x == 1.0} {
        return $x
    }
    set front [expr {[log_gamma [expr {$a + $b}]] - [log_gamma $a] - [log_gamma $b] \
        + $a * log($x) + $b * log(1.0 - $x)}]
    if {$x > ($a + 1.0) / ($a + $b + 2.0)} {
        return [expr {1.0 - [beta_regularised $b $a [expr {1.0 - $x}]]}]
    }
    set tiny 1e-300
    set c 1.0
    set d [expr {1.0 - ($a + $b) * $x / ($a + 1.0)}]
    if {abs($d) < $tiny} { set d $tiny }
    set d [expr {1.0 / $d}]
    set h $d
    for {set m 1} {$m < 1000} {incr m} {
        set m2 [expr {2 * $m}]
        set an [expr {$m * ($b - $m) * $x / (($a + $m2 - 1.0) * ($a + $m2))}]
        set d [expr {1.0 + $an * $d}]
        if {abs($d) < $tiny} { set d $tiny }
        set c [expr {1.0 + $an / $c}]
        if {abs($c) < $tiny} { set c $tiny }
        set d [expr {1.0 / $d}]
        set h [expr {$h * $d * $c}]
        set an [expr {-($a + $m) * ($a + $b + $m) * $x / (($a + $m2) * ($a + $m2 + 1.0))}]
        set d [expr {1.0 + $an * $d}]
        if {abs($d) < $tiny} { set d $tiny }
        set c [expr {1.0 + $an / $c}]
        if {abs($c) < $tiny} { set c $tiny }
        set d [expr {1.0 / $d}]
        set step [expr {$d * $c}]
        set h [expr {$h * $step}]
        if {abs($step - 1.0) < 1e-16} {
            return [expr {exp($front) * $h / $a}]
        }
    }
    error "beta_regularised($a, $b, $x): the continued fraction does not converge"
}

# ------------------------------------------------------------------------------
# Distributions
# ------------------------------------------------------------------------------

proc ::doe::normal_cdf {x} {
    set half [expr {0.5 * [gamma_lower 0.5 [expr {0.5 * $x * $x}]]}]
    return [expr {$x >= 0.0 ? 0.5 + $half : 0.5 - $half}]
}

proc ::doe::chi_square_cdf {x freedom} {
    if {$x <= 0.0} {
        return 0.0
    }
    return [gamma_lower [expr {0.5 * $freedom}] [expr {0.5 * $x}]]
}

proc ::doe::t_cdf {t freedom} {
    set tail [expr {0.5 * [beta_regularised [expr {0.5 * $freedom}] 0.5 \
        [expr {$freedom / ($freedom + $t * $t)}]]}]
    return [expr {$t >= 0.0 ? 1.0 - $tail : $tail}]
}

# The value where an increasing cdf reaches the probability, by bisection
proc ::doe::quantile_of {cdf probability low high} {
    variable quantile_tolerance
    if {!($probability > 0.0 && $probability < 1.0)} {
        error "probability $probability is not between 0 and 1"
    }
    while {[{*}$cdf $high] < $probability} {
        set high [expr {2.0 * $high}]
    }
    while {[{*}$cdf $low] > $probability} {
        set low [expr {$low < 0.0 ? 2.0 * $low : $low / 2.0 - 1.0}]
    }
    while {$high - $low > $quantile_tolerance * max(1.0, abs($high))} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[{*}$cdf $middle] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc ::doe::normal_quantile {probability} {
    return [quantile_of ::doe::normal_cdf $probability -10.0 10.0]
}

proc ::doe::chi_square_quantile {probability freedom} {
    return [quantile_of [list ::doe::chi_square_cdf_of $freedom] $probability 0.0 [expr {2.0 * $freedom + 10.0}]]
}

proc ::doe::chi_square_cdf_of {freedom x} {
    return [chi_square_cdf $x $freedom]
}

proc ::doe::t_quantile {probability freedom} {
    return [quantile_of [list ::doe::t_cdf_of $freedom] $probability -10.0 10.0]
}

proc ::doe::t_cdf_of {freedom t} {
    return [t_cdf $t $freedom]
}

# ------------------------------------------------------------------------------
# Sample figures
# ------------------------------------------------------------------------------

proc ::doe::mean {values} {
    if {[llength $values] == 0} {
        error "a mean of no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc ::doe::sample_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs at least two values, $count given"
    }
    set average [mean $values]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $average) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

# Linear interpolation between order statistics, position (N - 1) p
proc ::doe::sample_quantile {values probability} {
    set sorted [lsort -real $values]
    set position [expr {([llength $sorted] - 1) * $probability}]
    set below [expr {int(floor($position))}]
    set above [expr {min($below + 1, [llength $sorted] - 1)}]
    set part  [expr {$position - $below}]
    return [expr {(1.0 - $part) * [lindex $sorted $below] + $part * [lindex $sorted $above]}]
}

# ------------------------------------------------------------------------------
# Family intervals
# ------------------------------------------------------------------------------

# Bounds on the ratio of another sigma to a sample sigma of the given count,
# and the half width of the mean in sample sigmas, each at level 1 - alpha
proc ::doe::sigma_ratio_bounds {count alpha} {
    set freedom [expr {$count - 1}]
    set low  [chi_square_quantile [expr {$alpha / 2.0}] $freedom]
    set high [chi_square_quantile [expr {1.0 - $alpha / 2.0}] $freedom]
    return [list [expr {sqrt($freedom / $high)}] [expr {sqrt($freedom / $low)}] $low $high]
}

proc ::doe::mean_half_width {count alpha} {
    set t [t_quantile [expr {1.0 - $alpha / 2.0}] [expr {$count - 1}]]
    return [list [expr {$t / sqrt($count)}] $t]
}

# ------------------------------------------------------------------------------
# Paired reference
# ------------------------------------------------------------------------------

proc ::doe::covariance {first second} {
    set count [llength $first]
    if {$count != [llength $second] || $count < 2} {
        error "a covariance needs two samples of equal length of at least two"
    }
    set a [mean $first]
    set b [mean $second]
    set sum 0.0
    foreach x $first y $second {
        set sum [expr {$sum + ($x - $a) * ($y - $b)}]
    }
    return [expr {$sum / ($count - 1)}]
}

# The t statistic of the correlation of x + c y with x - c y
proc ::doe::pitman_morgan {x y c} {
    set sum  [lmap a $x b $y {expr {$a + $c * $b}}]
    set diff [lmap a $x b $y {expr {$a - $c * $b}}]
    set r [expr {[covariance $sum $diff] / sqrt([covariance $sum $sum] * [covariance $diff $diff])}]
    set count [llength $x]
    return [expr {$r * sqrt($count - 2) / sqrt(1.0 - $r * $r)}]
}

# Interval of sigma(y) / sigma(x) where the Pitman-Morgan test at level
# 1 - alpha keeps sigma(x) = c sigma(y). With w = c^2 the bound is the
# quadratic (1 - k) b^2 w^2 - (2 a b (1 + k) - 4 k s^2) w + (1 - k) a^2 <= 0,
# where a and b are the variances, s the covariance, and k = t^2 / (t^2 + n - 2).
proc ::doe::ratio_interval {x y alpha} {
    set count [llength $x]
    if {$count < 4} {
        error "a Pitman-Morgan interval needs at least four pairs, $count given"
    }
    set t [t_quantile [expr {1.0 - $alpha / 2.0}] [expr {$count - 2}]]
    set k [expr {$t * $t / ($t * $t + $count - 2)}]
    set a [covariance $x $x]
    set b [covariance $y $y]
    set s [covariance $x $y]
    if {!($a > 0.0 && $b > 0.0)} {
        error "a Pitman-Morgan interval needs two samples that vary"
    }
    set qa [expr {(1.0 - $k) * $b * $b}]
    set qb [expr {2.0 * $a * $b * (1.0 + $k) - 4.0 * $k * $s * $s}]
    set qc [expr {(1.0 - $k) * $a * $a}]
    set discriminant [expr {max(0.0, $qb * $qb - 4.0 * $qa * $qc)}]
    set w_low  [expr {($qb - sqrt($discriminant)) / (2.0 * $qa)}]
    set w_high [expr {($qb + sqrt($discriminant)) / (2.0 * $qa)}]
    return [list [expr {1.0 / sqrt($w_high)}] [expr {1.0 / sqrt($w_low)}] $t]
}

# Interval of the mean of y - x
proc ::doe::difference_interval {x y alpha} {
    set differences [lmap a $x b $y {expr {$b - $a}}]
    set count [llength $differences]
    set t [t_quantile [expr {1.0 - $alpha / 2.0}] [expr {$count - 1}]]
    set half [expr {$t * [sample_sigma $differences] / sqrt($count)}]
    set average [mean $differences]
    return [list [expr {$average - $half}] [expr {$average + $half}] $t]
}

# ------------------------------------------------------------------------------
# Yield bound
# ------------------------------------------------------------------------------

# Probability that every one of the cells meets the limit, from the mean at
# its pessimistic end and the sigma at its upper end, under a normal law
proc ::doe::yield_bound {values limit sense cells alpha} {
    set count   [llength $values]
    set average [mean $values]
    set sigma   [sample_sigma $values]
    lassign [mean_half_width $count $alpha] half
    lassign [sigma_ratio_bounds $count $alpha] ratio_low ratio_high
    set sigma_high [expr {$sigma * $ratio_high}]
    if {$sense eq "min"} {
        set mean_low [expr {$average - $half * $sigma}]
        set margin   [expr {($mean_low - $limit) / $sigma_high}]
    } elseif {$sense eq "max"} {
        set mean_low [expr {$average + $half * $sigma}]
        set margin   [expr {($limit - $mean_low) / $sigma_high}]
    } else {
        error "sense '$sense' is not min or max"
    }
    set cell [normal_cdf $margin]
    return [dict create mean $mean_low sigma $sigma_high margin $margin cell $cell \
        array [expr {$cell ** $cells}]]
}
