# ------------------------------------------------------------------------------
# variants.tcl : runs a bench on a netlist variant in a scratch copy
# ------------------------------------------------------------------------------
# Each variant gets its own copy of the project under build/, so that runs
# never share a folder.

# Copy of the project, its schematic netlist replaced by the given text unless
# that is empty
proc variant_copy {root scratch name netlist_text} {
    set copy [file join $scratch $name]
    file delete -force $copy
    file mkdir [file join $copy build netlist]
    foreach item {signoff benches cells Makefile} {
        file copy [file join $root $item] $copy
    }
    file copy [file join $root build mag] [file join $copy build mag]
    if {$netlist_text ne ""} {
        set channel [open [file join $copy build netlist sram8t_cell.spice] w]
        puts $channel $netlist_text
        close $channel
    }
    return $copy
}

# Runs signoff sim on the schematic netlist of a copy and returns its rows
proc variant_sim {copy bench arguments} {
    set root [pwd]
    set values [file join $copy build signoff sram8t.sim.$bench spec values.csv]
    # Clear the values of an earlier run, which a failed run would leave.
    file delete $values
    cd $copy
    set failed [catch {exec signoff sim signoff/sram8t.toml $bench --schematic {*}$arguments 2>@1} output]
    cd $root
    if {$failed && ![file readable $values]} {
        error "signoff sim $bench failed in $copy: $output"
    }
    return [variant_rows $values]
}

# Rows of a spec/values.csv as a list of {row where value}
proc variant_rows {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the header of spec/values.csv"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {![regexp {^(\w+),("[^"]*"|[^,"]*),([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?),} \
                $line -> row where value]} {
            error "unread line in $path: $line"
        }
        lappend rows [list $row [string trim $where "\""] $value]
    }
    return $rows
}

# Least or greatest value of one row, with where it fell
proc variant_worst {rows row sense} {
    set worst ""
    foreach entry $rows {
        lassign $entry name where value
        if {$name ne $row} {
            continue
        }
        # scan reads 010 as ten, where expr would take it for octal
        scan $value %g number
        if {$worst eq "" || ($sense eq "least" && $number < $worst_number)
                || ($sense eq "greatest" && $number > $worst_number)} {
            set worst        $value
            set worst_number $number
            set worst_where  $where
        }
    }
    if {$worst eq ""} {
        error "no value of row $row"
    }
    return [list $worst $worst_where]
}

# Figures of the summary lines that signoff sim prints, as a dict from
# "BENCH CORNER CONDITIONS" to a dict of names and values
proc variant_summary {output} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set summary [dict create]
    foreach line [split $output "\n"] {
        if {$line eq "" || [string match "row *" $line] || [string match "Not a sign-off.*" $line]} {
            continue
        }
        if {![regexp {^(\w+ \w+(?: \w+=\S+)*): (.*)$} $line -> where list]} {
            error "unread line of signoff sim: $line"
        }
        set figures [dict create]
        foreach pair [split $list ","] {
            if {![regexp "^\\s*(\\w+)=($number)\\s*\$" $pair -> name value]} {
                error "unread figure '[string trim $pair]' in: $line"
            }
            dict set figures $name $value
        }
        if {[dict exists $summary $where]} {
            error "two summary lines for $where"
        }
        dict set summary $where $figures
    }
    return $summary
}

# Runs signoff sim on the schematic netlist in a folder and returns its summary
proc variant_benches {folder config benches arguments} {
    set root [pwd]
    cd $folder
    set failed [catch {exec signoff sim $config {*}$benches --schematic {*}$arguments 2>@1} output]
    cd $root
    if {$failed} {
        error "signoff sim $config $benches failed in $folder: $output"
    }
    return [variant_summary $output]
}
