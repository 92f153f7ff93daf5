# ------------------------------------------------------------------------------
# weak_pulldown_sweep.tcl : hold margin against one weakened pull-down
# ------------------------------------------------------------------------------
# tclsh tests/faults/weak_pulldown_sweep.tcl      (from the project root, after make netlist)

set root [pwd]
set netlist [file join $root build netlist sram8t_cell.spice]
if {![file readable $netlist]} {
    puts stderr "weak_pulldown_sweep: $netlist is missing, run make netlist first"
    exit 1
}

# --------------------------------------------------------------------------
# Variants: devices in series, width and length of each, um
# --------------------------------------------------------------------------
set variants {
    1  0.15  0.13
    1  0.15  1.00
    1  0.15  4.00
    1  0.15 10.00
    1  0.15 20.00
    1  0.15 25.00
    1  0.15 30.00
    1  0.15 35.00
    1  0.15 40.00
    2  0.15 10.00
    2  0.15 20.00
    3  0.15 10.00
    4  0.15 10.00
    4  0.15 20.00
    8  0.15 20.00
}

# --------------------------------------------------------------------------
# Netlist with pd_l replaced
# --------------------------------------------------------------------------
proc weakened {text count width length} {
    set lines {}
    set found 0
    foreach line [split $text "\n"] {
        if {![string match "XMpd_l *" $line]} {
            lappend lines $line
            continue
        }
        set found 1
        set nodes {q}
        for {set index 1} {$index < $count} {incr index} {
            lappend nodes weak$index
        }
        lappend nodes vss
        for {set index 0} {$index < $count} {incr index} {
            lappend lines [format "XMpd_l%s %s qb %s vss sg13_lv_nmos w=%gu l=%gu ng=1 m=1" \
                [expr {$index ? "_$index" : ""}] [lindex $nodes $index] [lindex $nodes $index+1] \
                $width $length]
        }
    }
    if {!$found} {
        error "no pd_l line in the netlist"
    }
    return [join $lines "\n"]
}

# --------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------
source [file join $root benches variants.tcl]

set channel [open $netlist r]
set original [read $channel]
close $channel

set scratch [file join $root build sweep weak_pulldown]
puts [format "%-8s %-8s %-8s %-10s %s" devices w_um l_um worst_mV where]
foreach {count width length} [concat {1 drawn drawn} $variants] {
    set name [format "%d_%s_%s" $count $width $length]
    set text $original
    if {$width ne "drawn"} {
        set text [weakened $original $count $width $length]
    }
    set copy [variant_copy $root $scratch $name $text]
    set rows [variant_sim $copy hold {--samples 0}]
    lassign [variant_worst $rows hold_snm least] worst where
    puts [format "%-8d %-8s %-8s %-10.1f %s" $count $width $length $worst $where]
}
