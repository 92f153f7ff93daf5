# ------------------------------------------------------------------------------
# block_netlist.tcl : types out the LVS netlist of a block of bitcells
# ------------------------------------------------------------------------------
# tclsh cells/sram8t/block_netlist.tcl NAME ROWS COLUMNS > build/netlist/NAME.spice
# Each row shares wwl and rwl and each column wbl, wblb and rbl. The cell's own
# subcircuit comes from its netlist, so the block holds instances only.

proc block_ports {rows columns} {
    set ports {}
    foreach {name count} [list wwl $rows rwl $rows wbl $columns wblb $columns rbl $columns] {
        for {set index 0} {$index < $count} {incr index} {
            lappend ports "$name\[$index\]"
        }
    }
    return [concat $ports vdd vss]
}

proc block_netlist {name rows columns} {
    set lines [list "* $name : $rows x $columns sram8t_cell, typed out by block_netlist.tcl"]
    lappend lines ".subckt $name [join [block_ports $rows $columns]]"
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend lines [format "Xcell_%d_%d wwl\[%d\] wbl\[%d\] wblb\[%d\] rwl\[%d\] rbl\[%d\] vdd vss sram8t_cell" \
                               $row $column $row $column $column $row $column]
        }
    }
    lappend lines ".ends $name"
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh block_netlist.tcl NAME ROWS COLUMNS"
        exit 2
    }
    lassign $argv name rows columns
    if {![string is digit -strict $rows] || ![string is digit -strict $columns] ||
        $rows < 1 || $columns < 1} {
        puts stderr "block_netlist: rows and columns must be whole numbers above 0, not $rows and $columns"
        exit 2
    }
    puts [block_netlist $name $rows $columns]
}
