# ------------------------------------------------------------------------------
# make_tables.tcl : generated run tables of the fit tests
# ------------------------------------------------------------------------------
# Writes runs.csv, heldout.csv and their garbled copies beside this script.
# The responses are polynomials of the coded factors with unequal
# coefficients, plus a small seeded noise.

set here [file dirname [file normalize [info script]]]
lappend auto_path [file dirname [file dirname [file dirname [file dirname $here]]]]
package require doe
source [file join [file dirname [file dirname $here]] case_files.tcl]

set study   [doe::study_read [file join $here study.tcl]]
set factors [dict get $study factors]
set names   [doe::factor_names $factors]

# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

set models {
    linear       {1 2.5  width 1.25  supply -0.75  temp 0.375  offset -0.1875}
    interaction  {1 -1.5 width 0.8  supply 0.6  temp -0.45  offset 0.3
                  width*supply 0.35  width*temp -0.25  width*offset 0.2
                  supply*temp 0.15  supply*offset -0.12  temp*offset 0.09}
    quadratic    {1 3.0  width -1.1  supply 0.9  temp 0.7  offset -0.5
                  width^2 0.45  supply^2 -0.35  temp^2 0.25  offset^2 -0.15
                  width*supply 0.33  width*temp -0.27  width*offset 0.21
                  supply*temp 0.13  supply*offset -0.11  temp*offset 0.07}
    exponential  {1 -2.0  width 0.9  supply -0.6  temp 1.3  offset 0.2}
}

proc respond {models names point} {
    set values {}
    foreach {response terms} $models {
        set sum 0.0
        foreach {term coefficient} $terms {
            set row [doe::design_matrix [list $term] $names [list $point]]
            set sum [expr {$sum + $coefficient * [lindex $row 0 0]}]
        }
        set noise [expr {0.01 * ([doe::random::uniform] - 0.5)}]
        if {$response eq "exponential"} {
            lappend values [format %.12g [expr {exp($sum + $noise)}]]
        } else {
            lappend values [format %.12g [expr {$sum + $noise}]]
        }
    }
    return $values
}

proc table_rows {study name models names} {
    set points [doe::study_points $study $name]
    set saved  [doe::plan_write [file join [file dirname [dict get $study path]] $name.plan] \
        [dict get $study factors] $points]
    set table  [doe::csv_read $saved]
    file delete $saved
    doe::random::seed [expr {[dict get $study plans $name seed] + 100}]
    set rows {}
    foreach cells [dict get $table rows] {
        set coded [lrange $cells 1 [llength $names]]
        lappend rows [concat $cells [respond $models $names $coded]]
    }
    return [list [concat [dict get $table header] [dict keys $models]] $rows]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

lassign [table_rows $study runs $models $names] header rows
write_table [file join $here runs.csv] $header $rows
lassign [table_rows $study heldout $models $names] heldout_header heldout_rows
write_table [file join $here heldout.csv] $heldout_header $heldout_rows

# Garbled copies, each with one fault at a known line of the file
set quadratic [lsearch -exact $header quadratic]
write_table [file join $here missing_column.csv] \
    [lreplace $header $quadratic $quadratic] \
    [lmap row $rows {lreplace $row $quadratic $quadratic}]
write_table [file join $here non_numeric.csv] $header \
    [lreplace $rows 3 3 [lreplace [lindex $rows 3] $quadratic $quadratic 1.5x]]
write_table [file join $here short_row.csv] $header \
    [lreplace $rows 5 5 [lrange [lindex $rows 5] 0 end-1]]
write_table [file join $here not_finite.csv] $header \
    [lreplace $rows 2 2 [lreplace [lindex $rows 2] $quadratic $quadratic nan]]
set width [lsearch -exact $header width]
write_table [file join $here physical_mismatch.csv] $header \
    [lreplace $rows 4 4 [lreplace [lindex $rows 4] $width $width 0.7]]
write_table [file join $here point_order.csv] $header \
    [lreplace $rows 1 1 [lreplace [lindex $rows 1] 0 0 7]]
set exponential [lsearch -exact $header exponential]
write_table [file join $here negative_log.csv] $header \
    [lreplace $rows 4 4 [lreplace [lindex $rows 4] $exponential $exponential -0.5]]
write_table [file join $here too_few.csv] $header [lrange $rows 0 28]

# A kept column that is 0 at points 3 and 7, where the linear response reads
# a flag value of 0 that no fit may use. The table holds the columns of
# flagged.tcl alone.
set linear [lsearch -exact $header linear]
set flagged {}
set index 0
foreach row $rows {
    incr index
    set lost [expr {$index in {3 7}}]
    lappend flagged [concat [lrange $row 0 $linear-1] [expr {$lost ? 0 : [lindex $row $linear]}] \
        [expr {$lost ? 0 : 1}]]
}
write_table [file join $here flagged.csv] [concat [lrange $header 0 $linear] kept] $flagged

# Held-out tables that cannot judge the fit: one point of the held-out plan,
# and twelve points of the fit table in place of the plan's twelve
write_table [file join $here heldout_one.csv] $heldout_header [lrange $heldout_rows 0 0]
write_table [file join $here heldout_other.csv] $header [lrange $rows 0 11]

# A column the study does not know, and the last line cut inside its last
# number with no line end after it
write_table [file join $here extra_column.csv] [concat $header extra] \
    [lmap row $rows {concat $row 1.0}]
write_table [file join $here cut_line.csv] $header $rows
set channel [open [file join $here cut_line.csv] r]
set text [read $channel]
close $channel
set channel [open [file join $here cut_line.csv] w]
fconfigure $channel -translation lf
puts -nonewline $channel [string range $text 0 end-4]
close $channel

# The fit table behind a byte-order mark, which lands in its first line
set channel [open [file join $here runs.csv] r]
set text [read $channel]
close $channel
set channel [open [file join $here byte_order_mark.csv] w]
fconfigure $channel -translation lf -encoding utf-8
puts -nonewline $channel "\uFEFF$text"
close $channel
