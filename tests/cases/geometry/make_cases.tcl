# ------------------------------------------------------------------------------
# make_cases.tcl : sizes files for the geometry tests
# ------------------------------------------------------------------------------
# Every *.sizes file in this folder is written by this script and committed
# with it. Rerun tclsh tests/cases/geometry/make_cases.tcl instead of editing them.

set here [file dirname [file normalize [info script]]]

#          name  w_pu  l_pu  w_pd  l_pd  w_ax  l_ax  w_rd  l_rd  w_ra  l_ra
set reference {0.15 0.25 0.40 0.13 0.15 0.13 0.30 0.13 0.30 0.13}
set names  {w_pu l_pu w_pd l_pd w_ax l_ax w_rd l_rd w_ra l_ra}

# Each case names the sizes it changes from the reference ones
set cases {
    reference             {}
    at_minimum            {w_pd 0.15 w_rd 0.15 w_ra 0.15 l_pu 0.13}
    wide                  {w_pd 0.50 w_ax 0.25 l_pu 0.30 w_ra 0.20}
    width_under_minimum   {w_ax 0.145}
    length_under_minimum  {l_pu 0.125}
    off_grid              {w_pd 0.402}
    past_box              {w_pd 0.55}
    box_smallest          {w_pu 0.15 l_pu 0.45 w_pd 0.15 w_ax 0.15 w_rd 0.15 w_ra 0.15}
    box_largest           {w_pu 0.50 l_pu 0.45 w_pd 0.50 w_ax 0.25 w_rd 0.50 w_ra 0.50}
    missing_size          {l_ra {}}
    garbled               {w_rd {[expr {0.30}}}
}

foreach {name changes} $cases {
    set sizes [dict create]
    foreach size $names value $reference {
        dict set sizes $size $value
    }
    foreach {size value} $changes {
        dict set sizes $size $value
    }
    set channel [open [file join $here $name.sizes] w]
    puts $channel "# $name.sizes : written by make_cases.tcl"
    dict for {size value} $sizes {
        if {$value ne ""} {
            puts $channel "set $size $value"
        }
    }
    close $channel
}
