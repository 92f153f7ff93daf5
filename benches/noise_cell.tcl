# ------------------------------------------------------------------------------
# noise_cell.tcl : bitcell copy with its inverter gates on ports
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] curves.tcl]

set cell      sram8t_cell
set copy_name sram8t_noise_cell

# Instance, gate net it must have, port it moves to
set rewired {
    XMpu_l qb gate_l
    XMpd_l qb gate_l
    XMpu_r q  gate_r
    XMpd_r q  gate_r
}

if {[llength $argv] != 2} {
    fail "usage is tclsh benches/noise_cell.tcl NETLIST OUTPUT"
}
lassign $argv netlist_path output_path

# ------------------------------------------------------------------------------
# Cell subcircuit
# ------------------------------------------------------------------------------

set body   {}
set inside 0
set found  0
foreach line [read_lines $netlist_path] {
    set fields [regexp -all -inline {\S+} $line]
    set card   [string tolower [lindex $fields 0]]
    if {!$inside} {
        if {$card eq ".subckt" && [string equal -nocase [lindex $fields 1] $cell]} {
            if {$found} {
                fail "$netlist_path: subcircuit $cell is defined twice"
            }
            set inside 1
            set found  1
            set header $fields
        }
        continue
    }
    if {$card eq ".ends"} {
        set inside 0
        continue
    }
    lappend body $line
}
if {!$found} {
    fail "$netlist_path: no subcircuit $cell"
}
if {$inside} {
    fail "$netlist_path: subcircuit $cell has no .ends"
}

if {[string match "+*" [string trim [lindex $body 0]]] || [string first = [join $header]] >= 0} {
    fail "$netlist_path: the .subckt line of $cell continues or carries parameters"
}
foreach name {gate_l gate_r} {
    foreach line [concat [list [join $header]] $body] {
        if {[lsearch -nocase [regexp -all -inline {\S+} $line] $name] >= 0} {
            fail "$netlist_path: net $name is already used in $cell"
        }
    }
}

# ------------------------------------------------------------------------------
# Rewired gates
# ------------------------------------------------------------------------------

# Name, drain, gate, source, bulk and model on the first line
foreach {instance gate port} $rewired {
    set indices {}
    set index 0
    foreach line $body {
        if {[string equal -nocase [lindex [regexp -all -inline {\S+} $line] 0] $instance]} {
            lappend indices $index
        }
        incr index
    }
    if {[llength $indices] != 1} {
        fail "$netlist_path: [llength $indices] instance lines $instance in $cell, expected 1"
    }
    set index  [lindex $indices 0]
    set fields [regexp -all -inline {\S+} [lindex $body $index]]
    if {[llength $fields] < 6} {
        fail "$netlist_path: $instance lacks its nets or model on its first line"
    }
    if {![string equal -nocase [lindex $fields 2] $gate]} {
        fail "$netlist_path: gate of $instance is not $gate"
    }
    lset body $index [join [lreplace $fields 2 2 $port]]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

if {[catch {open $output_path w} channel]} {
    fail "$output_path: cannot be written"
}
puts $channel "* $cell with the gates of its cross-coupled pair on gate_l and gate_r"
puts $channel [join [concat .subckt $copy_name [lrange $header 2 end] gate_l gate_r]]
foreach line $body {
    puts $channel $line
}
puts $channel ".ends $copy_name"
close $channel
