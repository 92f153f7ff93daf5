# ------------------------------------------------------------------------------
# pattern_deck.tcl : types out the pattern decks of the 8x8 array
# ------------------------------------------------------------------------------
# tclsh benches/pattern_deck.tcl short  > benches/pattern.sp
# tclsh benches/pattern_deck.tcl full   > benches/pattern_full.sp
# tclsh benches/pattern_deck.tcl column > benches/read_time.sp

set rows    8
set columns 8

# ------------------------------------------------------------------------------
# Pattern sequences
# ------------------------------------------------------------------------------

# The stored bit is q. The read driver conducts when q is 0, so the diagonal
# of ones on a background of zeros reads each one beside seven conducting read
# stacks on its read bitline.
set forms {
    short {diagonal inverse_diagonal diagonal}
    full  {zeros ones checkerboard inverse_checkerboard diagonal}
}

set titles {
    short "diagonal, its inverse and the diagonal again"
    full  "all zeros, all ones, checkerboard, its inverse and diagonal"
}

proc bit {pattern row column} {
    switch -- $pattern {
        zeros                { return 0 }
        ones                 { return 1 }
        checkerboard         { return [expr {($row + $column) % 2}] }
        inverse_checkerboard { return [expr {1 - ($row + $column) % 2}] }
        diagonal             { return [expr {$row == $column}] }
        inverse_diagonal     { return [expr {$row != $column}] }
    }
    error "unknown pattern $pattern"
}

# ------------------------------------------------------------------------------
# Cycle, ns
# ------------------------------------------------------------------------------

set timing {
    start           1.0
    period          2.0
    edge            0.05
    write_rise      0.25
    write_fall      1.5
    precharge_off   0.2
    read_rise       0.3
    strobe_rise     1.3
    read_fall       1.5
    precharge_on    1.6
}
dict with timing {}

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

# Each input holds its level between events, and a change ramps over one edge.
proc level_at {name} {
    upvar #0 events events
    if {![dict exists $events $name]} {
        dict set events $name [list 0.0 0]
    }
}

proc change {name time level} {
    upvar #0 events events
    level_at $name
    set list [dict get $events $name]
    if {[lindex $list end] != $level} {
        dict lappend events $name $time $level
    }
}

# Events of one write or read of a row in the cycle that starts at the given time
proc write_row {start pattern row} {
    global columns write_rise write_fall
    for {set column 0} {$column < $columns} {incr column} {
        change din$column $start [bit $pattern $row $column]
    }
    change we$row [expr {$start + $write_rise}] 1
    change we$row [expr {$start + $write_fall}] 0
}

proc read_row {start row} {
    global precharge_off read_rise strobe_rise read_fall precharge_on
    change precharge [expr {$start + $precharge_off}] 0
    change re$row    [expr {$start + $read_rise}] 1
    change strobe    [expr {$start + $strobe_rise}] 1
    change re$row    [expr {$start + $read_fall}] 0
    change strobe    [expr {$start + $precharge_on}] 0
    change precharge [expr {$start + $precharge_on}] 1
}

proc stimulus {sequence} {
    global rows columns start period
    set ::events [dict create]
    # The read bitlines start precharged.
    dict set ::events precharge [list 0.0 1]
    level_at strobe
    for {set row 0} {$row < $rows} {incr row} {
        level_at we$row
        level_at re$row
    }
    for {set column 0} {$column < $columns} {incr column} {
        level_at din$column
    }
    set time $start
    foreach pattern $sequence {
        for {set row 0} {$row < $rows} {incr row} {
            write_row $time $pattern $row
            set time [expr {$time + $period}]
        }
        for {set row 0} {$row < $rows} {incr row} {
            read_row $time $row
            set time [expr {$time + $period}]
        }
    }
    return [list $::events $time]
}

proc number {value} {
    return [string trimright [string trimright [format %.4f $value] 0] .]
}

# A PWL source of levels 0 and {vdd}
proc source_line {name list} {
    global edge
    set points [list 0 [expr {[lindex $list 1] ? "{vdd}" : 0}]]
    foreach {time level} [lrange $list 2 end] {
        set before [expr {$level ? 0 : "{vdd}"}]
        set after  [expr {$level ? "{vdd}" : 0}]
        lappend points "[number $time]n" $before "[number [expr {$time + $edge}]]n" $after
    }
    set lines {}
    set line [format "%-12s %-10s 0 pwl(" v$name $name]
    set count 0
    foreach {time level} $points {
        if {$count == 4} {
            lappend lines $line
            set line "+"
            set count 0
        }
        append line " $time $level"
        incr count
    }
    lappend lines "$line)"
    return $lines
}

# ------------------------------------------------------------------------------
# Periphery
# ------------------------------------------------------------------------------

set periphery {
* Two-stage buffer from a row enable to a wordline
.subckt row_driver enable line vdd vss
XMn1 middle enable vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMp1 middle enable vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XMn2 line   middle vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMp2 line   middle vdd vdd sg13_lv_pmos w=2.00u l=0.13u ng=1
.ends row_driver

* Both write bitlines driven from one data input
.subckt write_driver data bit bitb vdd vss
XMn1 datab data  vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMp1 datab data  vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XMn2 bit   datab vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMp2 bit   datab vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
XMn3 bitb  data  vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMp3 bitb  data  vdd vdd sg13_lv_pmos w=1.00u l=0.13u ng=1
.ends write_driver

* Read bitline precharge and sense inverter of one column
.subckt read_column prechargeb line sense vdd vss
XMpre line  prechargeb vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
XMn   sense line       vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1
XMp   sense line       vdd vdd sg13_lv_pmos w=0.60u l=0.13u ng=1
.ends read_column

* Inverter from the precharge input to the gates of the column devices
.subckt precharge_driver precharge prechargeb vdd vss
XMn prechargeb precharge vss vss sg13_lv_nmos w=1.00u l=0.13u ng=1
XMp prechargeb precharge vdd vdd sg13_lv_pmos w=2.00u l=0.13u ng=1
.ends precharge_driver
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

set rule "* [string repeat - 78]"

proc title {name description form} {
    global rule
    return [list $rule "* $name.sp : $description" $rule \
                "* Typed out by benches/pattern_deck.tcl $form, do not edit."]
}

proc section {name} {
    global rule
    return [list "" $rule "* $name" $rule ""]
}

# Words of one netlist line, wrapped with continuation lines
proc wrapped {words} {
    set lines {}
    set line [lindex $words 0]
    foreach word [lrange $words 1 end] {
        if {[string length "$line $word"] > 78} {
            lappend lines $line
            set line "+"
        }
        append line " $word"
    }
    lappend lines $line
    return $lines
}

proc array_deck {form} {
    global forms titles rows columns periphery
    set sequence [dict get $forms $form]
    lassign [stimulus $sequence] events finish
    set name [expr {$form eq "short" ? "pattern" : "pattern_$form"}]

    set lines [title $name [dict get $titles $form] $form]
    lappend lines "* Patterns: [join $sequence {, }]."
    lappend lines {*}[section Periphery] {*}[split [string trim $periphery] "\n"]

    lappend lines {*}[section "Array and its periphery"] "vsupply vdd 0 {vdd}" ""
    set ports {}
    foreach net {wwl rwl} {
        foreach row [range $rows] { lappend ports $net$row }
    }
    foreach net {wbl wblb rbl} {
        foreach column [range $columns] { lappend ports $net$column }
    }
    lappend lines {*}[wrapped [concat xarray $ports vdd 0 sram8t_array]] ""
    foreach row [range $rows] {
        lappend lines "xwrite_row$row we$row wwl$row vdd 0 row_driver"
        lappend lines "xread_row$row  re$row rwl$row vdd 0 row_driver"
    }
    lappend lines ""
    foreach column [range $columns] {
        lappend lines "xwrite$column din$column wbl$column wblb$column vdd 0 write_driver"
        lappend lines "xread$column  prechargeb rbl$column sense$column vdd 0 read_column"
    }
    lappend lines "xprecharge precharge prechargeb vdd 0 precharge_driver"

    lappend lines {*}[section Inputs]
    lappend lines "* The strobe drives nothing. It marks where the bench reads the sense outputs."
    foreach input [concat precharge strobe \
                       [lmap row [range $rows] {string cat we $row}] \
                       [lmap row [range $rows] {string cat re $row}] \
                       [lmap column [range $columns] {string cat din $column}]] {
        lappend lines {*}[source_line $input [dict get $events $input]]
    }

    set vectors [list v(vdd) v(strobe)]
    foreach prefix {we re rwl} {
        foreach row [range $rows] { lappend vectors v($prefix$row) }
    }
    foreach prefix {din sense} {
        foreach column [range $columns] { lappend vectors v($prefix$column) }
    }
    lappend lines {*}[section Run]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran 10p [number $finish]n"
    # One line, because a .control command takes no continuation
    lappend lines "wrdata pattern.txt [join $vectors]" \
        "* The bench script checks that the table holds every planned read." \
        "let reads = [expr {[llength $sequence] * $rows}]" "print reads > pattern_reads.txt" \
        ".endc" ".end"
    return [join $lines "\n"]
}

# One column of eight cells with the periphery of the array. Row 0 holds q = 0
# and the other rows q = 1, as in a read of the inverse diagonal, and ngspice
# measures the read time itself. It is the second simulation of tread.
proc column_deck {} {
    global rows periphery timing
    set lines [title read_time "read time of one column, measured by ngspice" column]
    lappend lines {*}[section Periphery] {*}[split [string trim $periphery] "\n"]

    lappend lines {*}[section "Column and its periphery"] "vsupply vdd 0 {vdd}" ""
    foreach row [range $rows] {
        lappend lines "xcell$row 0 vdd vdd rwl$row rbl vdd 0 sram8t_cell"
    }
    lappend lines ""
    foreach row [range $rows] {
        lappend lines "xread_row$row re$row rwl$row vdd 0 row_driver"
    }
    lappend lines "xread prechargeb rbl sense vdd 0 read_column" \
        "xprecharge precharge prechargeb vdd 0 precharge_driver" ""
    set ic [list .ic "v(xcell0.q)=0" "v(xcell0.qb)={vdd}"]
    foreach row [lrange [range $rows] 1 end] {
        lappend ic "v(xcell$row.q)={vdd}" "v(xcell$row.qb)=0"
    }
    lappend lines {*}[wrapped $ic]

    lappend lines {*}[section Inputs]
    dict with timing {
        set events [dict create precharge [list 0.0 1 $precharge_off 0] re0 [list 0.0 0 $read_rise 1]]
    }
    lappend lines {*}[source_line precharge [dict get $events precharge]]
    lappend lines {*}[source_line re0 [dict get $events re0]]
    foreach row [lrange [range $rows] 1 end] {
        lappend lines "vre$row re$row 0 0"
    }

    lappend lines {*}[section Run]
    lappend lines ".csparam half={vdd/2}" ".control" \
        "tran 10p [number [dict get $timing period]]n" \
        "meas tran read_seconds trig v(rwl0) val=\$&half rise=1 targ v(sense) val=\$&half rise=1" \
        "let tread = read_seconds * 1e9" "print tread" ".endc" ".end"
    return [join $lines "\n"]
}

proc range {count} {
    set list {}
    for {set index 0} {$index < $count} {incr index} { lappend list $index }
    return $list
}

set form [lindex $argv 0]
if {[llength $argv] != 1 || !([dict exists $forms $form] || $form eq "column")} {
    puts stderr "usage: tclsh benches/pattern_deck.tcl short|full|column"
    exit 2
}
if {$form eq "column"} {
    puts [column_deck]
} else {
    puts [array_deck $form]
}
