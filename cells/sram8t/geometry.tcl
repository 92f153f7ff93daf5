# ------------------------------------------------------------------------------
# geometry.tcl : shapes, outline and placements of the 8T bitcell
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
        gate_extension      230
        poly_active          70
        poly_space          180
        poly_pad            300
        poly_contact_active 140
        metal1_space        180
        metal1_endcap        50
        via                 190
        via_side             10
        metal2_space        210
        metal2_width        200
        metal2_pad          260
        metal3_width        200
        metal3_space        210
        nwell_active        310
        nwell_tap           240
        nwell_gap           620
        tap_length          300
        tap_gate            300
        half_band           150
        mirror_metal1        90
        mirror_poly          90
    }

    # Widths the generator is drawn and checked for, um: the sizing
    # study's box
    variable box
    array set box {
        w_pu 0.50
        w_pd 0.50
        w_ax 0.25
        w_rd 0.50
        w_ra 0.50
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

proc bitcell::min {args} {
    return [tcl::mathfunc::min {*}$args]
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
proc bitcell::gate_gap {device_width column_width} {
    variable rule
    if {$device_width >= $column_width} {
        return $rule(contact_gate)
    }
    return [expr {$rule(contact_active) + $rule(poly_active)}]
}

# Square cut with its lower left corner at x y
proc bitcell::cut {layer x y} {
    variable rule
    rect $layer $x $y [expr {$x + $rule(contact)}] [expr {$y + $rule(contact)}]
}

# Poly pad with its contact, lower left corner of the cut at x y
proc bitcell::poly_contact {x y} {
    variable rule
    set enclosure [expr {($rule(poly_pad) - $rule(contact)) / 2}]
    rect poly [expr {$x - $enclosure}] [expr {$y - $enclosure}] \
              [expr {$x + $rule(contact) + $enclosure}] [expr {$y + $rule(contact) + $enclosure}]
    cut pc $x $y
}

# Via centred on x y, with its metal below and above
proc bitcell::via {layer x y} {
    variable rule
    set half_cut [expr {$rule(via) / 2}]
    rect $layer [expr {$x - $half_cut}] [expr {$y - $half_cut}] \
                [expr {$x + $half_cut}] [expr {$y + $half_cut}]
}

# Gate over an active column: the device, its active at the device width and
# the poly with end caps on both sides
proc bitcell::gate {x width y length} {
    variable rule
    rect ndiff $x $y [expr {$x + $width}] [expr {$y + $length}]
    rect poly [expr {$x - $rule(gate_endcap)}] $y \
              [expr {$x + $width + $rule(gate_endcap)}] [expr {$y + $length}]
}

proc bitcell::pgate {x width y length} {
    variable rule
    rect pdiff $x $y [expr {$x + $width}] [expr {$y + $length}]
    rect poly [expr {$x - $rule(gate_endcap)}] $y \
              [expr {$x + $width + $rule(gate_endcap)}] [expr {$y + $length}]
}

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

proc bitcell::check_sizes {sizes} {
    variable box
    foreach name {w_pu l_pu w_pd l_pd w_ax l_ax w_rd l_rd w_ra l_ra} {
        if {![dict exists $sizes $name]} {
            error "size $name is missing"
        }
    }
    set checked [dict create]
    foreach name {w_pu l_pu w_pd l_pd w_ax l_ax w_rd l_rd w_ra l_ra} {
        dict set checked $name [nm [dict get $sizes $name]]
    }
    foreach name {w_pu w_pd w_ax w_rd w_ra} {
        if {[dict get $checked $name] < 150} {
            error "$name is under the 0.15 um minimum"
        }
        if {[dict get $checked $name] > [nm $box($name)]} {
            error "$name [dict get $sizes $name] um is past the $box($name) um edge of the sizing box"
        }
    }
    foreach name {l_pu l_pd l_ax l_rd l_ra} {
        if {[dict get $checked $name] < 130} {
            error "$name is under the 0.13 um minimum"
        }
    }
    return $checked
}

# Active of a column from a list of pieces {y0 y1 width} stacked bottom up,
# each aligned to the column's left or right side
proc bitcell::column {layer x column_width side pieces} {
    foreach {y0 y1 width} $pieces {
        if {$y1 <= $y0} {
            continue
        }
        if {$side eq "left"} {
            rect $layer $x $y0 [expr {$x + $width}] $y1
        } else {
            rect $layer [expr {$x + $column_width - $width}] $y0 [expr {$x + $column_width}] $y1
        }
    }
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# Builds the shapes from a dict of sizes in um (w_pu l_pu w_pd ... as in
# sizes.tcl) and returns a dict with shapes, labels, width, height and the
# vertical overlap of mirrored neighbours.
proc bitcell::build {sizes} {
    variable rule
    variable shapes {}
    variable labels {}

    set checked [check_sizes $sizes]
    dict with checked {}

    # each pull-down has its own size so that one can differ
    set pd_left_width   $w_pd
    set pd_left_length  $l_pd
    set pd_right_width  $w_pd
    set pd_right_length $l_pd

    set contact $rule(contact)
    set region  $rule(contact_region)
    set band    [expr {2 * $rule(half_band)}]
    set inset   $rule(contact_active)
    set extend  $rule(gate_extension)
    set m1s     $rule(metal1_space)
    set narrow  150
    # A via pad reaches 145 nm from the via centre along its long side and
    # 105 nm across, which covers Magic's 200 nm via by 45 and 5 nm.
    set long    145
    set short   105

    # --------------------------------------------------------------------------
    # Columns, left edges; every contact sits in the middle of its column
    # --------------------------------------------------------------------------
    set read_width  [max $region $w_rd $w_ra]
    set left_width  [max $region $pd_left_width $w_ax]
    set right_width [max $region $pd_right_width $w_ax]
    set pmos_width  [max $region $w_pu]

    # the read and left columns hold the rwl and wwl pads between them, each
    # beside a narrowed stretch of the other column
    set pad_room [expr {2 * $rule(poly_contact_active) + $contact}]
    set read_x   [expr {$rule(mirror_poly) + $rule(gate_endcap)}]
    set left_x   [expr {$read_x + [max [expr {$read_width + $rule(active_space)}] \
                                       [expr {$read_width + $pad_room + $narrow - $left_width}] \
                                       [expr {$narrow + $pad_room}] \
                                       [expr {$narrow + $rule(poly_contact_active) + $contact + 50 \
                                              + $m1s - ($left_width - $contact) / 2}]]}]
    set pmos_left_x  [expr {$left_x + $left_width + $rule(nwell_gap)}]
    set endcap_out   [max 0 [expr {$w_pu + $rule(gate_endcap) - $pmos_width}]]
    set pmos_gap     [max $rule(active_space) [expr {2 * $endcap_out + $rule(poly_space)}] \
                          [expr {$endcap_out + $rule(poly_active)}]]
    set pmos_right_x [expr {$pmos_left_x + $pmos_width + $pmos_gap}]
    set right_x      [expr {$pmos_right_x + $pmos_width + $rule(nwell_gap)}]
    set width        [expr {$right_x + $right_width + $rule(poly_contact_active) + $contact \
                            + $rule(mirror_poly)}]

    foreach {name x column_width} [list read $read_x $read_width left $left_x $left_width \
                                       pleft $pmos_left_x $pmos_width pright $pmos_right_x $pmos_width \
                                       right $right_x $right_width] {
        set cut_x($name) [expr {$x + [half [expr {$column_width - $contact}]]}]
    }

    # --------------------------------------------------------------------------
    # Left pmos column: the n tap with its vdd contact, the uncontacted
    # source of pu_l butted to it, pu_l and q bottom up
    # --------------------------------------------------------------------------
    set pu_gap    [gate_gap $w_pu $pmos_width]
    set tap_y0    [max $rule(nwell_tap) [expr {$rule(half_band) + [half $rule(active_space)] + 5}]]
    set tap_cut   [expr {$tap_y0 + $inset}]
    # 90 nm of nSD between the tap contact and the source's pSD, and 300 nm
    # of pSD around the gate, so the source runs 300 nm without a contact
    set src_y0    [expr {$tap_cut + $contact + 90}]
    set pul_y     [expr {$src_y0 + $rule(tap_gate)}]
    set pq_cut    [expr {$pul_y + $l_pu + $pu_gap}]
    set pleft_top [expr {$pq_cut + $contact + $inset}]
    set tap_via   [expr {$tap_cut + $contact / 2}]
    # the qb route crosses over pu_l above the tap's via pad
    set qb_route  [expr {$tap_via + $long + $m1s}]

    # --------------------------------------------------------------------------
    # Right column: wblb, ax_r, qb, pd_r, its source and the p tap bottom up
    # --------------------------------------------------------------------------
    set ax_right_gap [gate_gap $w_ax $right_width]
    set pdr_gap      [gate_gap $pd_right_width $right_width]
    set ax_r_y       [expr {$band - $inset + $ax_right_gap}]
    set rqb_cut      [expr {$ax_r_y + $l_ax + $ax_right_gap}]
    set pdr_y        [expr {$rqb_cut + $contact + $pdr_gap}]
    set pdr_top      [expr {$pdr_y + $pd_right_length}]

    # The p tap takes the column 0.30 um past pd_r and reaches into the pad
    # room of the right edge. A strip of the source 100 nm wide stays n+ on
    # its left, so that Magic's pSD does not bridge the 370 nm to the
    # pull-ups' pSD. The tap stops 30 nm under the top edge and 105 nm
    # before the right one, half a space from the next column's, so that its
    # pSD grows to neither edge. Its contact sits 90 nm under the band's
    # middle, clear of the mirrored row's.
    set ptap_y0 [expr {$pdr_top + $rule(tap_gate)}]
    set ptap_x0 [expr {$right_x + 100}]
    set ptap_x1 [expr {$width - [half $rule(active_space)]}]
    set ptap_pitch [expr {$ptap_x1 + 30 - $ptap_x0}]

    # --------------------------------------------------------------------------
    # Right pmos column: qb, pu_r and vdd bottom up. The q route crosses over
    # pu_r above the qb routes and below the vdd via pad, which reaches 25 nm
    # under its contact.
    # --------------------------------------------------------------------------
    set q_floor    [max [expr {$qb_route + $contact + $m1s}] [expr {$rqb_cut + $contact + $m1s}]]
    set pr_span    [expr {$contact + 2 * $pu_gap + $l_pu}]
    set vdd_clear  [expr {$contact + $m1s + $short - $contact / 2}]
    set pqb_cut    [max [expr {$rule(nwell_active) + $inset}] [expr {$q_floor + $vdd_clear - $pr_span}]]
    set q_route    [max $q_floor [expr {$pqb_cut + $contact + $m1s}]]
    set pvdd_r_cut [max [expr {$pqb_cut + $pr_span}] [expr {$q_route + $vdd_clear}]]
    set pur_y      [expr {$pvdd_r_cut - $pu_gap - $l_pu}]
    set pright_y0  [expr {$pqb_cut - $inset}]
    set pright_top [expr {$pvdd_r_cut + $contact + $inset}]
    set pvdd_r_via [expr {$pvdd_r_cut + $contact / 2}]

    # --------------------------------------------------------------------------
    # Left column and read column: vss, pd_l and rd, then the rwl pad, q,
    # ax_l and the wwl pad
    # --------------------------------------------------------------------------
    set pdl_gap  [gate_gap $pd_left_width $left_width]
    set rd_gap   [gate_gap $w_rd $read_width]
    set ra_gap   [gate_gap $w_ra $read_width]
    set ax_left_gap  [gate_gap $w_ax $left_width]
    set qb_y     [expr {$band - $inset + [max $pdl_gap $rd_gap]}]
    set pdl_top  [expr {$qb_y + $pd_left_length}]
    set rd_top   [expr {$qb_y + $l_rd}]

    # rwl pad beside the narrowed drain of pd_l, ra as low as the pad allows
    set rpad_y0  [max [expr {$pdl_top + $extend + $rule(poly_active)}] \
                      [expr {$rd_top + $rule(poly_space)}]]
    set rmid_gap [expr {$w_rd == $w_ra ? $extend : $extend + $rule(poly_active)}]
    set ra_y     [max $rpad_y0 [expr {$rd_top + $rmid_gap}]]
    set ra_top   [expr {$ra_y + $l_ra}]
    set rpad_y0  [max $rpad_y0 [expr {$ra_top - $rule(poly_pad)}]]
    set rpad_cut [expr {$rpad_y0 + ($rule(poly_pad) - $contact) / 2}]

    # q contact above the rwl pad and its metal, and above the qb pad in gap_L
    set lq_cut   [max [expr {$rpad_cut + $contact + 2 * $rule(poly_contact_active) - $inset}] \
                      [expr {$rpad_cut + $contact / 2 + $short + $m1s}] \
                      [expr {$pdl_top + $pdl_gap}] \
                      [expr {$ra_top + $ra_gap - $contact - 2 * $inset}] \
                      [expr {$qb_route + $contact + $m1s}]]
    set ax_l_y   [expr {$lq_cut + $contact + $ax_left_gap}]
    set ax_l_top [expr {$ax_l_y + $l_ax}]
    set read_notch [expr {$ra_top + $extend}]

    # --------------------------------------------------------------------------
    # Height: the pmos columns in their NWell, the columns and the routes
    # --------------------------------------------------------------------------
    # Mirrored neighbours share the top band, so metal within half a space
    # and 150 nm of the top edge meets its mirror image.
    set mirror_m1 [expr {$rule(half_band) + $rule(mirror_metal1)}]
    set axr_via   [expr {$rqb_cut + $contact + 50 + $m1s + $long}]
    set terms [list [expr {$pleft_top + $rule(nwell_active)}] \
                    [expr {$pright_top + $rule(nwell_active)}] \
                    [expr {$pq_cut + $contact + 50 + $mirror_m1}] \
                    [expr {$pvdd_r_via + 2 * $short + $mirror_m1}] \
                    [expr {$ax_l_top + $ax_left_gap + $contact + $inset}] \
                    [expr {$ax_l_top + $rule(poly_active) + $band}] \
                    [expr {$ra_top + $ra_gap + $contact + $inset}] \
                    [expr {$read_notch + 2 * $rule(poly_active) + $rule(poly_pad) + $band}] \
                    [expr {$read_notch + $rule(poly_contact_active) + 685}] \
                    [expr {$ax_l_y + 456}] \
                    [expr {$rpad_cut + 1055}] \
                    [expr {$axr_via + 650}] \
                    [expr {$ptap_y0 + (250000 + $ptap_pitch - 1) / $ptap_pitch}] \
                    [expr {$ptap_y0 + 90 + $contact + $rule(half_band) + $rule(mirror_metal1)}] \
                    [expr {$pdr_top + $extend + $band}]]
    set height [expr {([max {*}$terms] + 4) / 5 * 5}]
    set top_cut [expr {$height - $band + $inset}]
    set top_mid [expr {$height - $rule(half_band)}]
    set mid     $rule(half_band)

    # wwl pad of ax_l beside the narrowed drain of ra, its metal clear of the
    # rbl contact's metal in the top band
    set lpad_cut [max [min [expr {$ax_l_y + [half $l_ax] - $contact / 2}] \
                           [expr {$height - 685}] \
                           [expr {$height - $band - $rule(poly_contact_active) - $contact}]] \
                      [expr {$read_notch + $rule(poly_contact_active)}]]
    set lpad_y0  [expr {$lpad_cut - ($rule(poly_pad) - $contact) / 2}]
    if {$lpad_y0 + $rule(poly_pad) <= $ax_l_y || $lpad_y0 >= $ax_l_top} {
        error "wwl pad at $lpad_y0 misses ax_l at $ax_l_y"
    }

    # --------------------------------------------------------------------------
    # Actives
    # --------------------------------------------------------------------------
    set rmid_pieces [list $rd_top [expr {$rd_top + $extend}] $w_rd \
                          [expr {$ra_y - $extend}] $ra_y $w_ra]
    if {$w_rd == $w_ra} {
        set rmid_pieces [list $rd_top $ra_y $w_rd]
    }
    column ndiff $read_x $read_width left [list \
        0 $band $read_width \
        $band $qb_y $w_rd \
        $qb_y $rd_top $w_rd \
        {*}$rmid_pieces \
        $ra_y $ra_top $w_ra \
        $ra_top $read_notch $w_ra \
        $read_notch [expr {$height - $band}] $narrow \
        [expr {$height - $band}] $height $read_width]

    set left_notch [expr {$pdl_top + $extend}]
    column ndiff $left_x $left_width right [list \
        0 $band $left_width \
        $band $qb_y $pd_left_width \
        $qb_y $pdl_top $pd_left_width \
        $pdl_top $left_notch $pd_left_width \
        $left_notch [expr {$lq_cut - $inset}] $narrow \
        [expr {$lq_cut - $inset}] [expr {$lq_cut + $contact + $inset}] $left_width \
        [expr {$lq_cut + $contact + $inset}] $ax_l_top $w_ax \
        $ax_l_top [expr {$height - $band}] $w_ax \
        [expr {$height - $band}] $height $left_width]

    # pd_r's source widens 70 nm past its gate, so that the p tap's pSD
    # meets the column's straight edge
    column ndiff $right_x $right_width left [list \
        0 $band $right_width \
        $band $ax_r_y $w_ax \
        $ax_r_y [expr {$rqb_cut - $inset}] $w_ax \
        [expr {$rqb_cut - $inset}] [expr {$rqb_cut + $contact + $inset}] $right_width \
        [expr {$rqb_cut + $contact + $inset}] $pdr_top $pd_right_width \
        $pdr_top [expr {$pdr_top + $rule(poly_active)}] $pd_right_width \
        [expr {$pdr_top + $rule(poly_active)}] $ptap_y0 $right_width \
        $ptap_y0 [expr {$height - 30}] [expr {$ptap_x0 - $right_x}]]
    # the part beside the column starts 30 nm higher, where its grown pSD
    # keeps 0.30 um from pd_r
    rect psd $ptap_x0 $ptap_y0 [expr {$right_x + $right_width}] [expr {$height - 30}]
    rect psd [expr {$right_x + $right_width}] [expr {$ptap_y0 + 30}] $ptap_x1 [expr {$height - 30}]

    rect nwell [expr {$pmos_left_x - $rule(nwell_active)}] 0 \
               [expr {$pmos_right_x + $pmos_width + $rule(nwell_active)}] $height
    rect nsd $pmos_left_x $tap_y0 [expr {$pmos_left_x + $pmos_width}] $src_y0
    column pdiff $pmos_left_x $pmos_width left [list \
        $src_y0 [expr {$pul_y - $rule(poly_active)}] $pmos_width \
        [expr {$pul_y - $rule(poly_active)}] [expr {$pq_cut - $inset}] $w_pu \
        [expr {$pq_cut - $inset}] $pleft_top $pmos_width]
    column pdiff $pmos_right_x $pmos_width right [list \
        $pright_y0 [expr {$pqb_cut + $contact + $inset}] $pmos_width \
        [expr {$pqb_cut + $contact + $inset}] [expr {$pvdd_r_cut - $inset}] $w_pu \
        [expr {$pvdd_r_cut - $inset}] $pright_top $pmos_width]

    # --------------------------------------------------------------------------
    # Gates and poly
    # --------------------------------------------------------------------------
    set left_gate_x [expr {$left_x + $left_width - $pd_left_width}]
    gate $read_x $w_rd $qb_y $l_rd
    gate $left_gate_x $pd_left_width $qb_y $pd_left_length
    rect poly $read_x $qb_y $left_gate_x [expr {$qb_y + $l_rd}]

    # ra with the rwl pad to its right
    gate $read_x $w_ra $ra_y $l_ra
    set rpad_x [expr {$read_x + $read_width + $rule(poly_contact_active)}]
    poly_contact $rpad_x $rpad_cut
    rect poly [expr {$read_x + $w_ra}] $ra_y [expr {$rpad_x + $contact}] $ra_top

    # ax_l with the wwl pad to its left
    set ax_l_x [expr {$left_x + $left_width - $w_ax}]
    gate $ax_l_x $w_ax $ax_l_y $l_ax
    set lpad_x [expr {$read_x + $narrow + $rule(poly_contact_active)}]
    poly_contact $lpad_x $lpad_cut
    rect poly $lpad_x $ax_l_y $ax_l_x $ax_l_top

    # qb: pd_l up through gap_L to its pad and pu_l
    set qbpad_x   [expr {$pmos_left_x - $rule(poly_contact_active) - $contact}]
    set qbpad_cut $qb_route
    poly_contact $qbpad_x $qbpad_cut
    set riser_x [expr {$left_x + $left_width + $rule(poly_active)}]
    rect poly $riser_x $qb_y [expr {$riser_x + 130}] [expr {$qbpad_cut + $contact + 70}]
    rect poly [expr {$left_x + $left_width}] $qb_y [expr {$riser_x + 130}] [expr {$qb_y + 130}]
    rect poly $riser_x [expr {$qbpad_cut - 70}] [expr {$qbpad_x + $contact}] [expr {$qbpad_cut + $contact + 70}]
    pgate $pmos_left_x $w_pu $pul_y $l_pu
    if {$qbpad_cut + $contact + 70 < $pul_y} {
        rect poly [expr {$qbpad_x - 70}] $qbpad_cut [expr {$qbpad_x + $contact + 70}] [expr {$pul_y + 130}]
    }

    # q: pu_r, its pad in gap_R and pd_r
    set pur_x [expr {$pmos_right_x + $pmos_width - $w_pu}]
    pgate $pur_x $w_pu $pur_y $l_pu
    set qpad_x   [expr {$pmos_right_x + $pmos_width + $rule(poly_contact_active) + 40}]
    set qpad_cut $q_route
    poly_contact $qpad_x $qpad_cut
    gate $right_x $pd_right_width $pdr_y $pd_right_length
    rect poly [expr {$pur_x + $w_pu}] $pur_y [expr {$qpad_x + $contact}] [expr {$pur_y + $l_pu}]
    set link_y0 [min $pur_y [expr {$qpad_cut - 70}] $pdr_y]
    set link_y1 [max [expr {$pur_y + $l_pu}] [expr {$qpad_cut + $contact + 70}] [expr {$pdr_y + 130}]]
    rect poly $qpad_x $link_y0 [expr {$qpad_x + $contact}] $link_y1
    rect poly $qpad_x $pdr_y $right_x [expr {$pdr_y + 130}]

    # ax_r with the wwl pad at the right edge, shared with the next column
    gate $right_x $w_ax $ax_r_y $l_ax
    set rpad2_x  [expr {$right_x + $right_width + $rule(poly_contact_active)}]
    set rpad2_cut [max [expr {$ax_r_y + [half $l_ax] - $contact / 2}] \
                       [expr {$rule(half_band) + $rule(mirror_poly) + 70}]]
    poly_contact $rpad2_x $rpad2_cut
    rect poly [expr {$rpad2_x + $contact}] [expr {$rpad2_cut - 70}] $width [expr {$rpad2_cut + $contact + 70}]
    rect poly $right_x $ax_r_y $rpad2_x [expr {$ax_r_y + $l_ax}]

    # --------------------------------------------------------------------------
    # Contacts
    # --------------------------------------------------------------------------
    cut ndc $cut_x(read) $inset
    cut ndc $cut_x(left) $inset
    cut ndc $cut_x(right) $inset
    cut ndc $cut_x(read) $top_cut
    cut ndc $cut_x(left) $top_cut
    cut ndc $cut_x(left) $lq_cut
    cut ndc $cut_x(right) $rqb_cut
    set ptap_cut [expr {$ptap_x1 - $inset - $contact}]
    set ptap_cut_y [expr {$height - $rule(half_band) - $rule(mirror_metal1) - $contact}]
    cut psc $ptap_cut $ptap_cut_y
    cut nsc $cut_x(pleft) $tap_cut
    cut pdc $cut_x(pleft) $pq_cut
    cut pdc $cut_x(pright) $pqb_cut
    cut pdc $cut_x(pright) $pvdd_r_cut

    # --------------------------------------------------------------------------
    # Metal2 lines and metal3 tracks, x positions
    # --------------------------------------------------------------------------
    set m2 $rule(metal2_width)
    set m2s $rule(metal2_space)
    set side_pad [expr {$rule(metal2_pad) + 50}]
    # vias 205 nm from the edge keep 220 nm from the mirrored column's
    set side_x   [expr {$long + 60}]
    set rbl_x  [expr {$side_pad + $m2s + $m2 / 2}]
    # 10 nm over the space: at exactly 210 nm Magic's GDS reading joins the
    # rbl and wbl lines
    set wbl_x  [max [expr {$rbl_x + $m2 + $m2s + 10}] [expr {$cut_x(left) + $contact / 2}]]
    set vssl_x [max [expr {$wbl_x + $m2 + $m2s}] [expr {$left_x + $left_width + $m1s + $long}]]
    set vddl_x [expr {$cut_x(pleft) + $contact / 2}]
    if {$vddl_x < $vssl_x + $m2 + $m2s} {
        error "vdd line at $vddl_x is too close to the vss line at $vssl_x"
    }
    set vddr_x [expr {$cut_x(pright) + $contact / 2}]
    set vssr_x [expr {$width - $rule(mirror_metal1) - 20 - $rule(via) / 2}]
    set wwlr_x  [expr {$width - $rule(mirror_metal1) - 20 - $rule(via) / 2}]
    set wwlr_x0 [expr {$wwlr_x - $short}]
    set wblb_x [expr {$right_x - $m2s}]
    set wblb_x [max $wblb_x [expr {$vddr_x + $m2 + $m2s}]]

    # word-line tracks and the vias of their pads, the wwl track clear of the
    # vss track's via pad and the rwl via clear of the wwl pad on Metal2
    set side_height [expr {(144000 + $side_pad - 1) / $side_pad / 5 * 5 + 5}]
    set wwl_via  [expr {$lpad_cut + $contact - $short}]
    set wwl_y    [min $wwl_via [expr {$top_mid - 2 * $long - $m2s}]]
    set wwl_pad_y0 [expr {min($wwl_y, $wwl_via) - $long}]
    set wwl_pad_y1 [max [expr {$wwl_pad_y0 + $side_height}] [expr {max($wwl_y, $wwl_via) + $long}]]
    set rwl_via  [min [expr {$rpad_cut + $contact / 2}] [expr {$wwl_pad_y0 - $m2s - $long}]]
    set rwl_y    $rwl_via
    if {$rwl_via + $short <= $rpad_cut} {
        error "rwl via at $rwl_via misses its pad at $rpad_cut"
    }

    # --------------------------------------------------------------------------
    # Metal1
    # --------------------------------------------------------------------------
    # vss strip in the bottom band, to the vss line in gap_L; band metal of
    # a bit line or supply reaches the edge, where the mirrored row has the same
    rect m1 0 [expr {$mid - $short}] [expr {$vssl_x + $short}] [expr {$mid + $short}]
    rect m1 [expr {$vssl_x - $short}] [expr {$mid - $long}] [expr {$vssl_x + $short}] [expr {$mid + $long}]

    # bit-line contacts to their vias
    rect m1 [expr {$cut_x(read) - 50}] [expr {$top_mid - 125}] [expr {$rbl_x + $short}] [expr {$top_mid + 125}]
    rect m1 [expr {$rbl_x - $short}] [expr {$top_mid - $long}] [expr {$rbl_x + $short}] [expr {$top_mid + $long}]
    rect m1 [min $cut_x(left) [expr {$wbl_x - $short}]] [expr {$top_mid - $long}] \
            [max [expr {$wbl_x + $short}] [expr {$left_x + $left_width + 140}]] [expr {$top_mid + $long}]
    rect m1 [expr {$wblb_x - $long}] [expr {$mid - 130}] [expr {$cut_x(right) + $contact}] [expr {$mid + 130}]

    # q: left contact, across gap_L to the pmos contact, down the pmos column
    # and across pu_r to its pad
    rect m1 [expr {$cut_x(left) - 50}] $lq_cut [expr {$cut_x(pleft) + $contact}] [expr {$lq_cut + $contact}]
    rect m1 $cut_x(pleft) [min $q_route $lq_cut] [expr {$cut_x(pleft) + $contact}] \
            [max [expr {$pq_cut + $contact + 50}] [expr {$lq_cut + $contact}]]
    rect m1 $cut_x(pleft) $q_route [expr {$qpad_x + $contact + 50}] [expr {$q_route + $contact}]

    # qb: pad in gap_L, over pu_l to the pmos contact, and across gap_R to
    # the right contact
    rect m1 [expr {$qbpad_x - 50}] $qb_route [expr {$cut_x(pright) + $contact}] [expr {$qb_route + $contact}]
    rect m1 $cut_x(pright) [min $pqb_cut $qb_route] [expr {$cut_x(pright) + $contact}] \
            [max [expr {$pqb_cut + $contact}] [expr {$qb_route + $contact}]]
    rect m1 [expr {$cut_x(pright) - 50}] [min $pqb_cut $rqb_cut] [expr {$cut_x(right) + $contact}] \
            [max [expr {$pqb_cut + $contact}] [expr {$rqb_cut + $contact}]]
    rect m1 $cut_x(right) [expr {$rqb_cut - 50}] [expr {$cut_x(right) + $contact}] [expr {$rqb_cut + $contact + 50}]

    # vdd: tap contact and pu_r's contact under their vias, each pad grown
    # to the 0.09 um2 area of Metal1
    rect m1 [expr {$vddl_x - $short}] [expr {$tap_via - $long}] [expr {$vddl_x + 2 * $short}] [expr {$tap_via + $long}]
    rect m1 [expr {$vddr_x - $long}] [expr {$pvdd_r_via - $short}] [expr {$vddr_x + $long}] [expr {$pvdd_r_via + 2 * $short}]

    # word-line pads to the side pads and the right edge
    rect m1 [expr {$rpad_x - 50}] $rpad_cut [expr {$rpad_x + $contact + 50}] [expr {$rpad_cut + $contact}]
    rect m1 0 [expr {$rwl_via - $short}] [expr {$rpad_x + $contact + 50}] [expr {$rwl_via + $short}]
    rect m1 $lpad_x [expr {$lpad_cut - 50}] [expr {$lpad_x + $contact}] [expr {$lpad_cut + $contact + 50}]
    rect m1 0 [expr {$wwl_via - $short}] [expr {$lpad_x + $contact}] [expr {$wwl_via + $short}]
    # the ax_r via sits above the qb contact, clear of the next column's via
    rect m1 $rpad2_x [expr {$rpad2_cut - 50}] [expr {$rpad2_x + $contact}] [expr {$axr_via + $long}]
    rect m1 [expr {$wwlr_x - $short}] [expr {$axr_via - $long}] [expr {$wwlr_x + $short}] [expr {$axr_via + $long}]

    # right p tap to its via
    set rvss_via $top_mid
    rect m1 [min [expr {$ptap_cut - 65}] [expr {$vssr_x - $long}]] [expr {$ptap_cut_y - 50}] $width [expr {$rvss_via + $short}]

    # --------------------------------------------------------------------------
    # Via1, metal2, via2 and metal3
    # --------------------------------------------------------------------------
    set half_m2 [expr {$m2 / 2}]
    foreach {x y} [list $vssl_x $mid $rbl_x $top_mid $wbl_x $top_mid $wblb_x $mid \
                        $vddl_x $tap_via $vddr_x $pvdd_r_via $side_x $rwl_via $side_x $wwl_via \
                        $wwlr_x $axr_via $vssr_x $rvss_via] {
        via via1 $x $y
    }
    foreach {x} [list $rbl_x $wbl_x $vssl_x $wblb_x] {
        rect m2 [expr {$x - $half_m2}] 0 [expr {$x + $half_m2}] $height
    }
    set vdd_join [expr {($tap_via + $pvdd_r_via) / 2}]
    rect m2 [expr {$vddl_x - $half_m2}] 0 [expr {$vddl_x + $half_m2}] [expr {$vdd_join + $half_m2}]
    rect m2 [expr {$vddr_x - $half_m2}] [expr {$vdd_join - $half_m2}] [expr {$vddr_x + $half_m2}] $height
    rect m2 [expr {$vddl_x - $half_m2}] [expr {$vdd_join - $half_m2}] [expr {$vddr_x + $half_m2}] [expr {$vdd_join + $half_m2}]
    rect m2 [expr {$wblb_x + $m2 / 2 + $m2s}] [expr {$rvss_via - $long}] $width [expr {$rvss_via + $long}]

    # metal3 tracks: rwl at its pad, wwl at the ax_l pad, vss in the top band
    set m3h [expr {$rule(metal3_width) / 2}]
    set rwl_pad_y0 [max [expr {$mid + $short}] [expr {$rwl_via + $long - $side_height}]]
    rect m2 0 $rwl_pad_y0 $side_pad [expr {$rwl_pad_y0 + $side_height}]
    rect m2 0 $wwl_pad_y0 $side_pad $wwl_pad_y1
    rect m2 $wwlr_x0 [expr {min($axr_via, $wwl_y) - $long}] $width [expr {max($axr_via, $wwl_y) + $long}]

    foreach {x y} [list $side_x $rwl_y $side_x $wwl_y $wwlr_x $wwl_y $vssl_x $top_mid $vssr_x $top_mid] {
        via via2 $x $y
    }
    foreach y [list $rwl_y $wwl_y $top_mid] {
        rect m3 0 [expr {$y - $m3h}] $width [expr {$y + $m3h}]
    }
    rect m3 0 [expr {$rwl_y - $long}] [expr {$side_x + $short}] [expr {$rwl_y + $long}]
    rect m3 0 [expr {$wwl_y - $long}] [expr {$side_x + $short}] [expr {$wwl_y + $long}]
    rect m3 $wwlr_x0 [expr {$wwl_y - $long}] $width [expr {$wwl_y + $long}]
    # --------------------------------------------------------------------------
    # Labels
    # --------------------------------------------------------------------------
    label wwl m3 0 [expr {$wwl_y - $m3h}] $width [expr {$wwl_y + $m3h}]
    label rwl m3 0 [expr {$rwl_y - $m3h}] $width [expr {$rwl_y + $m3h}]
    label wbl m2 [expr {$wbl_x - $half_m2}] 0 [expr {$wbl_x + $half_m2}] $height
    label wblb m2 [expr {$wblb_x - $half_m2}] 0 [expr {$wblb_x + $half_m2}] $height
    label rbl m2 [expr {$rbl_x - $half_m2}] 0 [expr {$rbl_x + $half_m2}] $height
    label vdd m2 [expr {$vddl_x - $half_m2}] 0 [expr {$vddl_x + $half_m2}] [expr {$vdd_join - $half_m2}]
    label vss m2 [expr {$vssl_x - $half_m2}] 0 [expr {$vssl_x + $half_m2}] $height
    label q  m1 $cut_x(left) $lq_cut [expr {$cut_x(left) + $contact}] [expr {$lq_cut + $contact}] 0
    label qb m1 $cut_x(right) $rqb_cut [expr {$cut_x(right) + $contact}] [expr {$rqb_cut + $contact}] 0

    return [dict create shapes $shapes labels $labels width $width height $height \
                pitch_x $width pitch_y [expr {$height - $band}]]
}

# Cell outline in um from the sizes: width, height and area
proc bitcell::outline {sizes} {
    set cell [build $sizes]
    set width  [expr {[dict get $cell width] / 1000.0}]
    set height [expr {[dict get $cell height] / 1000.0}]
    return [dict create width $width height $height area [expr {$width * $height}]]
}

# Placement of a block of ROWS x COLUMNS cells: one {row column x y
# orientation} a cell, x and y in nm at the lower left corner of the placed
# outline, orientations as in DEF. Odd rows are mirrored about the
# horizontal axis and share the band of contacts at the edge, odd columns
# about the vertical axis and abut.
proc bitcell::placements {sizes rows columns} {
    foreach {name value} [list rows $rows columns $columns] {
        if {![string is digit -strict $value] || $value < 1} {
            error "$name must be a whole number above 0, not $value"
        }
    }
    set cell   [build $sizes]
    set placed {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set orientation [lindex {N FN FS S} [expr {($row % 2) * 2 + $column % 2}]]
            set x [expr {$column * [dict get $cell pitch_x]}]
            set y [expr {$row * [dict get $cell pitch_y]}]
            lappend placed [list $row $column $x $y $orientation]
        }
    }
    return $placed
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
