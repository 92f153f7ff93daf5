# ------------------------------------------------------------------------------
# size_runs.tcl : bench figures of candidate sizes, for hand sizing
# ------------------------------------------------------------------------------
# tclsh cells/sram8t/size_runs.tcl ?NAME ...?   (from the project root, after make netlist layout)

set root [pwd]
source [file join $root benches variants.tcl]

# --------------------------------------------------------------------------
# Candidates, changes from sizes.tcl
# --------------------------------------------------------------------------
set candidates {
    chosen      {}
    pu_short    {l_pu 0.13}
    pu_medium   {l_pu 0.18}
    pd_wide     {w_pd 0.40}
    ax_wide     {w_ax 0.20}
    read_narrow {w_rd 0.20 w_ra 0.20}
    read_long   {l_ra 0.18}
    ratio_low   {w_ax 0.60 w_pd 0.15}
    leak_low    {w_rd 0.20 w_ra 0.20 l_pu 0.30}
    pu_30       {l_pu 0.30}
    pu_35       {l_pu 0.35}
    pu_40       {l_pu 0.40}
    pu_45       {l_pu 0.45}
    pu_50       {l_pu 0.50}
}

# Rows, their bench and the sense of their worst value
set rows {
    hold_snm                    hold   least
    hold_snm_mismatch           hold   least
    half_select_snm             hold   least
    half_select_snm_mismatch    hold   least
    write_margin                write  least
    write_margin_mismatch       write  least
    write_margin_mismatch_slow  write  least
    write_half_select           write  least
    write_half_select_mismatch  write  least
    read_current                read   least
    read_current_mismatch       read   least
    leakage                     leak   greatest
}

set channel [open [file join $root cells sram8t sizes.tcl] r]
set sizes_text [read $channel]
close $channel

# Named candidates only, when names are given
if {[llength $argv] > 0} {
    set chosen {}
    foreach name $argv {
        if {![dict exists $candidates $name]} {
            puts stderr "size_runs.tcl: no candidate $name"
            exit 1
        }
        dict set chosen $name [dict get $candidates $name]
    }
    set candidates $chosen
}

set scratch [file join $root build sizing]
puts [format "%-12s %-28s %10s  %s" candidate row worst where]
foreach {name changes} $candidates {
    set copy [variant_copy $root $scratch $name ""]
    set channel [open [file join $copy cells sram8t sizes.tcl] w]
    puts $channel $sizes_text
    foreach {size value} $changes {
        puts $channel "set $size $value"
    }
    close $channel
    exec make -C $copy netlist 2>@1
    set results {}
    foreach bench {hold write read leak} {
        dict set results $bench [variant_sim $copy $bench {}]
    }
    foreach {row bench sense} $rows {
        lassign [variant_worst [dict get $results $bench] $row $sense] worst where
        puts [format "%-12s %-28s %10.2f  %s" $name $row $worst $where]
    }
}
