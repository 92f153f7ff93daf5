# ------------------------------------------------------------------------------
# netlist.tcl : LVS netlist of the 8x8 array
# ------------------------------------------------------------------------------
# tclsh cells/sram8t_array/netlist.tcl > build/netlist/sram8t_array.spice
# The cell's subcircuit comes from its own netlist, so this one holds the 64
# instances only.

source [file join [file dirname [file dirname [file normalize [info script]]]] \
            sram8t block_netlist.tcl]

set rows    8
set columns 8

set text [block_netlist sram8t_array $rows $columns]

puts $text
