# ------------------------------------------------------------------------------
# pattern.tcl : read-back errors and read time of the array
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] curves.tcl]

# A sense output within 10 % of a rail is settled. The read driver conducts
# when q is 0, so a sense output near VDD reads 0 and one near ground reads 1.
set settled 0.1

lassign [input_paths {pattern.txt pattern_reads.txt} "no waveform table is given"] \
    table_path reads_path

# ------------------------------------------------------------------------------
# Waveform table
# ------------------------------------------------------------------------------

# Columns of a wrdata table with a single time scale and a header of vector
# names, as a dict of lists
proc read_table {path} {
    set lines  [read_lines $path]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "time"} {
        fail "$path line 1: the header does not start with time"
    }
    set names {}
    foreach field $header {
        if {[regexp {^v\((\w+)\)$} $field -> name]} {
            set field $name
        }
        if {$field in $names} {
            fail "$path line 1: column $field is named twice"
        }
        lappend names $field
    }
    set count [llength $names]
    foreach name $names {
        set values($name) {}
    }
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set where  "$path line $line_number"
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            fail "$where: [llength $fields] fields, expected $count"
        }
        foreach name $names field $fields {
            lappend values($name) [check_number $where $field]
        }
        set time [lindex $values(time) end]
        if {$line_number > 2 && !($time > $previous)} {
            fail "$where: time [lindex $fields 0] does not increase"
        }
        set previous $time
    }
    if {$line_number < 3} {
        fail "$path: [expr {$line_number - 1}] time points, at least 2 needed"
    }
    set table [dict create]
    foreach name $names {
        dict set table $name $values($name)
    }
    return $table
}

proc column {name} {
    if {![dict exists $::table $name]} {
        fail "$::table_path: no column $name"
    }
    return [dict get $::table $name]
}

# Columns named prefix0, prefix1 and so on, counted
proc indexed_count {prefix} {
    set count 0
    while {[dict exists $::table $prefix$count]} {
        incr count
    }
    return $count
}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# Value of a column at a time, by linear interpolation
proc value_at {name time} {
    set times  [column time]
    set values [column $name]
    set low  0
    set high [expr {[llength $times] - 1}]
    if {$time <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$time >= [lindex $times end]} {
        return [lindex $values end]
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Times at which a column crosses half the supply in the given sense
proc crossings {name sense} {
    set times  [column time]
    set values [column $name]
    set half   [expr {0.5 * $::supply}]
    set found  {}
    for {set index 1} {$index < [llength $times]} {incr index} {
        set v0 [lindex $values $index-1]
        set v1 [lindex $values $index]
        if {($sense eq "rising" && $v0 < $half && $v1 >= $half)
                || ($sense eq "falling" && $v0 > $half && $v1 <= $half)} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            lappend found [expr {$t0 + ($t1 - $t0) * ($half - $v0) / ($v1 - $v0)}]
        }
    }
    return $found
}

proc first_after {times after before} {
    foreach time $times {
        if {$time > $after && $time <= $before} {
            return $time
        }
    }
    return ""
}

proc last_before {times before} {
    set last ""
    foreach time $times {
        if {$time < $before} {
            set last $time
        }
    }
    return $last
}

proc ns {time} {
    return [format %.3f [expr {$time * 1e9}]]
}

# 0 or 1 of a data input, which must be at a rail
proc data_bit {name time} {
    set value [value_at $name $time]
    if {$value >= (1.0 - $::settled) * $::supply} {
        return 1
    }
    if {$value <= $::settled * $::supply} {
        return 0
    }
    fail "$::table_path: $name is at [format %.4g $value] V at [ns $time] ns,\
          neither 0 nor 1"
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set table [read_table $table_path]
set reads [dict get [read_figures $reads_path reads] reads]
if {$reads != round($reads) || $reads < 1} {
    fail "$reads_path: reads of $reads is not a whole number above 0"
}
set reads [expr {round($reads)}]

set rows    [indexed_count we]
set columns [indexed_count din]
if {$rows == 0 || $columns == 0} {
    fail "$table_path: no columns we0 and din0"
}
foreach prefix {re rwl} {
    if {[indexed_count $prefix] != $rows} {
        fail "$table_path: [indexed_count $prefix] $prefix columns for $rows rows"
    }
}
if {[indexed_count sense] != $columns} {
    fail "$table_path: [indexed_count sense] sense columns for $columns data inputs"
}

set supply [lindex [column vdd] 0]
if {!($supply > 0.0)} {
    fail "$table_path: supply $supply V is not positive"
}
column strobe

# ------------------------------------------------------------------------------
# Writes
# ------------------------------------------------------------------------------

# Each write ends when its row enable falls, and stores the data inputs then.
set writes {}
for {set row 0} {$row < $rows} {incr row} {
    foreach time [crossings we$row falling] {
        set bits {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend bits [data_bit din$column $time]
        }
        lappend writes [list $time $row $bits]
    }
}
set writes [lsort -real -index 0 $writes]

proc stored {row time} {
    set bits ""
    foreach write $::writes {
        lassign $write written written_row written_bits
        if {$written >= $time} {
            break
        }
        if {$written_row == $row} {
            set bits $written_bits
        }
    }
    return $bits
}

# ------------------------------------------------------------------------------
# Reads
# ------------------------------------------------------------------------------

# At each strobe exactly one read enable is high. Each bit must have been
# precharged when its read began and be settled at the written value at the
# strobe. The read time runs from the read wordline crossing half the supply
# to the sense output crossing it, for bits that discharge their bitline.
set strobes [crossings strobe rising]
if {[llength $strobes] != $reads} {
    fail "$table_path: [llength $strobes] strobes, the deck planned $reads"
}

set sense_rising {}
for {set column 0} {$column < $columns} {incr column} {
    lappend sense_rising [crossings sense$column rising]
}

set errors 0
set tread  ""
foreach strobe $strobes {
    set enabled {}
    for {set row 0} {$row < $rows} {incr row} {
        if {[value_at re$row $strobe] > 0.5 * $supply} {
            lappend enabled $row
        }
    }
    if {[llength $enabled] != 1} {
        fail "$table_path: [llength $enabled] read enables high at the strobe\
              at [ns $strobe] ns, expected 1"
    }
    set row [lindex $enabled 0]
    set bits [stored $row $strobe]
    if {$bits eq ""} {
        fail "$table_path: row $row is read at [ns $strobe] ns before any write of it"
    }
    set begun [last_before [crossings re$row rising] $strobe]
    if {$begun eq ""} {
        fail "$table_path: re$row is high from the start at the strobe at [ns $strobe] ns"
    }
    set wordline [first_after [crossings rwl$row rising] $begun $strobe]

    for {set column 0} {$column < $columns} {incr column} {
        set expected [lindex $bits $column]
        set where "row $row column $column at [ns $strobe] ns"
        if {$wordline eq ""} {
            puts stderr "[file tail $argv0]: $where, rwl$row did not rise before the strobe"
            incr errors
            continue
        }
        set before [value_at sense$column $begun]
        if {$before > $settled * $supply} {
            puts stderr "[file tail $argv0]: $where, sense$column was at\
                         [format %.4f $before] V when the read began"
            incr errors
            continue
        }
        set value [value_at sense$column $strobe]
        if {$value <= $settled * $supply} {
            set read 1
        } elseif {$value >= (1.0 - $settled) * $supply} {
            set read 0
        } else {
            puts stderr "[file tail $argv0]: $where, sense$column at\
                         [format %.4f $value] V has not settled"
            incr errors
            continue
        }
        if {$read != $expected} {
            puts stderr "[file tail $argv0]: $where, read $read where $expected was written"
            incr errors
            continue
        }
        if {$read == 0} {
            set crossed [first_after [lindex $sense_rising $column] $begun $strobe]
            if {$crossed eq "" || $crossed < $wordline} {
                puts stderr "[file tail $argv0]: $where, sense$column rose before rwl$row"
                incr errors
                continue
            }
            set time [expr {$crossed - $wordline}]
            if {$tread eq "" || $time > $tread} {
                set tread $time
            }
        }
    }
}

puts "errors = $errors"
if {$tread ne ""} {
    puts [format "tread = %.4f" [expr {$tread * 1e9}]]
}
