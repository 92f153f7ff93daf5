# ------------------------------------------------------------------------------
# compare.tcl : polynomial and kit Monte Carlo, paired reference, yield
# ------------------------------------------------------------------------------

namespace eval ::doe {
    # Quantiles reported of the polynomial draws, 3 sigma either side
    variable tail_probabilities {0.0013 0.9987}
}

# ------------------------------------------------------------------------------
# Draws and figures
# ------------------------------------------------------------------------------

proc ::doe::local_indices {study} {
    set indices [factor_columns [dict get $study factors] local]
    if {[llength $indices] == 0} {
        error "[dict get $study path]: the study has no local factor to draw"
    }
    return $indices
}

# Sets of unit normals, one value per local factor, in sigma units
proc ::doe::local_sets {count width seed} {
    random::seed $seed
    set values [random::normals [expr {$count * $width}]]
    set sets {}
    for {set start 0} {$start < $count * $width} {incr start $width} {
        lappend sets [lrange $values $start [expr {$start + $width - 1}]]
    }
    return $sets
}

# The point with its local factors at the drawn offsets, coded
proc ::doe::drawn_point {study coded indices offsets} {
    set factors [dict get $study factors]
    foreach index $indices offset $offsets {
        lset coded $index [code [lindex $factors $index] $offset]
    }
    return $coded
}

# The figure of the models, the smaller side at each point
proc ::doe::figure_predictions {models sides points} {
    set result {}
    foreach side $sides {
        set values [predict [dict get $models $side] $points]
        set result [expr {$result eq "" ? $values : [smaller_of $result $values]}]
    }
    return $result
}

# First-order share of the variance of each drawn factor: the share that a
# least-squares fit of the draws on z and z^2 of that factor alone explains,
# which is exact for the quadratic part a model holds in one factor
proc ::doe::variance_shares {sets values} {
    set count   [llength $values]
    set average [mean $values]
    set total   0.0
    foreach value $values {
        set total [expr {$total + ($value - $average) ** 2}]
    }
    set width [llength [lindex $sets 0]]
    set shares {}
    for {set index 0} {$index < $width} {incr index} {
        set z_sum 0.0
        set square_sum 0.0
        foreach set $sets {
            set z [lindex $set $index]
            set z_sum [expr {$z_sum + $z}]
            set square_sum [expr {$square_sum + $z * $z}]
        }
        set z_mean [expr {$z_sum / $count}]
        set square_mean [expr {$square_sum / $count}]
        set suu 0.0
        set suw 0.0
        set sww 0.0
        set suf 0.0
        set swf 0.0
        foreach set $sets value $values {
            set z [lindex $set $index]
            set u [expr {$z - $z_mean}]
            set w [expr {$z * $z - $square_mean}]
            set f [expr {$value - $average}]
            set suu [expr {$suu + $u * $u}]
            set suw [expr {$suw + $u * $w}]
            set sww [expr {$sww + $w * $w}]
            set suf [expr {$suf + $u * $f}]
            set swf [expr {$swf + $w * $f}]
        }
        set determinant [expr {$suu * $sww - $suw * $suw}]
        if {!($total > 0.0) || !($determinant > 0.0)} {
            lappend shares 0.0
            continue
        }
        set first  [expr {($sww * $suf - $suw * $swf) / $determinant}]
        set second [expr {($suu * $swf - $suw * $suf) / $determinant}]
        lappend shares [expr {($first * $suf + $second * $swf) / $total}]
    }
    return $shares
}

# Mean, sigma, tail quantiles and variance shares of the models' figure at
# the point, drawing every local factor as a unit normal
proc ::doe::polynomial_montecarlo {study models sides coded draws seed} {
    variable tail_probabilities
    set indices [local_indices $study]
    set sets    [local_sets $draws [llength $indices] $seed]
    set points  [lmap offsets $sets {drawn_point $study $coded $indices $offsets}]
    set values  [figure_predictions $models $sides $points]
    return [dict create \
        mean      [mean $values] \
        sigma     [sample_sigma $values] \
        quantiles [lmap probability $tail_probabilities {sample_quantile $values $probability}] \
        shares    [variance_shares $sets $values] \
        values    $values \
        draws     $draws]
}

# ------------------------------------------------------------------------------
# Runs of a comparison
# ------------------------------------------------------------------------------

# Mean interval in ngspice sigmas and sigma-ratio interval of the models
# against the paired runs, at the family level
proc ::doe::paired_judge {study models sides points simulated alpha settings} {
    set kept [lmap point $points value $simulated {
        if {$value eq ""} continue
        list $point $value
    }]
    set used [lmap entry $kept {lindex $entry 0}]
    set x    [lmap entry $kept {lindex $entry 1}]
    if {[llength $x] < 4} {
        error "only [llength $x] paired runs keep their flag"
    }
    set y     [figure_predictions $models $sides $used]
    set sigma [sample_sigma $x]
    lassign [difference_interval $x $y $alpha] mean_low mean_high
    lassign [ratio_interval $x $y $alpha] ratio_low ratio_high
    set mean_low  [expr {$mean_low / $sigma}]
    set mean_high [expr {$mean_high / $sigma}]
    set phrases [paired_phrases $mean_low $mean_high $ratio_low $ratio_high $settings]
    return [dict create used [llength $x] sigma $sigma mean_low $mean_low mean_high $mean_high \
        ratio_low $ratio_low ratio_high $ratio_high phrases $phrases \
        simulated $x predicted $y agrees [expr {[llength $phrases] == 0}]]
}

# The misses of a paired judgement, the mean interval in ngspice sigmas
proc ::doe::paired_phrases {mean_low mean_high ratio_low ratio_high settings} {
    set limit [dict get $settings mean]
    lassign [dict get $settings ratio] allowed_low allowed_high
    set phrases {}
    if {$mean_low < -$limit || $mean_high > $limit} {
        lappend phrases [format "mean %.3f to %.3f sigma" $mean_low $mean_high]
    }
    if {$ratio_low < $allowed_low || $ratio_high > $allowed_high} {
        lappend phrases [format "ratio %.3f to %.3f" $ratio_low $ratio_high]
    }
    return $phrases
}

# The polynomial's mean and sigma against the kit's intervals
proc ::doe::compare_judge {kit_mean kit_sigma kit_count poly_mean poly_sigma alpha} {
    lassign [sigma_ratio_bounds $kit_count $alpha] ratio_low ratio_high
    lassign [mean_half_width $kit_count $alpha] half
    set ratio  [expr {$poly_sigma / $kit_sigma}]
    set offset [expr {($poly_mean - $kit_mean) / $kit_sigma}]
    set sigma_agrees [expr {$ratio >= $ratio_low && $ratio <= $ratio_high}]
    set mean_agrees  [expr {abs($offset) <= $half}]
    set phrases {}
    if {!$sigma_agrees} {
        lappend phrases [format "sigma ratio %.3f" $ratio]
    }
    if {!$mean_agrees} {
        lappend phrases [format "mean offset %+.3f sigma" $offset]
    }
    return [dict create ratio $ratio offset $offset ratio_low $ratio_low ratio_high $ratio_high \
        half $half phrases $phrases agrees [expr {$sigma_agrees && $mean_agrees}] \
        sigma_agrees $sigma_agrees mean_agrees $mean_agrees]
}

# Points of a round that varies only the local factors at the point, drawn
# as normal scores
proc ::doe::local_round_points {study coded paired round order} {
    set indices [local_indices $study]
    set rows [latin_hypercube [llength $indices] [dict get $paired added] \
        [expr {[dict get $paired seed] + 100 * $round + $order}] 10 [range [llength $indices]]]
    return [lmap row $rows {
        set setting $coded
        foreach index $indices value $row {
            lset setting $index $value
        }
        set setting
    }]
}

# ------------------------------------------------------------------------------
# Whole comparison
# ------------------------------------------------------------------------------

proc ::doe::compare_run {study root workers fitted runs} {
    set settings [dict get $study montecarlo]
    set paired   [dict get $study paired]
    # Each comparison is two, a mean and a sigma.
    set count    [expr {2 * [dict size [dict get $study compares]]}]
    set alpha    [expr {[dict get $settings family] / $count}]
    set indices  [local_indices $study]
    set rows     [spec_rows [file join $root [dict get $study cell benches]] $root]
    set results  [dict create]
    set order    0
    dict for {name compare} [dict get $study compares] {
        incr order
        set figure [dict get $compare figure]
        set point  [dict get $study points [dict get $compare point]]
        set coded  [dict get $point coded]
        set sides  [compare_check $study $compare]
        set tag    ${figure}_[dict get $compare point]
        set entry  [dict create figure $figure point [dict get $compare point] sides $sides \
            row [dict get $compare row] limit [row_limit $rows [dict get $compare row]]]
        set models [dict create]
        set rejected {}
        foreach side $sides {
            set model [dict get $fitted models $side]
            dict set models $side $model
            if {![dict get $model heldout accepted]} {
                lappend rejected $side
            }
        }

        # Kit Monte Carlo at the point's corner
        set corner [dict get $point corner]
        if {$corner eq ""} {
            set corner tt
        }
        set kit_study [figure_study $study $sides kit_$tag [dict create kind montecarlo \
            runs [dict get $settings runs] seed [dict get $settings first] corner $corner \
            physical [decode_point [dict get $study factors] $coded]]]
        set kit_table [analysis_table $kit_study $root kit_$tag $workers $runs]
        set kit_all   [figure_runs $kit_study $kit_table $sides]
        set kit       [lmap value $kit_all {if {$value eq ""} continue; set value}]
        dict set entry kit [dict create values $kit lost [expr {[llength $kit_all] - [llength $kit]}] \
            mean [mean $kit] sigma [sample_sigma $kit] seeds [list [dict get $settings first] \
            [expr {[dict get $settings first] + [dict get $settings runs] - 1}]] corner $corner]
        lassign [dict get $entry limit] sense limit
        dict set entry yield [yield_bound $kit $limit $sense [dict get $settings cells] $alpha]

        if {[llength $rejected] > 0} {
            dict set entry skipped "[join $rejected { and }] [expr {[llength $rejected] > 1 ? "are" : "is"}] rejected"
            dict set results $name $entry
            continue
        }

        # Paired reference, with rounds of local points where it misses
        set sets   [local_sets [dict get $paired runs] [llength $indices] [dict get $paired seed]]
        set points [lmap offsets $sets {drawn_point $study $coded $indices $offsets}]
        set past   [llength [lmap offsets $sets {
            if {[tcl::mathfunc::max {*}[lmap z $offsets {expr {abs($z)}}]] <= 3.0} continue
            set offsets
        }]]
        set paired_study [figure_study $study $sides paired_$tag [dict create kind paired points $points]]
        set paired_table [analysis_table $paired_study $root paired_$tag $workers $runs]
        set simulated [figure_runs $paired_study $paired_table $sides]
        set judged [paired_judge $study $models $sides $points $simulated $alpha $paired]
        set history [list $judged]
        set round 0
        while {![dict get $judged agrees] && $round < [dict get $paired rounds]} {
            incr round
            set local_plan local_${tag}_$round
            set added [local_round_points $study $coded $paired $round $order]
            set local_study [figure_study $study $sides $local_plan \
                [dict create kind coded points $added]]
            set local_table [analysis_table $local_study $root $local_plan $workers $runs]
            foreach side $sides {
                set model [dict get $models $side]
                set base  [lindex [dict get $fitted fit_tables] [dict get $model rounds]]
                if {[dict exists $model local_table]} {
                    set base [dict get $model local_table]
                }
                set keep [dict keys [dict get $local_study responses]]
                set table [join_tables $base $local_table $keep]
                set refit [fit_and_judge $study $side [dict get $fitted screening $side kept] \
                    $table [dict get $fitted heldout_groups] \
                    [lindex [dict get $fitted spread_tables] [dict get $model rounds]]]
                dict set refit rounds [dict get $model rounds]
                dict set refit local_table $table
                dict set refit local_rounds $round
                dict set models $side $refit
            }
            set judged [paired_judge $study $models $sides $points $simulated $alpha $paired]
            lappend history $judged
        }
        dict set entry paired [dict merge $judged [dict create past $past rounds $round \
            history $history runs [dict get $paired runs]]]
        dict set entry models $models

        # Polynomial Monte Carlo and the two intervals
        set poly [polynomial_montecarlo $study $models $sides $coded \
            [dict get $settings draws] [dict get $settings seed]]
        dict set entry polynomial $poly
        dict set entry comparison [compare_judge [dict get $entry kit mean] \
            [dict get $entry kit sigma] [llength $kit] [dict get $poly mean] [dict get $poly sigma] $alpha]
        dict set results $name $entry
    }
    return [dict create results $results alpha $alpha count $count]
}

# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

# Histogram of the kit runs over the polynomial's density, and the paired
# differences, as SVG drawn by gnuplot
proc ::doe::compare_plots {folder name entry unit} {
    file mkdir $folder
    set kit  [dict get $entry kit values]
    set poly [dict get $entry polynomial values]
    set all  [concat $kit $poly]
    set low  [tcl::mathfunc::min {*}$all]
    set high [tcl::mathfunc::max {*}$all]
    set bins 20
    set width [expr {($high - $low) / $bins}]
    if {!($width > 0.0)} {
        error "$name: the figure does not vary, so no histogram is drawn"
    }
    foreach {label values} [list kit $kit polynomial $poly] {
        set counts [lrepeat $bins 0]
        foreach value $values {
            set bin [expr {min($bins - 1, int(($value - $low) / $width))}]
            lset counts $bin [expr {[lindex $counts $bin] + 1}]
        }
        set lines {}
        for {set bin 0} {$bin < $bins} {incr bin} {
            lappend lines [format "%.6g %.6g" [expr {$low + ($bin + 0.5) * $width}] \
                [expr {[lindex $counts $bin] / ([llength $values] * $width)}]]
        }
        write_text [file join $folder ${name}_$label.dat] "[join $lines \n]\n"
    }
    set differences [lmap x [dict get $entry paired simulated] y [dict get $entry paired predicted] {
        expr {$y - $x}
    }]
    set lines {}
    set index 0
    foreach value $differences {
        incr index
        lappend lines "$index [format %.6g $value]"
    }
    write_text [file join $folder ${name}_paired.dat] "[join $lines \n]\n"
    set script [join [list \
        "set terminal svg size 640,420" \
        "set output '${name}_kit.svg'" \
        "set title '$name: [llength $kit] kit runs over [llength $poly] polynomial draws'" \
        "set xlabel '[dict get $entry figure]$unit'" \
        "set ylabel 'density'" \
        "set style fill transparent solid 0.5" \
        "plot '${name}_kit.dat' using 1:2 with boxes title 'kit Monte Carlo',\
            '${name}_polynomial.dat' using 1:2 with lines linewidth 2 title 'polynomial'" \
        "set output '${name}_paired.svg'" \
        "set title '$name: polynomial minus ngspice at the paired sets'" \
        "set xlabel 'paired set'" \
        "set ylabel 'difference$unit'" \
        "plot '${name}_paired.dat' using 1:2 with impulses linewidth 2 title 'difference', 0 notitle"] "\n"]
    write_text [file join $folder $name.gp] "$script\n"
    set here [pwd]
    cd $folder
    set failed [catch {exec gnuplot $name.gp 2>@1} output]
    cd $here
    if {$failed} {
        error "gnuplot could not draw $name: $output"
    }
    return [list [file join $folder ${name}_kit.svg] [file join $folder ${name}_paired.svg]]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc ::doe::compare_report {result} {
    set study    [dict get $result study]
    set settings [dict get $study montecarlo]
    set paired   [dict get $study paired]
    set compares [dict get $result compares]
    set alpha    [dict get $compares alpha]
    set count    [dict get $compares count]
    set locals   [llength [local_indices $study]]
    set runs     [dict get $settings runs]
    lassign [sigma_ratio_bounds $runs $alpha] ratio_low ratio_high chi_low chi_high
    lassign [mean_half_width $runs $alpha] half t
    set lines [list "## 3. Monte Carlo at the analysis points" ""]
    lappend lines [format "The polynomial Monte Carlo draws each of the %d local factors as an\
        independent unit normal, %d draws under seed %d, with the other factors at the point,\
        and a two-sided figure takes the smaller side of each draw. The kit's Monte Carlo runs\
        %d runs with the kit's mismatch library of the point's corner, seeds %d to %d set in\
        the deck, through the bench of the figure alone." $locals [dict get $settings draws] \
        [dict get $settings seed] $runs [dict get $settings first] \
        [expr {[dict get $settings first] + $runs - 1}]]
    lappend lines "" [format "The %d figures below, each compared on its mean and its sigma,\
        make the %d comparisons named in advance in the study file, each at the level\
        1 - %g/%d. With %d kit runs the polynomial sigma must lie within %.3f to %.3f times\
        the kit sigma (chi-square quantiles %.2f and %.2f, %d degrees of freedom) and the\
        polynomial mean within %.3f kit sigma of the kit mean (t quantile %.3f). These\
        intervals resolve errors of about 25 %% and more." [expr {$count / 2}] $count \
        [dict get $settings family] $count $runs $ratio_low $ratio_high $chi_low $chi_high \
        [expr {$runs - 1}] $half $t] ""
    lappend lines "| comparison | kit runs | kit mean | kit sigma | polynomial mean |\
        polynomial sigma | sigma ratio | mean offset | verdict |" "|---|---|---|---|---|---|---|---|---|"
    dict for {name entry} [dict get $compares results] {
        set kit [dict get $entry kit]
        set used [llength [dict get $kit values]]
        if {[dict exists $entry skipped]} {
            lappend lines [format "| %s | %d | %.4g | %.4g | | | | | not compared, %s |" $name \
                $used [dict get $kit mean] [dict get $kit sigma] [dict get $entry skipped]]
            continue
        }
        set poly [dict get $entry polynomial]
        set comparison [dict get $entry comparison]
        lappend lines [format "| %s | %d | %.4g | %.4g | %.4g | %.4g | %.3f (%.3f to %.3f) |\
            %+.3f sigma (within %.3f) | %s |" $name $used [dict get $kit mean] \
            [dict get $kit sigma] [dict get $poly mean] [dict get $poly sigma] \
            [dict get $comparison ratio] [dict get $comparison ratio_low] \
            [dict get $comparison ratio_high] [dict get $comparison offset] \
            [dict get $comparison half] \
            [expr {[dict get $comparison agrees] ? "agrees" : "miss, [join [dict get $comparison phrases] {, }]"}]]
    }
    lappend lines ""
    set lost [lmap {name entry} [dict get $compares results] {
        if {[dict get $entry kit lost] == 0} continue
        string cat $name " " [dict get $entry kit lost]
    }]
    if {[llength $lost] > 0} {
        lappend lines "Kit runs that lost their flag are left out: [join $lost {, }]." ""
    }

    set compared [dict filter [dict get $compares results] script {name entry} {
        dict exists $entry polynomial
    }]
    lappend lines "### 3.1 Polynomial draws" "" "The tails and the first-order variance shares\
        of the polynomial draws are below. A factor's share is the variance of the figure's\
        expectation given that factor alone, over the figure's variance, taken from a\
        least-squares fit of the draws on that factor's z and z^2." "" \
        "| comparison | mean | sigma | 0.13 % | 99.87 % |" "|---|---|---|---|---|"
    dict for {name entry} $compared {
        set poly [dict get $entry polynomial]
        lassign [dict get $poly quantiles] low high
        lappend lines [format "| %s | %.4g | %.4g | %.4g | %.4g |" $name [dict get $poly mean] \
            [dict get $poly sigma] $low $high]
    }
    lappend lines ""
    if {[dict size $compared] > 0} {
        set names [dict keys $compared]
        lappend lines "The variance shares of each local factor, in per cent, are below." "" \
            "| factor | [join $names { | }] |" "|---[string repeat {|---} [llength $names]]|"
        set index 0
        foreach position [local_indices $study] {
            set factor [dict get [lindex [dict get $study factors] $position] name]
            lappend lines "| $factor | [join [lmap name $names {
                format %.1f [expr {100.0 * [lindex [dict get $compared $name polynomial shares] $index]}]
            }] { | }] |"
            incr index
        }
        lappend lines ""
    }

    lassign [dict get $paired ratio] allowed_low allowed_high
    lappend lines "### 3.2 Paired reference" "" [format "%d sets of %d unit normals drawn under\
        seed %d run as drawn through the generated model copy, and the models predict the\
        figure at the same sets. The interval of the mean difference (t) and of the sigma ratio\
        (Pitman-Morgan) are at the family level. A model misses when the mean interval reaches\
        past %g ngspice sigma either side or the ratio interval outside %g to %g, and then gets\
        a round of %d points that vary only the local factors at the point, up to %d rounds.\
        Sets whose flag is lost are left out." [dict get $paired runs] $locals \
        [dict get $paired seed] [dict get $paired mean] $allowed_low $allowed_high \
        [dict get $paired added] [dict get $paired rounds]] "" \
        "| comparison | pairs | sets past 3 sigma | rounds | mean difference | sigma ratio | verdict |" \
        "|---|---|---|---|---|---|---|"
    dict for {name entry} $compared {
        set judged [dict get $entry paired]
        lappend lines [format "| %s | %d | %d | %d | %.3f to %.3f sigma | %.3f to %.3f | %s |" \
            $name [dict get $judged used] [dict get $judged past] [dict get $judged rounds] \
            [dict get $judged mean_low] [dict get $judged mean_high] [dict get $judged ratio_low] \
            [dict get $judged ratio_high] \
            [expr {[dict get $judged agrees] ? "agrees" : "miss, [join [dict get $judged phrases] {, }]"}]]
    }
    lappend lines ""

    lappend lines "### 3.3 Array yield bound" "" [format "The bound assumes a normal distribution\
        of the figure. It takes the kit mean at its pessimistic end and the kit sigma at its\
        upper end, both at the family level, and gives the probability that one cell and all\
        %d cells of the 8x8 array meet the mismatch row. It is a lower bound under that\
        assumption, not a yield estimate." [dict get $settings cells]] "" \
        "| comparison | row | limit | mean | sigma | margin | one cell | all cells |" \
        "|---|---|---|---|---|---|---|---|"
    dict for {name entry} [dict get $compares results] {
        set bound [dict get $entry yield]
        lassign [dict get $entry limit] sense limit unit
        lappend lines [format "| %s | %s | %s %g %s | %.4g | %.4g | %.2f sigma | %.6f | %.6f |" \
            $name [dict get $entry row] [expr {$sense eq "min" ? "at least" : "at most"}] $limit \
            $unit [dict get $bound mean] [dict get $bound sigma] [dict get $bound margin] \
            [dict get $bound cell] [dict get $bound array]]
    }
    lappend lines ""

    lappend lines "### 3.4 Plots" "" "Each point has the histogram of the kit runs over the\
        polynomial's density and the paired differences, drawn by gnuplot." ""
    set folder "[file normalize [dict get $result report_folder]]/"
    dict for {name paths} [dict get $result plots] {
        set paths [lmap path $paths {
            set path [file normalize $path]
            expr {[string first $folder $path] == 0 ? [string range $path [string length $folder] end] : $path}
        }]
        lassign $paths histogram differences
        lappend lines "- $name: \[histogram\]($histogram), \[paired differences\]($differences)"
    }
    lappend lines ""
    return $lines
}
