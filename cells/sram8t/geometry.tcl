# ------------------------------------------------------------------------------
# geometry.tcl : shapes and outline of the 8T bitcell
# ------------------------------------------------------------------------------
# Plain Tcl, so that the sizing step can call bitcell::outline without Magic.
# Coordinates are integer nm. Cuts are given at their drawn GDS size.

namespace eval bitcell {
    variable shapes {}
    variable labels {}

    # --------------------------------------------------------------------------
    # Logic rules, nm
    # --------------------------------------------------------------------------
    variable rule
    array set rule {
        grid                  5
        active_space        210
        contact             160
        contact_active       70
        contact_gate        110
        contact_region      300
        gate_endcap         180
        poly_active          70
        poly_pad            300
        poly_contact_active 140
        metal1_space        180
        metal1_endcap        50
        via                 190
        via_side             10
        via_endcap           50
        metal2_space        210
        metal2_width        200
        metal3_width        200
        nwell_active        310
        nwell_tap           240
        tap_bloat            30
        psd_ndiff           180
        rail                160
        margin              105
    }
}

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc bitcell::nm {micron} {
    variable rule
    set value [expr {round($micron * 1000.0)}]
    if {$value % $rule(grid) != 0} {
        error "size $micron um is off the $rule(grid) nm grid"
    }
    return $value
}

proc bitcell::half {length} {
    variable rule
    return [expr {($length / 2) / $rule(grid) * $rule(grid)}]
}

proc bitcell::max {args} {
    return [tcl::mathfunc::max {*}$args]
}

proc bitcell::rect {layer x0 y0 x1 y1} {
    variable shapes
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    lappend shapes [list $layer $x0 $y0 $x1 $y1]
}

proc bitcell::label {name layer x0 y0 x1 y1 {port 1}} {
    variable labels
    lappend labels [list $name $layer $x0 $y0 $x1 $y1 $port]
}

# Contact to gate spacing; an active that widens at the contact must step
# back 70 nm from the gate, so the contact moves out to 140 nm.
proc bitcell::gate_gap {device_width region_height} {
    variable rule
    if {$device_width >= $region_height} {
        return $rule(contact_gate)
    }
    return [expr {$rule(contact_active) + $rule(poly_active)}]
}

# Active of a contact region between two gates, stepped back where narrower
proc bitcell::region {layer start start_width end end_width across base {direction horizontal}} {
    variable rule
    if {$start_width ne "" && $start_width < $across} {
        incr start $rule(poly_active)
    }
    if {$end_width ne "" && $end_width < $across} {
        incr end -$rule(poly_active)
    }
    if {$direction eq "horizontal"} {
        rect $layer $start $base $end [expr {$base + $across}]
    } else {
        rect $layer $base $start [expr {$base + $across}] $end
    }
}

# Poly pad with its contact, centred on x y
proc bitcell::poly_contact {x y} {
    variable rule
    set pad  [expr {$rule(poly_pad) / 2}]
    set cut  [expr {$rule(contact) / 2}]
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect pc   [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

proc bitcell::via {layer x y} {
    variable rule
    set cut [expr {$rule(via) / 2}]
    rect $layer [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# Diffusion contact, bottom edge at y
proc bitcell::diffusion_contact {layer x0 y} {
    variable rule
    rect $layer $x0 $y [expr {$x0 + $rule(contact)}] [expr {$y + $rule(contact)}]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# Builds the shapes from a dict of sizes in um (w_pu l_pu w_pd ... as in
# sizes.tcl) and returns a dict with shapes, labels, width and height.
proc bitcell::build {sizes} {
    variable rule
    variable shapes {}
    variable labels {}

    foreach name {w_pu l_pu w_pd l_pd w_ax l_ax w_rd l_rd w_ra l_ra} {
        if {![dict exists $sizes $name]} {
            error "size $name is missing"
        }
        set $name [nm [dict get $sizes $name]]
    }
    foreach name {w_pu w_pd w_ax w_rd w_ra} {
        if {[set $name] < 150} {
            error "$name is under the 0.15 um minimum"
        }
    }
    foreach name {l_pu l_pd l_ax l_rd l_ra} {
        if {[set $name] < 130} {
            error "$name is under the 0.13 um minimum"
        }
    }

    set contact $rule(contact)
    set region  $rule(contact_region)

    # each pull-down has its own size so that one can differ
    set pd_left_width   $w_pd
    set pd_left_length  $l_pd
    set pd_right_width  $w_pd
    set pd_right_length $l_pd

    # ties are grown past the square for the active and pSD area rules
    set ntap_length 410
    set ptap_length 640
    set ptap_height 300

    # --------------------------------------------------------------------------
    # Region heights
    # --------------------------------------------------------------------------
    set bit_height    [max $region $w_ax]
    set node_height   [max $region $w_ax $pd_left_width $pd_right_width]
    set ground_height [max $region $pd_left_width $pd_right_width]
    set pmos_height   [max $region $w_pu]
    set strip_width   [max $region $w_rd $w_ra]

    # --------------------------------------------------------------------------
    # Columns, left edges of contacts and gates
    # --------------------------------------------------------------------------
    set axl_gap   [gate_gap $w_ax $bit_height]
    set axq_gap   [gate_gap $w_ax $node_height]
    set pdlq_gap  [gate_gap $pd_left_width $node_height]
    set pdls_gap  [gate_gap $pd_left_width $ground_height]
    set pdrs_gap  [gate_gap $pd_right_width $ground_height]
    set pdrq_gap  [gate_gap $pd_right_width $node_height]
    set pu_gap    [gate_gap $w_pu $pmos_height]

    set wbl_x   0
    set axl_x   [expr {$wbl_x + $contact + $axl_gap}]
    set q_x     [expr {$axl_x + $l_ax + $axq_gap}]
    set left_centre [max [expr {$q_x + $contact + $pdlq_gap + [half $pd_left_length]}] \
                         [expr {$q_x + $contact + $pu_gap + [half $l_pu]}]]
    set pdl_x   [expr {$left_centre - [half $pd_left_length]}]
    set pul_x   [expr {$left_centre - [half $l_pu]}]
    set s_x     [max [expr {$pdl_x + $pd_left_length + $pdls_gap}] [expr {$pul_x + $l_pu + $pu_gap}]]
    set right_centre [max [expr {$s_x + $contact + $pdrs_gap + [half $pd_right_length]}] \
                          [expr {$s_x + $contact + $pu_gap + [half $l_pu]}]]
    set pdr_x   [expr {$right_centre - [half $pd_right_length]}]
    set pur_x   [expr {$right_centre - [half $l_pu]}]
    set qb_x    [max [expr {$pdr_x + $pd_right_length + $pdrq_gap}] [expr {$pur_x + $l_pu + $pu_gap}]]
    set axr_x   [expr {$qb_x + $contact + $axq_gap}]
    set wblb_x  [expr {$axr_x + $l_ax + $axl_gap}]

    # ntap in the pmos row, left of the q contact
    set ntap_x0 $rule(nwell_tap)
    set ntap_x1 [expr {$ntap_x0 + $region}]
    set shift [max [expr {$rule(margin) + $rule(contact_active) - $wbl_x}] \
                   [expr {$ntap_x1 + $rule(active_space) + $rule(contact_active) - $q_x}]]
    foreach name {wbl_x axl_x q_x pdl_x pul_x s_x pdr_x pur_x qb_x axr_x wblb_x} {
        incr $name $shift
    }
    incr left_centre $shift
    incr right_centre $shift

    set nmos_x0  [expr {$wbl_x - $rule(contact_active)}]
    set nmos_x1  [expr {$wblb_x + $contact + $rule(contact_active)}]
    set pmos_x0  [expr {$q_x - $rule(contact_active)}]
    set pmos_x1  [expr {$qb_x + $contact + $rule(contact_active)}]
    set nwell_x1 [expr {$pmos_x1 + $rule(nwell_active)}]

    # --------------------------------------------------------------------------
    # Rows
    # --------------------------------------------------------------------------
    set endcap     $rule(metal1_endcap)
    set via_half   [expr {$rule(via) / 2}]
    set pad_half   [expr {$via_half + $rule(via_side)}]
    set ground_y0  0
    set ground_y1  $rule(rail)
    set contact_y  [expr {$ground_y1 + $rule(metal1_space) + $endcap}]
    set nmos_y0    [expr {$contact_y - $rule(contact_active)}]
    set nmos_y1    [expr {$nmos_y0 + $node_height}]
    set middle     [expr {$contact_y + $contact / 2}]
    set bit_pad_m2 145
    # the low track clears the poly contact rule, the bitline pads and the
    # nmos contacts on metal1 and the bitline pads on metal2
    set track_low  [max [expr {$nmos_y1 + $rule(poly_contact_active) + $contact / 2}] \
                        [expr {$middle + $pad_half + $rule(metal1_space) + $contact / 2 + $endcap}] \
                        [expr {$middle + $bit_pad_m2 + $rule(metal2_space) + $rule(metal2_width) / 2}]]
    set track_high [expr {$track_low + $rule(metal2_width) + $rule(metal2_space)}]
    # the pmos contacts also clear the metal1 of the pads on the high track
    set pmos_y0    [max [expr {$track_high + $contact / 2 + $rule(poly_contact_active)}] \
                        [expr {$track_high + $contact / 2 + $endcap + $rule(metal1_space) \
                               - $rule(contact_active)}]]
    set pmos_y1    [expr {$pmos_y0 + $pmos_height}]
    set pcontact_y [expr {$pmos_y0 + $rule(contact_active)}]
    set nwell_y0   [expr {$pmos_y0 - $rule(nwell_active)}]
    set ntap_y1    [expr {$pmos_y0 + $ntap_length}]
    set nwell_y1   [max [expr {$pmos_y1 + $rule(nwell_active)}] [expr {$ntap_y1 + $rule(nwell_tap)}]]

    # --------------------------------------------------------------------------
    # Read strip, right of the nmos row, rbl contact above the wwl track
    # --------------------------------------------------------------------------
    set rd_gap     [gate_gap $w_rd $strip_width]
    set ra_gap     [gate_gap $w_ra $strip_width]
    # The rd pad steps 40 nm further out to keep metal1 clear of the rmid pad.
    # 400 nm leaves it room between the nmos row and the strip, and it sits
    # 145 nm across from the ax_r pad, 110 nm below it.
    set rd_pad_offset [expr {$rule(poly_contact_active) + $contact / 2 + 40}]
    set axr_pad_x  [expr {$qb_x + $contact + $rule(metal1_space) + $via_half + $rule(via_endcap)}]
    set strip_x0   [max [expr {$nmos_x1 + 400}] [expr {$nwell_x1 + $rule(nwell_active)}] \
                        [expr {$axr_pad_x + $rule(poly_pad) + 145 + $rd_pad_offset}]]
    set strip_x1   [expr {$strip_x0 + $strip_width}]
    set strip_contact_x [expr {$strip_x0 + $rule(contact_active)}]
    set strip_centre    [expr {$strip_contact_x + $contact / 2}]
    set rd_pad_x   [expr {$strip_x0 - $rd_pad_offset}]

    # strip from the rbl contact down, then raised to clear the p tap under it
    set ptap_y0    30
    set ptap_y1    [expr {$ptap_y0 + $ptap_height}]
    set rbl_y      [expr {$track_high + $rule(metal2_width) / 2 + $rule(metal2_space) + $pad_half \
                          - $contact / 2}]
    set ra_y       [expr {$rbl_y - $ra_gap - $l_ra}]
    set rmid_y     [expr {$ra_y - $ra_gap - $contact}]
    set rd_y       [expr {$rmid_y - $rd_gap - $l_rd}]
    set svss_y     [expr {$rd_y - $rd_gap - $contact}]
    set strip_y0   [expr {$svss_y - $rule(contact_active)}]
    set raise      [max 0 [expr {$ptap_y1 + $rule(tap_bloat) + $rule(psd_ndiff) - $strip_y0}] \
                          [expr {$ptap_y1 + $rule(active_space) - $strip_y0}]]
    foreach name {rbl_y ra_y rmid_y rd_y svss_y strip_y0} {
        incr $name $raise
    }
    set rbl_centre [expr {$rbl_y + $contact / 2}]
    set strip_y1   [expr {$rbl_y + $contact + $rule(contact_active)}]
    set rbl_pad_x1 [expr {$strip_centre + $via_half + $rule(via_endcap)}]
    set ra_pad_x   [max [expr {$strip_x1 + $rule(poly_active) + $rule(poly_pad) / 2}] \
                        [expr {max($rbl_pad_x1, $strip_x1) + $rule(metal1_space) + $pad_half}]]
    # half the poly space beyond the ra pad, for a mirrored neighbour
    set width      [expr {$ra_pad_x + $rule(poly_pad) / 2 + 90}]

    set rail_y0    [max [expr {$pcontact_y + $contact + $endcap + $rule(metal1_space)}] \
                        [expr {$rbl_centre + $pad_half + $rule(metal1_space)}]]
    set rail_y1    [expr {$rail_y0 + $rule(rail)}]
    set height     [max $rail_y1 $nwell_y1]

    # --------------------------------------------------------------------------
    # Nmos row
    # --------------------------------------------------------------------------
    region ndiff $nmos_x0 "" $axl_x $w_ax $bit_height $nmos_y0
    region ndiff [expr {$axl_x + $l_ax}] $w_ax $pdl_x $pd_left_width $node_height $nmos_y0
    region ndiff [expr {$pdl_x + $pd_left_length}] $pd_left_width $pdr_x $pd_right_width \
                 $ground_height $nmos_y0
    region ndiff [expr {$pdr_x + $pd_right_length}] $pd_right_width $axr_x $w_ax $node_height $nmos_y0
    region ndiff [expr {$axr_x + $l_ax}] $w_ax $nmos_x1 "" $bit_height $nmos_y0
    foreach {x l w} [list $axl_x $l_ax $w_ax $pdl_x $pd_left_length $pd_left_width \
                          $pdr_x $pd_right_length $pd_right_width $axr_x $l_ax $w_ax] {
        rect ndiff [expr {$x - $rule(poly_active)}] $nmos_y0 \
                   [expr {$x + $l + $rule(poly_active)}] [expr {$nmos_y0 + $w}]
    }
    foreach x [list $wbl_x $q_x $s_x $qb_x $wblb_x] {
        diffusion_contact ndc $x $contact_y
    }

    # --------------------------------------------------------------------------
    # Pmos row and n tap
    # --------------------------------------------------------------------------
    rect nwell 0 $nwell_y0 $nwell_x1 $nwell_y1
    region pdiff $pmos_x0 "" $pul_x $w_pu $pmos_height $pmos_y0
    region pdiff [expr {$pul_x + $l_pu}] $w_pu $pur_x $w_pu $pmos_height $pmos_y0
    region pdiff [expr {$pur_x + $l_pu}] $w_pu $pmos_x1 "" $pmos_height $pmos_y0
    foreach x [list $pul_x $pur_x] {
        rect pdiff [expr {$x - $rule(poly_active)}] $pmos_y0 \
                   [expr {$x + $l_pu + $rule(poly_active)}] [expr {$pmos_y0 + $w_pu}]
    }
    foreach x [list $q_x $s_x $qb_x] {
        diffusion_contact pdc $x $pcontact_y
    }
    set ntap_contact_x [expr {$ntap_x0 + $rule(contact_active)}]
    rect nsd $ntap_x0 $pmos_y0 $ntap_x1 $ntap_y1
    diffusion_contact nsc $ntap_contact_x $pcontact_y

    # --------------------------------------------------------------------------
    # Read strip and substrate tie under it
    # --------------------------------------------------------------------------
    region ndiff $strip_y0 "" $rd_y $w_rd $strip_width $strip_x0 vertical
    region ndiff [expr {$rd_y + $l_rd}] $w_rd $ra_y $w_ra $strip_width $strip_x0 vertical
    region ndiff [expr {$ra_y + $l_ra}] $w_ra $strip_y1 "" $strip_width $strip_x0 vertical
    foreach {y l w} [list $rd_y $l_rd $w_rd $ra_y $l_ra $w_ra] {
        rect ndiff $strip_x0 [expr {$y - $rule(poly_active)}] \
                   [expr {$strip_x0 + $w}] [expr {$y + $l + $rule(poly_active)}]
    }
    foreach y [list $svss_y $rmid_y $rbl_y] {
        diffusion_contact ndc $strip_contact_x $y
    }
    rect psd [expr {$strip_centre - $ptap_length / 2}] $ptap_y0 \
             [expr {$strip_centre + $ptap_length / 2}] $ptap_y1
    diffusion_contact psc $strip_contact_x [expr {$ptap_y0 + $rule(contact_active)}]

    # --------------------------------------------------------------------------
    # Gates
    # --------------------------------------------------------------------------
    set nmos_poly_y0 [expr {$nmos_y0 - $rule(gate_endcap)}]
    set pmos_poly_y1 [expr {$pmos_y0 + $w_pu + $rule(gate_endcap)}]
    set gap_y0 [expr {$nmos_y1 + $rule(poly_active)}]
    set gap_y1 [expr {$pmos_y0 - $rule(poly_active)}]
    foreach {nx nl px} [list $pdl_x $pd_left_length $pul_x $pdr_x $pd_right_length $pur_x] {
        rect poly $nx $nmos_poly_y0 [expr {$nx + $nl}] $gap_y0
        rect poly [expr {min($nx, $px)}] $gap_y0 [expr {max($nx + $nl, $px + $l_pu)}] $gap_y1
        rect poly $px $gap_y1 [expr {$px + $l_pu}] $pmos_poly_y1
    }

    # cross coupling, qb on the low track and q on the high track
    set qb_pad_x [expr {$q_x + $contact + $rule(metal1_space) + $contact / 2}]
    set q_pad_x  [expr {$qb_x - $rule(metal1_space) - $contact / 2}]
    poly_contact $qb_pad_x $track_low
    poly_contact $q_pad_x $track_high

    # access gates, pads with via1 on the high track
    set axl_pad_x [expr {$q_x - $rule(metal1_space) - $via_half - $rule(via_endcap)}]
    foreach {x pad} [list $axl_x $axl_pad_x $axr_x $axr_pad_x] {
        rect poly $x $nmos_poly_y0 [expr {$x + $l_ax}] $track_high
        poly_contact $pad $track_high
        via via1 $pad $track_high
    }

    # read driver, pad left of the strip on the qb track
    set link_x0 [expr {$rd_pad_x - $contact / 2}]
    set link_x1 [expr {$strip_x0 - $rule(poly_active)}]
    poly_contact $rd_pad_x $track_low
    rect poly $link_x0 [expr {min($rd_y, $track_low)}] $link_x1 [expr {max($rd_y + $l_rd, $track_low)}]
    rect poly $link_x0 $rd_y [expr {$strip_x1 + $rule(gate_endcap)}] [expr {$rd_y + $l_rd}]

    # read access, pad right of the strip
    set ra_centre [expr {$ra_y + [half $l_ra]}]
    rect poly [expr {$strip_x0 - $rule(gate_endcap)}] $ra_y $ra_pad_x [expr {$ra_y + $l_ra}]
    poly_contact $ra_pad_x $ra_centre

    # --------------------------------------------------------------------------
    # Metal1
    # --------------------------------------------------------------------------
    rect m1 0 $ground_y0 $width $ground_y1
    rect m1 0 $rail_y0 $width $rail_y1

    # bitline contacts with stacked vias
    foreach x [list $wbl_x $wblb_x] {
        set centre [expr {$x + $contact / 2}]
        rect m1 [expr {$centre - 215}] [expr {$middle - $pad_half}] \
                [expr {$centre + 215}] [expr {$middle + $pad_half}]
        via via1 $centre $middle
        via via2 $centre $middle
        rect m2 [expr {$centre - 250}] [expr {$middle - $bit_pad_m2}] \
                [expr {$centre + 250}] [expr {$middle + $bit_pad_m2}]
    }

    # q and qb columns and the cross coupling tracks
    foreach x [list $q_x $qb_x] {
        rect m1 $x [expr {$contact_y - $endcap}] [expr {$x + $contact}] \
                [expr {$pcontact_y + $contact + $endcap}]
    }
    rect m1 $q_x [expr {$track_high - $contact / 2}] [expr {$q_pad_x + $contact / 2}] \
            [expr {$track_high + $contact / 2}]
    rect m1 [expr {$qb_pad_x - $contact / 2}] [expr {$track_low - $contact / 2}] \
            [expr {$rd_pad_x - $contact / 2}] [expr {$track_low + $contact / 2}]
    foreach {x y} [list $q_pad_x $track_high $qb_pad_x $track_low $rd_pad_x $track_low] {
        rect m1 [expr {$x - $contact / 2}] [expr {$y - $contact / 2 - $endcap}] \
                [expr {$x + $contact / 2}] [expr {$y + $contact / 2 + $endcap}]
    }

    # supplies
    rect m1 $s_x $ground_y1 [expr {$s_x + $contact}] [expr {$contact_y + $contact + $endcap}]
    rect m1 [expr {$s_x - $endcap}] $pcontact_y [expr {$s_x + $contact + $endcap}] $rail_y0
    rect m1 [expr {$ntap_contact_x - $endcap}] $pcontact_y \
            [expr {$ntap_contact_x + $contact + $endcap}] $rail_y0
    rect m1 $strip_contact_x $ground_y1 [expr {$strip_contact_x + $contact}] \
            [expr {$svss_y + $contact + $endcap}]

    # access pads, stretched away from the q and qb columns for the area rule
    foreach {pad side} [list $axl_pad_x -1 $axr_pad_x 1] {
        set near [expr {$pad - $side * ($via_half + $rule(via_endcap))}]
        set far  [expr {$pad + $side * ($via_half + $rule(via_endcap) + 140)}]
        rect m1 [expr {min($near, $far)}] [expr {$track_high - $pad_half}] \
                [expr {max($near, $far)}] [expr {$track_high + $pad_half}]
    }

    # rmid pad, sized for the metal1 area rule
    set rmid_centre [expr {$rmid_y + $contact / 2}]
    rect m1 $strip_x0 [expr {$rmid_centre - 150}] $strip_x1 [expr {$rmid_centre + 150}]

    # rbl contact with stacked vias
    rect m1 [expr {$strip_centre - 290}] [expr {$rbl_centre - $pad_half}] \
            $rbl_pad_x1 [expr {$rbl_centre + $pad_half}]
    via via1 $strip_centre $rbl_centre
    via via2 $strip_centre $rbl_centre
    rect m2 [expr {$strip_centre - 350}] [expr {$rbl_centre - $pad_half}] \
            [expr {$strip_centre + 350}] [expr {$rbl_centre + $pad_half}]

    # ra pad down to the rwl track
    rect m1 [expr {$ra_pad_x - $pad_half}] [expr {$track_low - $via_half - $rule(via_endcap)}] \
            [expr {$ra_pad_x + $pad_half}] [expr {$ra_centre + $contact / 2 + $endcap}]
    via via1 $ra_pad_x $track_low

    # --------------------------------------------------------------------------
    # Metal2 wordlines, metal3 bitlines
    # --------------------------------------------------------------------------
    set half2 [expr {$rule(metal2_width) / 2}]
    set half3 [expr {$rule(metal3_width) / 2}]
    rect m2 0 [expr {$track_high - $half2}] $width [expr {$track_high + $half2}]
    rect m2 0 [expr {$track_low - $half2}] $width [expr {$track_low + $half2}]
    set bitlines [list wbl [expr {$wbl_x + $contact / 2}] wblb [expr {$wblb_x + $contact / 2}] \
                       rbl $strip_centre]
    foreach {name x} $bitlines {
        rect m3 [expr {$x - $half3}] 0 [expr {$x + $half3}] $height
    }

    # --------------------------------------------------------------------------
    # Labels
    # --------------------------------------------------------------------------
    label vss m1 0 $ground_y0 $width $ground_y1
    label vdd m1 0 $rail_y0 $width $rail_y1
    label wwl m2 0 [expr {$track_high - $half2}] $width [expr {$track_high + $half2}]
    label rwl m2 0 [expr {$track_low - $half2}] $width [expr {$track_low + $half2}]
    foreach {name x} $bitlines {
        label $name m3 [expr {$x - $half3}] 0 [expr {$x + $half3}] $height
    }
    label q  m1 $q_x  $contact_y [expr {$q_x + $contact}]  [expr {$contact_y + $contact}] 0
    label qb m1 $qb_x $contact_y [expr {$qb_x + $contact}] [expr {$contact_y + $contact}] 0

    return [dict create shapes $shapes labels $labels width $width height $height]
}

# Cell outline in um from the sizes: width, height and area
proc bitcell::outline {sizes} {
    set cell [build $sizes]
    set width  [expr {[dict get $cell width] / 1000.0}]
    set height [expr {[dict get $cell height] / 1000.0}]
    return [dict create width $width height $height area [expr {$width * $height}]]
}

# Sizes dict from a sizes.tcl file
proc bitcell::read_sizes {path} {
    if {![file readable $path]} {
        error "sizes file $path is missing"
    }
    set interpreter [interp create -safe]
    try {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[catch {$interpreter eval $text} message]} {
            error "sizes file $path does not read: $message"
        }
        set sizes [dict create]
        foreach name {w_pu l_pu w_pd l_pd w_ax l_ax w_rd l_rd w_ra l_ra} {
            if {![$interpreter eval [list info exists $name]]} {
                error "size $name is missing from $path"
            }
            dict set sizes $name [$interpreter eval [list set $name]]
        }
    } finally {
        interp delete $interpreter
    }
    return $sizes
}
