# Mixer core layout

# Draw the leaves in this session. Their scripts keep working variables at
# global level under the same names, so each one's globals are cleared after
# it, all but the places that each leaf keeps for the core in ::leaf.
set layout_folder [file dirname [file normalize [info script]]]
foreach leaf_name {transconductor quad bias decap notch c1_bank} {
    puts "core: drawing $leaf_name"
    set known [info globals]
    source [file join $layout_folder $leaf_name.tcl]
    foreach name [info globals] {
        if {$name ni $known && $name ni {known leaf}} {unset ::$name}
    }
}

namespace eval core {
    namespace upvar ::c1_bank_cell height bank_height
    namespace upvar ::c1_bank_cell width bank_width
    namespace upvar ::c1_bank_cell rail rail
    namespace upvar ::c1_bank_cell probes probes
    namespace upvar ::c1_bank_cell spine_y bank_spine
    namespace upvar ::c1_bank_cell r1_left r1_left
    namespace upvar ::notch_cell top top
    namespace upvar ::notch_cell width notch_width
    namespace upvar ::notch_cell strip notch_strip
    namespace upvar ::notch_cell m_estimate m_estimate
    namespace upvar ::notch_layout resistor_end resistor_end
    foreach name {quad bias lo replica decap} {
        variable $name [set ::leaf($name)]
    }

    # Read a leaf's outline or a label's rectangle, in the leaf's own um
    proc outline {cell} {
        load $cell
        select top cell
        return [lmap value [box values] {expr {$value * 0.005}}]
    }
    proc span {cell name} {
        return [layout::label_box $cell $name]
    }

    # Transconductor outline and pins, which follow its device sizes
    lassign [outline transconductor] gm_x1 gm_y1 gm_x2 gm_y2
    variable gm_pins {}
    foreach name {g_p s_p s_n g_n} {
        lappend gm_pins $name [span transconductor $name]
    }
    lassign [span transconductor a_p] - d1 - d2
    lassign [span transconductor vss] gv_x1 gv_y1 gv_x2 gv_y2
    lassign [span transconductor vg] vg_x1 vg_y1 vg_x2 vg_y2
    if {$vg_x1 > 2.0} {
        error "core: the transconductor's vg pin must sit at its left edge, beside the replica"
    }
    lassign [span c1_bank a] ba_x1 ba_y1 ba_x2 ba_y2
    lassign [span c1_bank b] bb_x1 bb_y1 bb_x2 bb_y2
    variable m_box [span notch m_p]

    # Edges: the ground ring, and pins deep enough for a via from above
    variable ring 6.0
    variable depth 3.0

    # Columns from the left: the replica, the transconductor, the A sheet,
    # the notch, the bank, the B sheet, the trim channel and ground spoke,
    # the bias, the quad, the vdd_if strap and the LO coupling
    variable rep_x [expr {$ring + 1.0}]
    variable gm_x [expr {$rep_x + [dict get $replica width] + 1.6 - $gm_x1}]
    variable gm_edge [expr {$gm_x + $gm_x2}]
    variable loop_x [expr {$gm_edge + 1.35}]
    variable sheet_w 20.0
    variable a_x [expr {$gm_edge + 4.0}]
    variable a_right [expr {$a_x + $sheet_w}]
    variable column_x [expr {$a_right - $ba_x2}]
    variable notch_x [expr {$a_right + ($column_x - $a_right - $notch_width) / 2.0}]
    variable b_x [expr {$column_x + $bb_x1}]
    variable b_right [expr {$b_x + $sheet_w}]
    variable trim_x {}
    foreach index {3 2 1 0} {
        lappend trim_x [expr {$b_right + 5.0 + 2.0 * $index}]
    }
    variable spoke_l [list [expr {$b_right + 13.0}] [expr {$b_right + 16.0}]]
    variable iref_x [expr {[lindex $spoke_l 0] - 1.0}]
    variable bias_x [expr {[lindex $spoke_l 1] + 2.0}]
    variable bias_right [expr {$bias_x + [dict get $bias width]}]
    variable quad_x [expr {$bias_right + 9.0}]
    variable quad_right [expr {$quad_x + [dict get $quad width]}]
    variable vdd_if_x [list [expr {$quad_right + 1.5}] [expr {$quad_right + 11.5}]]
    variable lo_x [expr {[lindex $vdd_if_x 1] + 2.0}]
    variable edge_x [expr {$lo_x + [dict get $lo width]}]

    # Rows: the banks about a centre gap for the trim and vss rails, the
    # spine (R1 and R2) near the top edge
    variable gap 10.5
    variable bank_y [expr {$gap + $bank_height}]
    variable spine_y [expr {$bank_y - $bank_spine}]
    if {$bank_y - 0.35 > $top - $ring - 1.5} {
        error "core: the bank reaches [format %.2f [expr {$bank_y - 0.35}]], into the ground ring"
    }

    # B leads pass the bias on each side, above its outline
    variable b_lead [list [expr {[dict get $bias top] + 2.5}] [expr {[dict get $bias top] + 8.5}]]
    variable b_drop [list [expr {$quad_x - 2.6}] [expr {$quad_x - 1.0}]]
    variable route_y [list [expr {[dict get $quad top] + 7.0}] [expr {[dict get $quad top] + 8.6}]]

    cellname create chipnotchmixer_core
    load chipnotchmixer_core
    box values 0 0 0 0

    # Place a leaf with its origin at x y
    proc place {name cell x y {orient 0}} {
        getcell $cell $orient child 0 0 parent [layout::snap $x]um [layout::snap $y]um
        identify $name
        select clear
    }

    # Paint m4 and m5 over a rectangle and join them with via4 all over it
    proc sheet {x1 y1 x2 y2} {
        lassign [lsort -real [list $y1 $y2]] y1 y2
        lassign [lsort -real [list $x1 $x2]] x1 x2
        layout::rect m4 $x1 $y1 $x2 $y2
        layout::rect m5 $x1 $y1 $x2 $y2
        layout::via m4 m5 [expr {$x1 + 0.3}] [expr {$y1 + 0.3}] [expr {$x2 - 0.3}] [expr {$y2 - 0.3}]
    }

    # Paint m1 and m2 over a rectangle and join them with via1 all over it,
    # unless it overlaps metal whose own vias tie it
    proc ground {x1 y1 x2 y2 {vias 1}} {
        lassign [lsort -real [list $y1 $y2]] y1 y2
        lassign [lsort -real [list $x1 $x2]] x1 x2
        layout::rect m1 $x1 $y1 $x2 $y2
        layout::rect m2 $x1 $y1 $x2 $y2
        if {$vias} {
            layout::via m1 m2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        }
    }

    # Label a net on metal that is already drawn, without making a port
    proc tag {name layer x1 y1 x2 y2} {
        layout::rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
    }

    # Length of a run, for the tables
    proc run {a b} {
        return [expr {abs($b - $a)}]
    }

    puts "core: placing the leaves"
    place xrep replica $rep_x 0
    place xgm transconductor $gm_x 0
    place xnotch notch $notch_x 0
    place xbankp c1_bank $column_x $bank_y v
    place xbankn c1_bank $column_x [expr {-$bank_y}]
    place xbias bias $bias_x 0
    place xquad quad $quad_x 0
    place xlo lo $lo_x 0
    variable decap_vdd [list [expr {$bias_x - 1.0}] [expr {[lindex $b_lead 1] + 12.0 + [dict get $decap top]}]]
    variable decap_if [list [expr {$quad_x + 20.0}] [lindex $decap_vdd 1]]
    foreach side {p n} sign {1 -1} turn {0 v} {
        place xdecap_vdd_$side decap [lindex $decap_vdd 0] [expr {$sign * [lindex $decap_vdd 1]}] $turn
        place xdecap_if_$side decap [lindex $decap_if 0] [expr {$sign * [lindex $decap_if 1]}] $turn
    }

    puts "core: drawing the ground ring and its pins"
    ground 0 [expr {$top - $ring}] $edge_x $top
    ground 0 [expr {-$top}] $edge_x [expr {$ring - $top}]
    ground 0 [expr {$ring - $top}] $ring [expr {$top - $ring}]
    ground [expr {$edge_x - $ring}] [expr {$ring - $top}] $edge_x [expr {$top - $ring}]
    variable vss_pins [list \
        left [list 0 -2.5 $depth 2.5] \
        top [list [expr {$gm_x + 8.0}] [expr {$top - $depth}] [expr {$gm_x + 18.0}] $top] \
        bottom [list [expr {$gm_x + 8.0}] [expr {-$top}] [expr {$gm_x + 18.0}] [expr {$depth - $top}]] \
        right_p [list [expr {$edge_x - $depth}] 10.0 $edge_x 20.0] \
        right_n [list [expr {$edge_x - $depth}] -20.0 $edge_x -10.0]]
    foreach {side rect} $vss_pins {
        lassign $rect x1 y1 x2 y2
        layout::via m2 m5 [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
        layout::pin vss m5 $x1 $y1 $x2 $y2
    }

    puts "core: wiring the input pins and the vg replica"

    # Stack each coil pin of the transconductor up to metal5 and run it out
    # to the left edge over the ring
    foreach {name box} $gm_pins {
        lassign $box - y1 - y2
        set x1 [expr {$gm_x - 3.4}]
        layout::rect m3 $x1 [expr {$y1 - 0.3}] [expr {$gm_x + 0.8}] [expr {$y2 + 0.3}]
        layout::via m3 m5 [expr {$x1 + 0.1}] [expr {$y1 - 0.2}] [expr {$gm_x - 0.5}] [expr {$y2 + 0.2}]
        layout::rect m5 0 [expr {$y1 - 0.2}] [expr {$x1 + 1.0}] [expr {$y2 + 0.2}]
        layout::pin $name m5 0 [expr {$y1 - 0.2}] $depth [expr {$y2 + 0.2}]
    }

    # Tie the replica's vss bar to the ring beside the left pin, and its vg
    # to the transconductor's vg pin
    ground [expr {$ring - 0.5}] -1.0 [expr {$rep_x + 1.0}] 1.0 0
    set vg_y [expr {($vg_y1 + $vg_y2) / 2.0}]
    set rep_right [expr {$rep_x + [dict get $replica width]}]
    layout::rect m3 [expr {$rep_right - 0.9}] -0.35 [expr {$gm_x + 0.9}] 0.35
    layout::via m1 m3 [expr {$gm_x + 0.1}] [expr {$vg_y - 0.25}] [expr {$gm_x + 0.8}] [expr {$vg_y + 0.25}]

    # Loop vg round the transconductor on m3, so that it reaches the replica
    # from the centre line at the right and both sides see it alike
    set loop_top [expr {$gm_y2 + 2.0}]
    set land_x [expr {$rep_x + [dict get $replica landing]}]
    foreach sign {1 -1} {
        layout::rect m3 [expr {$loop_x - 0.35}] 0 [expr {$loop_x + 0.35}] [expr {$sign * ($loop_top + 0.35)}]
        layout::rect m3 [expr {$land_x - 0.35}] [expr {$sign * ($loop_top - 0.35)}] [expr {$loop_x + 0.35}] \
            [expr {$sign * ($loop_top + 0.35)}]
        layout::rect m3 [expr {$land_x - 0.35}] 0 [expr {$land_x + 0.35}] [expr {$sign * ($loop_top + 0.35)}]
    }

    puts "core: wiring A, M and B"
    foreach side {p n} sign {1 -1} {

        # Run A from its pin down to R1 on a wide sheet, then down to the
        # transconductor's drain
        set low [expr {$spine_y - 4.0}]
        sheet $a_x [expr {$sign * $low}] $a_right [expr {$sign * ($top - $ring - 0.5)}]
        layout::rect m5 $a_x [expr {$sign * ($top - $ring - 0.5)}] $a_right [expr {$sign * $top}]
        layout::pin a_$side m5 $a_x [expr {$sign * ($top - $depth)}] $a_right [expr {$sign * $top}]
        set lead [list [expr {$d1 - 2.0}] [expr {$d2 + 2.0}]]
        sheet $a_x [expr {$sign * [lindex $lead 0]}] [expr {$a_x + 8.0}] [expr {$sign * $low}]
        layout::rect m4 [expr {$gm_edge - 0.9}] [expr {$sign * [lindex $lead 0]}] [expr {$a_x + 8.0}] [expr {$sign * [lindex $lead 1]}]
        layout::via m3 m4 [expr {$gm_edge - 0.9}] [expr {$sign * ($d1 + 0.1)}] [expr {$gm_edge - 0.1}] [expr {$sign * ($d2 - 0.1)}]

        # Run B from its pin down past R2, then on a narrower lead round the
        # bias to the quad's b bus
        sheet $b_x [expr {$sign * $low}] $b_right [expr {$sign * ($top - $ring - 0.5)}]
        layout::rect m5 $b_x [expr {$sign * ($top - $ring - 0.5)}] $b_right [expr {$sign * $top}]
        layout::pin b_$side m5 $b_x [expr {$sign * ($top - $depth)}] $b_right [expr {$sign * $top}]
        lassign $b_lead l1 l2
        sheet [expr {$b_right - 10.0}] [expr {$sign * $l1}] $b_right [expr {$sign * $low}]
        sheet $b_right [expr {$sign * $l1}] [lindex $b_drop 1] [expr {$sign * $l2}]
        lassign [dict get $quad b_bus] q1 q2
        set bus [expr {($q1 + $q2) / 2.0}]
        layout::rect m5 {*}[lrange $b_drop 0 0] [expr {$sign * ($bus - 0.8)}] {*}[lrange $b_drop 1 1] [expr {$sign * $l1}]
        set drop_x [expr {([lindex $b_drop 0] + [lindex $b_drop 1]) / 2.0}]
        layout::via m3 m5 [expr {$drop_x - 0.68}] [expr {$sign * $bus - 0.68}] [expr {$drop_x + 0.68}] [expr {$sign * $bus + 0.68}]
        layout::rect m3 [expr {$drop_x - 0.8}] [expr {$sign * $q1}] [expr {$quad_x + 1.0}] [expr {$sign * $q2}]
    }

    # Label M where the notch brings it to the edge
    lassign $m_box m1 m2 m3 m4
    foreach side {p n} sign {1 -1} {
        layout::pin m_$side m5 [expr {$notch_x + $m1}] [expr {$sign * $m2}] [expr {$notch_x + $m3}] [expr {$sign * $m4}]
    }

    puts "core: wiring the centre gap and the trim pins"

    # Join the rails of both banks across the gap
    foreach {name span} [array get rail] {
        lassign $span x1 x2
        layout::rect m3 [expr {$column_x + $x1}] [expr {-$gap}] [expr {$column_x + $x2}] $gap
    }

    # Take each trim rail out to the bottom edge: m2 across the gap and down
    # the channel, clear of the B lead, and a metal4 pin over the ring
    foreach name {trim3 trim2 trim1 trim0} y {-3.0 -5.0 -7.0 -9.0} x $trim_x {
        lassign $rail($name) x1 x2
        layout::via m2 m3 [expr {$column_x + $x1 + 0.05}] [expr {$y - 0.3}] [expr {$column_x + $x2 - 0.05}] [expr {$y + 0.3}]
        layout::rect m2 [expr {$column_x + $x1}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        layout::rect m2 [expr {$x - 0.5}] [expr {$ring + 1.0 - $top}] [expr {$x + 0.5}] [expr {$y + 0.5}]
        layout::via m2 m4 [expr {$x - 0.4}] [expr {$ring + 1.1 - $top}] [expr {$x + 0.4}] [expr {$ring + 1.9 - $top}]
        layout::rect m4 [expr {$x - 0.6}] [expr {-$top}] [expr {$x + 0.6}] [expr {$ring + 2.0 - $top}]
        layout::pin $name m4 [expr {$x - 0.6}] [expr {-$top}] [expr {$x + 0.6}] [expr {$depth - $top}]
    }

    puts "core: wiring the ground trunk and spokes"

    # Run the trunk on the centre line from the transconductor's vss pin to
    # the left spoke, tying the C2 return strip and the banks' vss rail
    lassign $rail(vss) v1 v2
    layout::rect m1 [expr {$gm_x + $gv_x1}] -2.0 [expr {$gm_x + $gv_x2}] 2.0
    ground [expr {$gm_x + $gv_x1}] -2.0 [lindex $spoke_l 0] 2.0
    layout::via m2 m3 [expr {$notch_x + 0.3}] [expr {-$notch_strip + 0.05}] [expr {$notch_x + $notch_width - 0.3}] \
        [expr {$notch_strip - 0.05}]
    layout::via m2 m3 [expr {$column_x + $v1 + 0.05}] -1.8 [expr {$column_x + $v2 - 0.05}] 1.8
    ground {*}[lrange $spoke_l 0 0] [expr {$ring - $top}] {*}[lrange $spoke_l 1 1] [expr {$top - $ring}]

    # Run the right spoke beside the quad, under the vdd_if strap, and tie
    # the quad's vss to it on each side
    variable spoke_r $vdd_if_x
    ground {*}[lrange $spoke_r 0 0] [expr {$ring - $top}] {*}[lrange $spoke_r 1 1] [expr {$top - $ring}]
    lassign [dict get $quad vss] s1 s2 s3 s4
    foreach sign {1 -1} {
        ground [expr {$quad_x + $s3}] [expr {$sign * $s2}] [lindex $spoke_r 0] [expr {$sign * $s4}]
    }

    # Tie the bias's vss rail to the left spoke
    set bias_top [dict get $bias top]
    ground [lindex $spoke_l 1] [expr {-$bias_top}] [expr {$bias_x + 1.0}] [expr {2.0 - $bias_top}] 0

    puts "core: wiring the bias"

    # Take vg from the bias along the centre line to the transconductor's loop
    set vg_track [dict get $bias vg]
    layout::rect m4 [expr {$bias_x - 1.5}] [expr {$vg_track - 0.35}] [expr {$bias_x + 0.85}] [expr {$vg_track + 0.35}]
    layout::rect m4 [expr {$bias_x - 1.5}] -0.2 [expr {$bias_x - 0.8}] [expr {$vg_track + 0.35}]
    layout::rect m4 [expr {$loop_x - 0.35}] -0.2 [expr {$bias_x - 0.8}] 0.2
    layout::via m3 m4 [expr {$loop_x - 0.3}] -0.3 [expr {$loop_x + 0.3}] 0.3

    # Bring iref from its pin at the top edge down the channel
    set iref_track [dict get $bias iref]
    set iref_y [expr {([lindex $iref_track 0] + [lindex $iref_track 1]) / 2.0}]
    layout::rect m3 [expr {$iref_x - 0.5}] [expr {$iref_y - 0.5}] [expr {$iref_x + 0.5}] 3.5
    layout::rect m2 [expr {$iref_x - 0.5}] 2.5 [expr {$iref_x + 0.5}] [expr {$top - $ring - 1.0}]
    layout::via m2 m3 [expr {$iref_x - 0.35}] 2.65 [expr {$iref_x + 0.35}] 3.35
    layout::rect m3 [expr {$iref_x - 0.5}] [expr {$iref_y - 0.5}] [expr {$bias_x + 0.9}] [expr {$iref_y + 0.5}]
    layout::via m2 m4 [expr {$iref_x - 0.4}] [expr {$top - $ring - 1.9}] [expr {$iref_x + 0.4}] [expr {$top - $ring - 1.1}]
    layout::rect m4 [expr {$iref_x - 0.6}] [expr {$top - $ring - 2.0}] [expr {$iref_x + 0.6}] $top
    layout::pin iref m4 [expr {$iref_x - 0.6}] [expr {$top - $depth}] [expr {$iref_x + 0.6}] $top

    # Take vlo and vbleed from the bias's right edge to the quad's left edge
    set vlo_track [dict get $bias vlo]
    set bleed_track [dict get $bias vbleed]
    set bleed_x [expr {$bias_right + 2.5}]
    layout::rect m4 [expr {$bias_right - 0.85}] [expr {$vlo_track - 0.35}] [expr {$quad_x - 2.9}] [expr {$vlo_track + 0.35}]
    layout::rect m4 [expr {$quad_x - 3.6}] -0.2 [expr {$quad_x - 2.9}] [expr {$vlo_track + 0.35}]
    layout::rect m4 [expr {$quad_x - 3.6}] -0.2 [expr {$quad_x + 0.5}] 0.2
    layout::rect m4 [expr {$bias_right - 0.85}] [expr {$bleed_track - 0.35}] [expr {$bleed_x + 0.4}] [expr {$bleed_track + 0.35}]
    layout::via m3 m4 [expr {$bleed_x - 0.35}] [expr {$bleed_track - 0.35}] [expr {$bleed_x + 0.35}] [expr {$bleed_track + 0.35}]
    set bl_y [dict get $quad bl_y]
    layout::rect m3 [expr {$bleed_x - 0.5}] [expr {-$bl_y - 0.5}] [expr {$bleed_x + 0.5}] [expr {$bl_y + 0.5}]
    foreach sign {1 -1} {
        set y [expr {$sign * $bl_y}]
        layout::via m3 m4 [expr {$bleed_x - 0.35}] [expr {$y - 0.35}] [expr {$bleed_x + 0.35}] [expr {$y + 0.35}]
        layout::rect m4 [expr {$bleed_x - 0.4}] [expr {$y - 0.4}] [expr {$quad_x + 0.5}] [expr {$y + 0.4}]
    }

    puts "core: wiring the supplies"

    # Feed each bleeder row from its own vdd pin over a 10 um strap, and the
    # bias from the upper row's strap; a link joins the two rows' straps
    lassign [dict get $quad vdd_strap] t1 t2 t3 t4
    variable vdd_x [list [expr {$quad_x + $t1 + 1.0}] [expr {$quad_x + $t1 + 11.0}]]
    set link_x [list [expr {$bias_right + 0.5}] [expr {$bias_right + 1.5}]]
    foreach side {p n} sign {1 -1} {
        lassign $vdd_x x1 x2
        layout::rect m4 $x1 [expr {$sign * ($t4 - 0.5)}] $x2 [expr {$sign * ($top - $ring - 0.5)}]
        layout::rect m5 $x1 [expr {$sign * ($t4 - 0.5)}] $x2 [expr {$sign * ($top - $ring - 0.5)}]
        layout::via m4 m5 [expr {$x1 + 0.3}] [expr {$sign * ($t4 + 0.5)}] [expr {$x2 - 0.3}] [expr {$sign * ($top - $ring - 0.8)}]
        layout::rect m5 {*}[lrange $vdd_x 0 0] [expr {$sign * ($top - $ring - 0.5)}] {*}[lrange $vdd_x 1 1] [expr {$sign * $top}]
        layout::pin vdd m5 {*}[lrange $vdd_x 0 0] [expr {$sign * ($top - $depth)}] {*}[lrange $vdd_x 1 1] [expr {$sign * $top}]
        set y1 [expr {$sign * ($t2 + 0.2)}]
        set y2 [expr {$sign * ($t2 + 2.2)}]
        layout::rect m3 [lindex $link_x 0] $y1 [expr {$quad_x + $t1 + 2.0}] $y2
        layout::via m2 m3 [lindex $link_x 0] $y1 [lindex $link_x 1] $y2
    }
    layout::rect m2 [lindex $link_x 0] [expr {-$t2 - 2.2}] [lindex $link_x 1] [expr {$t2 + 2.2}]
    layout::rect m2 [expr {$bias_right - 2.0}] [expr {$bias_top - 2.0}] [lindex $link_x 1] [expr {$t2 + 2.2}]

    # Bring vdd_if down to the loads from a pin on each edge, over a 10 um
    # strap on m4, and on m5 too above the gate lines
    lassign [dict get $quad vdd_if] f1 f2 f3 f4
    lassign $route_y g1 g2
    foreach side {p n} sign {1 -1} {
        set low [expr {$sign * $f3}]
        layout::rect m4 {*}[lrange $vdd_if_x 0 0] $low {*}[lrange $vdd_if_x 1 1] [expr {$sign * $top}]
        sheet {*}[lrange $vdd_if_x 0 0] [expr {$sign * ($g2 + 2.0)}] {*}[lrange $vdd_if_x 1 1] [expr {$sign * $top}]
        layout::pin vdd_if m5 {*}[lrange $vdd_if_x 0 0] [expr {$sign * ($top - $depth)}] {*}[lrange $vdd_if_x 1 1] [expr {$sign * $top}]
        layout::rect m4 [expr {$quad_x + $f1}] $low [lindex $vdd_if_x 0] [expr {$sign * $f4}]
        layout::via m3 m4 [expr {$quad_x + $f1 + 0.1}] [expr {$sign * ($f3 + 0.1)}] [expr {$quad_x + $f2 - 0.1}] [expr {$sign * ($f4 - 0.1)}]
    }

    puts "core: wiring the quad and the LO"

    # Run each IF output from its cap straight out to its edge on m4
    lassign [dict get $quad if_pin] i1 i2 i3 i4
    variable if_x [list [expr {$quad_x + $i1 + 0.5}] [expr {$quad_x + $i3 - 0.5}]]
    foreach side {p n} sign {1 -1} {
        layout::rect m4 {*}[lrange $if_x 0 0] [expr {$sign * $i2}] {*}[lrange $if_x 1 1] [expr {$sign * $top}]
        layout::pin if_$side m4 {*}[lrange $if_x 0 0] [expr {$sign * ($top - $depth)}] {*}[lrange $if_x 1 1] [expr {$sign * $top}]
    }

    # Run each gate line from its join over the quad to the LO coupling
    set join_w [dict get $quad join_w]
    set line [dict get $lo line]
    foreach side {p n} sign {1 -1} key {join_p join_n} {
        set x [expr {$quad_x + [dict get $quad $key]}]
        layout::rect m5 [expr {$x - $join_w / 2}] [expr {$sign * [dict get $quad top]}] [expr {$x + $join_w / 2}] [expr {$sign * $g2}]
        layout::rect m5 [expr {$x - $join_w / 2}] [expr {$sign * $g1}] [expr {$lo_x + [lindex $line 1]}] [expr {$sign * $g2}]
        layout::via m4 m5 [expr {$lo_x + 0.12}] [expr {$sign * $g1 + 0.12}] [expr {$lo_x + [lindex $line 1] - 0.12}] [expr {$sign * $g2 - 0.12}]
        tag gate_$side m5 [expr {$x - $join_w / 2}] [expr {$sign * $g1}] [expr {$x + $join_w / 2}] [expr {$sign * $g2}]
        port make
    }

    # Label the LO pins where the coupling cell brings them to the edge
    foreach side {p n} {
        lassign [span lo lo_$side] o1 o2 o3 o4
        layout::pin lo_$side m5 [expr {$lo_x + $o1}] $o2 [expr {$lo_x + $o3}] $o4
    }

    # Take vlo on from the quad to the gate resistors
    layout::rect m4 [expr {$quad_right - 0.5}] -0.2 [expr {$lo_x + 0.4}] 0.2
    layout::via m3 m4 [expr {$lo_x + 0.05}] -0.3 [expr {$lo_x + 0.65}] 0.3

    puts "core: wiring the decoupling"

    # Tie each decap's top plates to its supply strap and its bottom plates
    # to a spoke
    set half [dict get $decap top]
    set width [dict get $decap width]
    lassign [dict get $decap plate] p1 p2 p3 p4
    foreach sign {1 -1} {
        set cy [expr {$sign * [lindex $decap_vdd 1]}]
        set x0 [lindex $decap_vdd 0]
        layout::rect m4 [expr {$x0 + $p3 - 4.0}] [expr {$cy - 3.0}] [lindex $vdd_x 0] [expr {$cy + 3.0}]
        lassign [dict get $decap middle] c1 c2
        layout::rect m2 [lindex $spoke_l 1] [expr {$cy - 3.0}] [expr {$x0 + $c2}] [expr {$cy + 3.0}]
        layout::via m2 m3 [expr {$x0 + $c1}] [expr {$cy - 2.8}] [expr {$x0 + $c2}] [expr {$cy + 2.8}]
        set cy [expr {$sign * [lindex $decap_if 1]}]
        set x0 [lindex $decap_if 0]
        set x1 [expr {$x0 + $p3 - 4.0}]
        layout::via m4 m5 $x1 [expr {$cy - 2.7}] [expr {$x1 + 3.0}] [expr {$cy + 2.7}]
        layout::rect m5 $x1 [expr {$cy - 3.0}] [lindex $vdd_if_x 1] [expr {$cy + 3.0}]
        layout::rect m2 [expr {$x0 + $c1}] [expr {$cy - 3.0}] [lindex $spoke_r 0] [expr {$cy + 3.0}]
        layout::via m2 m3 [expr {$x0 + $c1}] [expr {$cy - 2.8}] [expr {$x0 + $c2}] [expr {$cy + 2.8}]
    }

    # Label the probed inner nets with their names in the flat netlist
    tag vg m3 [expr {$loop_x - 0.35}] 1.0 [expr {$loop_x + 0.35}] 2.0
    tag vbleed m3 [expr {$bleed_x - 0.5}] 4.0 [expr {$bleed_x + 0.5}] 5.0
    dict for {name rect} $probes {
        lassign $rect x1 y1 x2 y2
        tag xbankp_$name m2 [expr {$column_x + $x1}] [expr {$bank_y - $y2}] \
            [expr {$column_x + $x2}] [expr {$bank_y - $y1}]
    }

    # Block chip fill over the whole core, so that no unextracted metal lands
    # on the notch, the bank or the RF devices
    layout::rect fillblock 0 [expr {-$top}] $edge_x $top

    # Save the core beside its leaves, then write the GDS and the LEF from a
    # fresh Magic. Magic drops the rpm implant of a resistor cell that it
    # writes a second time in one session, and every leaf was written once.
    set folder [file join $::layout::root build layout]
    set here [pwd]
    cd $folder
    save chipnotchmixer_core
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    file delete chipnotchmixer_core.gds chipnotchmixer_core.lef
    exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile << \
        "load chipnotchmixer_core\ngds write chipnotchmixer_core.gds\nquit -noprompt\n" > /dev/null
    if {![file exists chipnotchmixer_core.gds]} {
        error "core: the second Magic session wrote no GDS"
    }
    file mkdir lef
    cd lef
    exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile << \
        "gds readonly true\ngds read ../chipnotchmixer_core.gds\nload chipnotchmixer_core\nselect top cell\nlef write ../chipnotchmixer_core.lef -hide\nquit -noprompt\n" > /dev/null
    cd $folder
    if {![file exists chipnotchmixer_core.lef]} {
        error "core: the third Magic session wrote no LEF"
    }
    cd $here
    puts "core: wrote [file join build layout chipnotchmixer_core.gds] and chipnotchmixer_core.lef"
    puts [format "core: %.3f x %.3f um, %.0f um2" $edge_x [expr {2 * $top}] [expr {2 * $top * $edge_x}]]
}

if {[file tail [lindex $::argv end]] eq [file tail [info script]]} {quit -noprompt}
