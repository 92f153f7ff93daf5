# ------------------------------------------------------------------------------
# make_cases.tcl : waveform tables for the pattern tests
# ------------------------------------------------------------------------------

# Every pattern.txt and pattern_reads.txt below this folder is written by this
# script and committed with it. Rerun tclsh tests/cases/pattern/make_cases.tcl
# after a change here instead of editing them.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] case_files.tcl]

# ------------------------------------------------------------------------------
# Synthetic array
# ------------------------------------------------------------------------------

# Two rows of two columns at 1.2 V. Each cycle is 2 ns and starts at 1 ns plus
# twice its index. The signals ramp over 0.05 ns, the read wordline crosses
# half the supply 0.425 ns into a read, and the strobe 1.325 ns into it. A
# sense output that discharges crosses half the supply the read time after the
# wordline, over a ramp of 0.1 ns, and falls back 1.7 ns into the read.
set supply 1.2
set rows    2
set columns 2
set edge    0.05

# Default plan: row 0 holds 0 1 and row 1 holds 1 0, then both are read back,
# so that each read has one bit that discharges its bitline.
proc default_plan {} {
    return {
        {write 0 {0 1}}
        {write 1 {1 0}}
        {read 0}
        {read 1}
    }
}

# Breakpoints of each signal as a dict of name to a list of time and level
proc waveforms {plan options} {
    global supply rows columns edge
    set signals [dict create]
    foreach name [concat vdd strobe \
                      [lmap r {0 1} {string cat we $r}] [lmap r {0 1} {string cat re $r}] \
                      [lmap r {0 1} {string cat rwl $r}] \
                      [lmap c {0 1} {string cat din $c}] [lmap c {0 1} {string cat sense $c}]] {
        dict set signals $name [list 0.0 0.0]
    }
    dict set signals vdd [list 0.0 $supply]
    set stored [dict create]

    set cycle 0
    foreach step $plan {
        set start [expr {1.0 + 2.0 * $cycle}]
        incr cycle
        lassign $step kind row bits
        if {$kind eq "write"} {
            foreach column {0 1} bit $bits {
                set level [expr {$bit * $supply}]
                if {[dict exists $options din_level $cycle]} {
                    set level [dict get $options din_level $cycle]
                }
                ramp signals din$column $start $level
            }
            ramp signals we$row [expr {$start + 0.25}] $supply
            ramp signals we$row [expr {$start + 1.5}] 0.0
            dict set stored $row $bits
            continue
        }

        set enable_rise 0.3
        ramp signals re$row [expr {$start + $enable_rise}] $supply
        ramp signals re$row [expr {$start + 1.5}] 0.0
        if {!([dict exists $options no_wordline] && [dict get $options no_wordline] == $cycle)} {
            ramp signals rwl$row [expr {$start + 0.4}] $supply
            ramp signals rwl$row [expr {$start + 1.6}] 0.0
        }
        set strobe 1.3
        if {[dict exists $options strobe $cycle]} {
            set strobe [dict get $options strobe $cycle]
        }
        ramp signals strobe [expr {$start + $strobe}] $supply
        ramp signals strobe [expr {$start + 1.6}] 0.0
        if {[dict exists $options second_enable $cycle]} {
            set other [expr {1 - $row}]
            ramp signals re$other [expr {$start + 0.3}] $supply
            ramp signals re$other [expr {$start + 1.5}] 0.0
        }

        # A row never written reads as ones.
        set bits {1 1}
        if {[dict exists $stored $row]} {
            set bits [dict get $stored $row]
        }
        foreach column {0 1} bit $bits {
            set key [list $cycle $column]
            if {[dict exists $options flip $key]} {
                set bit [expr {1 - $bit}]
            }
            if {$bit == 1} {
                # A read 1 keeps its sense output low, or at a set level.
                if {[dict exists $options droop $key]} {
                    ramp signals sense$column [expr {$start + 0.6}] [dict get $options droop $key]
                    ramp signals sense$column [expr {$start + 1.7}] 0.0
                }
                continue
            }
            set delay 0.2
            if {[dict exists $options delay $key]} {
                set delay [dict get $options delay $key]
            }
            set high $supply
            if {[dict exists $options high $key]} {
                set high [dict get $options high $key]
            }
            # The ramp is 0.1 ns wide and centred on the crossing.
            set crossing [expr {$start + 0.425 + $delay}]
            ramp signals sense$column [expr {$crossing - 0.05}] $high 0.1
            if {!([dict exists $options kept_high $key])} {
                ramp signals sense$column [expr {$start + 1.7}] 0.0
            }
        }
    }
    return $signals
}

# Appends a ramp to a level from the given time, by default over one edge
proc ramp {variable name time level {width ""}} {
    upvar 1 $variable signals
    if {$width eq ""} {
        set width $::edge
    }
    set points [dict get $signals $name]
    set last   [lindex $points end]
    dict set signals $name [concat $points [list $time $last [expr {$time + $width}] $level]]
}

proc level {points time} {
    set previous_time  [lindex $points 0]
    set previous_level [lindex $points 1]
    foreach {t v} $points {
        if {$t >= $time} {
            if {$t == $previous_time} {
                return $v
            }
            return [expr {$previous_level + ($v - $previous_level) * ($time - $previous_time) \
                              / ($t - $previous_time)}]
        }
        set previous_time  $t
        set previous_level $v
    }
    return $previous_level
}

# A wrdata table on the union of all breakpoints, so that linear interpolation
# of the table gives each signal exactly
proc table {signals finish} {
    set times [list 0.0 $finish]
    dict for {name points} $signals {
        foreach {time level} $points {
            lappend times $time
        }
    }
    set times [lsort -real -unique $times]
    set names [dict keys $signals]
    set lines [list [join [concat time [lmap name $names {string cat v( $name )}]] " "]]
    foreach time $times {
        set fields [list [format %.8e [expr {$time * 1e-9}]]]
        foreach name $names {
            lappend fields [format %.8e [level [dict get $signals $name] $time]]
        }
        lappend lines [join $fields " "]
    }
    return $lines
}

proc reads_lines {count} {
    return [list [format "reads = %.6e" $count]]
}

proc plain_case {name {options {}} {plan ""}} {
    if {$plan eq ""} {
        set plan [default_plan]
    }
    set reads 0
    foreach step $plan {
        if {[lindex $step 0] eq "read"} {
            incr reads
        }
    }
    set lines [table [waveforms $plan $options] [expr {1.0 + 2.0 * [llength $plan] + 1.0}]]
    write_case $::here $name pattern.txt $lines
    write_case $::here $name pattern_reads.txt [reads_lines $reads]
    return $lines
}

# ------------------------------------------------------------------------------
# Outcomes
# ------------------------------------------------------------------------------

# Reads are cycles 3 and 4, and each has one bit that discharges: column 0 of
# row 0 and column 1 of row 1.
set clean [plain_case clean]
plain_case slower_first  {delay {{3 0} 0.3}}
plain_case slower_second {delay {{4 1} 0.3}}
plain_case flipped_one   {flip {{4 0} 1}}
plain_case flipped_zero  {flip {{3 0} 1}}
plain_case no_wordline   {no_wordline 4}

# The strobe 1.325 ns into a read comes before a sense output that crosses
# 1.0 ns after the wordline, and in the middle of one that crosses 0.9 ns
# after it.
plain_case strobe_before {delay {{3 0} 1.0}}
plain_case strobe_within {delay {{3 0} 0.9}}

# A sense output that stays high from one read to the next, where both read 0
plain_case not_precharged {kept_high {{3 0} 1}} {
    {write 0 {0 1}}
    {write 1 {0 0}}
    {read 0}
    {read 1}
}
# A sense output crossing 0.03 ns before the wordline, after its read began
plain_case sense_early   {delay {{3 0} -0.03}}
plain_case all_ones      {} {
    {write 0 {1 1}}
    {write 1 {1 1}}
    {read 0}
    {read 1}
}

# Settled within 10 % of a rail, 0.12 V and 1.08 V at 1.2 V, each case 0.1 mV
# from it
plain_case low_inside    {droop {{3 1} 0.1199}}
plain_case low_outside   {droop {{3 1} 0.1201}}
plain_case high_inside   {high {{3 0} 1.0801}}
plain_case high_outside  {high {{3 0} 1.0799}}

# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

plain_case two_enables   {second_enable {4 1}}
plain_case data_between  {din_level {2 0.6}}
plain_case read_unwritten {} {
    {write 0 {0 1}}
    {read 0}
    {read 1}
}

proc edited_case {name lines {reads 2}} {
    write_case $::here $name pattern.txt $lines
    write_case $::here $name pattern_reads.txt [reads_lines $reads]
}

set header [lindex $clean 0]
set body   [lrange $clean 1 end]

edited_case reads_short     $clean 3
edited_case empty           {}
edited_case header_only     [list $header]
edited_case no_time         [concat [list [string map {time t} $header]] $body]
edited_case twice_named     [concat [list [string map {v(sense1) v(sense0)} $header]] $body]
edited_case garbled         [lreplace $clean 5 5 [string map {e-09 O-09} [lindex $clean 5]]]
edited_case not_finite      [lreplace $clean 5 5 [regsub {\S+$} [lindex $clean 5] nan]]
edited_case short_line      [lreplace $clean 5 5 [regsub {\s+\S+$} [lindex $clean 5] ""]]
edited_case time_back       [lreplace $clean 5 6 [lindex $clean 6] [lindex $clean 5]]
edited_case zero_supply     [concat [list $header] \
                                 [lmap line $body {lreplace $line 1 1 0.00000000e+00}]]

# Columns dropped from the header and from every line
proc without {lines column} {
    set index [lsearch -exact [lindex $lines 0] $column]
    return [lmap line $lines {join [lreplace [split $line " "] $index $index] " "}]
}
edited_case no_sense1       [without $clean v(sense1)]
edited_case no_rwl1         [without $clean v(rwl1)]
edited_case no_strobe       [without $clean v(strobe)]
edited_case no_enables      [without [without $clean v(we0)] v(we1)]

write_case $here no_reads_file pattern.txt $clean
write_case $here reads_fraction pattern.txt $clean
write_case $here reads_fraction pattern_reads.txt {{reads = 2.500000e+00}}
