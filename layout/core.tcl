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
    namespace upvar ::c1_bank_cell half_run half_run
    namespace upvar ::notch_cell rm_high rm_high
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

    # Round a leaf's place to the 10 nm grid of the device generators
    proc grid {value} {
        return [expr {round($value * 100) / 100.0}]
    }

    # Edges: the ground ring, and pins deep enough for a via from above
    variable ring 6.0
    variable depth 3.0

    # Columns from the left: the replica, the transconductor, the A sheet,
    # the notch, the bank, the B sheet, the trim channel and ground spoke,
    # the bias, the quad, the vdd_if strap and the LO coupling
    variable rep_x [expr {$ring + 1.0}]
    variable gm_x [grid [expr {$rep_x + [dict get $replica width] + 1.6 - $gm_x1}]]
    variable gm_edge [expr {$gm_x + $gm_x2}]
    variable loop_x [expr {$gm_edge + 1.35}]
    variable sheet_w 20.0
    variable column_x [grid [expr {$gm_edge + 4.0 + $sheet_w - $ba_x2}]]
    variable a_right [expr {$column_x + $ba_x2}]
    variable a_x [expr {$a_right - $sheet_w}]
    variable notch_x [grid [expr {$a_right + ($column_x - $a_right - $notch_width) / 2.0}]]
    variable b_x [expr {$column_x + $bb_x1}]
    variable b_right [expr {$b_x + $sheet_w}]
    variable trim_x {}
    foreach index {3 2 1 0} {
        lappend trim_x [expr {$b_right + 5.0 + 2.0 * $index}]
    }
    variable spoke_l [list [expr {$b_right + 13.0}] [expr {$b_right + 16.0}]]
    variable iref_x [expr {[lindex $spoke_l 0] - 1.0}]
    variable bias_x [grid [expr {[lindex $spoke_l 1] + 2.0}]]
    variable bias_right [expr {$bias_x + [dict get $bias width]}]
    variable quad_x [grid [expr {$bias_right + 9.0}]]
    variable quad_right [expr {$quad_x + [dict get $quad width]}]
    variable vdd_if_x [list [expr {$quad_right + 1.5}] [expr {$quad_right + 11.5}]]
    variable lo_x [grid [expr {[lindex $vdd_if_x 1] + 2.0}]]
    variable edge_x [expr {$lo_x + [dict get $lo width]}]

    # Rows: the banks about a centre gap for the trim and vss rails, the
    # spine (R1 and R2) near the top edge
    variable gap 10.5
    variable bank_y [expr {$gap + $bank_height}]
    variable spine_y [expr {$bank_y - $bank_spine}]
    if {$bank_y - 0.35 > $top - $ring - 1.5} {
        error "core: the bank reaches [format %.2f [expr {$bank_y - 0.35}]], into the ground ring"
    }
    if {$spine_y - $half_run < $rm_high - $resistor_end + 0.3} {
        error "core: the a run at [format %.2f [expr {$spine_y - $half_run}]] meets the metal4 shield under RM"
    }

    # B leads pass the bias on each side, above its outline
    variable b_lead [list [expr {[dict get $bias top] + 2.5}] [expr {[dict get $bias top] + 10.5}]]
    variable b_drop [list [expr {$quad_x - 5.0}] [expr {$quad_x - 1.0}]]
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
        set stack [list [expr {$bus - 2.3}] [expr {$bus + 2.3}]]
        layout::via m3 m5 [expr {[lindex $b_drop 0] + 0.2}] [expr {$sign * [lindex $stack 0]}] [expr {[lindex $b_drop 1] - 0.2}] \
            [expr {$sign * [lindex $stack 1]}]
        layout::rect m3 [lindex $b_drop 0] [expr {$sign * [lindex $stack 0]}] [expr {$quad_x - 0.6}] [expr {$sign * [lindex $stack 1]}]
        layout::rect m3 [lindex $b_drop 0] [expr {$sign * $q1}] [expr {$quad_x + 1.0}] [expr {$sign * $q2}]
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

    lassign [dict get $quad vdd_strap] t1 t2 t3 t4

    # Shield the B leads alike on both sides: a vss plate over the channel,
    # where the trim lines pass under b_n and iref under b_p, and a vss line
    # along the bias, whose top rail is vdd and bottom rail vss
    lassign $b_lead l1 l2
    set bias_top [dict get $bias top]
    foreach sign {1 -1} {
        layout::rect m3 [expr {[lindex $trim_x end] - 1.5}] [expr {$sign * $l1}] [lindex $spoke_l 1] [expr {$sign * $l2}]
        layout::via m2 m3 [expr {[lindex $spoke_l 0] + 0.2}] [expr {$sign * ($l1 + 0.2)}] [expr {[lindex $spoke_l 1] - 0.2}] \
            [expr {$sign * ($l2 - 0.2)}]
        layout::rect m3 [lindex $spoke_l 0] [expr {$sign * ($bias_top + 0.6)}] [expr {[lindex $b_drop 0] - 0.5}] \
            [expr {$sign * ($bias_top + 1.6)}]
    }

    # The bias has vdd along its top edge and vss along its bottom, so the line
    # beside b_p is tied to vss and the one beside b_n to vdd, which evens out
    # what each B lead sees
    layout::via m2 m3 [expr {[lindex $spoke_l 0] + 0.2}] [expr {$bias_top + 0.75}] \
        [expr {[lindex $spoke_l 1] - 0.2}] [expr {$bias_top + 1.45}]
    layout::rect m2 [expr {$bias_right + 0.5}] [expr {-$bias_top - 1.6}] [expr {$bias_right + 1.5}] [expr {-$t2 - 2.0}]
    layout::via m2 m3 [expr {$bias_right + 0.55}] [expr {-$bias_top - 1.45}] [expr {$bias_right + 1.45}] [expr {-$bias_top - 0.75}]

    # Tie the bias's vss rail to the left spoke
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

    # Save the core beside its leaves, then write the GDS and the LEF from a
    # fresh Magic each. Magic drops the rpm implant of a resistor cell that it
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

    # Block chip fill over the notch, the bank and the RF devices, and
    # write the core again with the block cell placed at its origin
    cd $::layout::root
    exec -ignorestderr klayout -zz -r [file join layout fillblock.py] >@ stdout
    cd $folder
    file delete chipnotchmixer_core.gds
    exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile << \
        "gds read chipnotchmixer_fillblock.gds\nload chipnotchmixer_core\nbox 0 0 0 0\ngetcell chipnotchmixer_fillblock child 0 0 parent 0 0\ngds write chipnotchmixer_core.gds\nquit -noprompt\n" > /dev/null
    if {![file exists chipnotchmixer_core.gds]} {
        error "core: the third Magic session wrote no GDS"
    }
    file mkdir lef
    cd lef
    exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile << \
        "gds readonly true\ngds read ../chipnotchmixer_core.gds\nload chipnotchmixer_core\nselect top cell\nlef write ../chipnotchmixer_core.lef -hide\nquit -noprompt\n" > /dev/null
    cd $folder
    if {![file exists chipnotchmixer_core.lef]} {
        error "core: the fourth Magic session wrote no LEF"
    }
    cd $here
    puts "core: wrote [file join build layout chipnotchmixer_core.gds] and chipnotchmixer_core.lef"
    puts [format "core: %.3f x %.3f um, %.0f um2" $edge_x [expr {2 * $top}] [expr {2 * $top * $edge_x}]]

    # Report the straps that this cell adds to the notch path
    notch_layout::strap_header chipnotchmixer_core
    set sheet_cuts [layout::cut_count via4 [expr {$sheet_w - 0.6}] [expr {$top - $ring - 0.5 - $spine_y + 4.0 - 0.6}]]
    set a_lead [run $gm_edge [expr {$a_x + 4.0}]]
    set b_across [run $b_right [lindex $b_drop 1]]
    set drop_area [list [expr {[run {*}$b_drop] - 0.4}] 4.6]
    set drop_cuts "[layout::cut_count via4 {*}$drop_area] via4, [layout::cut_count via3 {*}$drop_area] via3"
    foreach side {p n} {
        notch_layout::strap "a_$side pin to R1" "m4 + m5" $sheet_w [expr {$top - $depth / 2.0 - $spine_y}] \
            "a_$side: on the sheet" "R1: 0 cuts, abutted"
        notch_layout::strap "b_$side pin to R2" "m4 + m5" $sheet_w [expr {$top - $depth / 2.0 - $spine_y}] \
            "b_$side: on the sheet" "R2: 0 cuts, abutted"
        notch_layout::strap "A to gm, down" "m4 + m5" 8.0 [expr {$spine_y - ($d1 + $d2) / 2.0}] \
            "A sheet: abutted" "A to gm, across"
        notch_layout::strap "A to gm, across" m4 [expr {$d2 - $d1 + 4.0}] $a_lead \
            "A to gm, down" "a_$side of gm: [layout::cut_count via3 0.8 [expr {$d2 - $d1 - 0.2}]] via3"
        notch_layout::strap "B to quad, down" "m4 + m5" 10.0 [expr {$spine_y - ($l1 + $l2) / 2.0}] \
            "B sheet: abutted" "B to quad, across"
        notch_layout::strap "B to quad, across" "m4 + m5" [expr {$l2 - $l1}] $b_across \
            "B to quad, down" "B to quad, drop"
        notch_layout::strap "B to quad, drop" m5 [run {*}$b_drop] [expr {$l1 - $bus}] \
            "B to quad, across" "b_$side of quad: $drop_cuts"
        notch_layout::strap "B to quad, bus" m3 [expr {$q2 - $q1}] [run [lindex $b_drop 1] $quad_x] \
            "B to quad, drop" "b_$side of quad: abutted"
    }
    puts [format "core: wiring capacitance expected at m_p and at m_n, each about %.2f fF, the notch's own" $m_estimate]

    # Report the ground network between its named points. The ring is m1
    # and m2 all round; its junctions are the pins, the spokes and the corners.
    puts "chipnotchmixer_core: ground network (um; cuts counted as Magic writes them)"
    set y_ring [expr {$top - $ring / 2.0}]
    set x_left [expr {$ring / 2.0}]
    set x_right [expr {$edge_x - $ring / 2.0}]
    set spoke_lx [expr {([lindex $spoke_l 0] + [lindex $spoke_l 1]) / 2.0}]
    set spoke_rx [expr {([lindex $spoke_r 0] + [lindex $spoke_r 1]) / 2.0}]
    set pin_x [expr {$gm_x + 13.0}]
    set pin_cuts {}
    foreach {side rect} $vss_pins {
        lassign $rect x1 y1 x2 y2
        set area [list [expr {$x2 - $x1 - 0.4}] [expr {$y2 - $y1 - 0.4}]]
        dict set pin_cuts $side "via2*[layout::cut_count via2 {*}$area]+via3*[layout::cut_count via3 {*}$area]+via4*[layout::cut_count via4 {*}$area]"
    }
    layout::path vss pin_left ring_left - 0 0 [dict get $pin_cuts left] "left pin, beside the s pins"
    layout::path vss ring_left corner_tl "m1+m2" $ring [run 0 $y_ring] - "ring, left side"
    layout::path vss ring_left corner_bl "m1+m2" $ring [run 0 $y_ring] - "ring, left side"
    foreach side {top bottom} corner {tl bl} far {tr br} sign {1 -1} {
        set tag [expr {$sign > 0 ? "p" : "n"}]
        layout::path vss pin_$side ring_$side - 0 0 [dict get $pin_cuts $side] "$side pin"
        layout::path vss corner_$corner ring_$side "m1+m2" $ring [run $x_left $pin_x] - "ring, $side side"
        layout::path vss ring_$side spoke_l_$tag "m1+m2" $ring [run $pin_x $spoke_lx] - "ring, $side side"
        layout::path vss spoke_l_$tag spoke_r_$tag "m1+m2" $ring [run $spoke_lx $spoke_rx] - "ring, $side side"
        layout::path vss spoke_r_$tag corner_$far "m1+m2" $ring [run $spoke_rx $x_right] - "ring, $side side"
    }
    layout::path vss corner_tr ring_right_p "m1+m2" $ring [run $y_ring 15.0] - "ring, right side"
    layout::path vss ring_right_p ring_right_n "m1+m2" $ring 30.0 - "ring, right side"
    layout::path vss ring_right_n corner_br "m1+m2" $ring [run -15.0 -$y_ring] - "ring, right side"
    layout::path vss pin_right_p ring_right_p - 0 0 [dict get $pin_cuts right_p] "right pin"
    layout::path vss pin_right_n ring_right_n - 0 0 [dict get $pin_cuts right_n] "right pin"
    layout::path vss ring_left replica "m1+m2" 2.0 [run $ring [expr {$rep_x + 1.0}]] - "replica tie"
    set spoke_w [run {*}$spoke_l]
    set dv [lindex $decap_vdd 1]
    set bias_y [expr {1.0 - $bias_top}]
    foreach tag {p n} sign {1 -1} {
        layout::path vss spoke_l_$tag decap_vdd_$tag "m1+m2" $spoke_w [run $dv $y_ring] - "left spoke"
        set to [expr {$tag eq "p" ? "trunk_right" : "spoke_bias"}]
        set far [expr {$tag eq "p" ? 0.0 : $bias_y}]
        layout::path vss decap_vdd_$tag $to "m1+m2" $spoke_w [run $dv [expr {abs($far)}]] - "left spoke"
    }
    layout::path vss spoke_bias trunk_right "m1+m2" $spoke_w [run $bias_y 0] - "left spoke"
    layout::path vss spoke_bias bias "m1+m2" 2.0 [expr {[run $spoke_lx $bias_x] + [dict get $bias width] / 2.0}] - \
        "bias vss rail"
    set c2_x [expr {$notch_x + $notch_width / 2.0}]
    set rail_x [expr {$column_x + ($v1 + $v2) / 2.0}]
    set gm_tie [expr {$gm_x + ($gv_x1 + $gv_x2) / 2.0}]
    layout::path vss gm c2 "m1+m2" 4.0 [run $gm_tie $c2_x] - "trunk"
    layout::path vss c2 rail "m1+m2" 4.0 [run $c2_x $rail_x] - "trunk"
    layout::path vss rail trunk_right "m1+m2" 4.0 [run $rail_x $spoke_lx] - "trunk"
    layout::path vss c2 c2_strip - 0 0 via2*[layout::cut_count via2 [expr {$notch_width - 0.6}] [expr {2 * $notch_strip - 0.1}]] \
        "C2 return strip on the trunk"
    layout::path vss rail rail_bank - 0 0 via2*[layout::cut_count via2 [expr {$v2 - $v1 - 0.1}] 3.6] "bank vss rail on the trunk"
    layout::path vss rail_bank bank_p m3 [run $v1 $v2] $gap - "bank vss rail"
    layout::path vss rail_bank bank_n m3 [run $v1 $v2] $gap - "bank vss rail"
    set di [lindex $decap_if 1]
    set quad_y [expr {($s2 + $s4) / 2.0}]
    set spoke_rw [run {*}$spoke_r]
    foreach tag {p n} {
        layout::path vss spoke_r_$tag decap_if_$tag "m1+m2" $spoke_rw [run $di $y_ring] - "right spoke"
        layout::path vss decap_if_$tag quad_$tag "m1+m2" $spoke_rw [run $di $quad_y] - "right spoke"
        layout::path vss quad_$tag lo "m1+m2" $spoke_rw $quad_y - "right spoke"
        layout::path vss quad_$tag quad "m1+m2" 2.0 [expr {[run [expr {$quad_x + $s3}] $spoke_rx] + $quad_y}] - \
            "quad vss link and strap"
        layout::path vss decap_if_$tag decap_if_plate_$tag m2 6.0 [run [expr {[lindex $decap_if 0] + $c1}] $spoke_rx] \
            via2*[layout::cut_count via2 [expr {$c2 - $c1}] 5.6] "decap return"
        layout::path vss decap_vdd_$tag decap_vdd_plate_$tag m2 6.0 [run [expr {[lindex $decap_vdd 0] + $c1}] $spoke_lx] \
            via2*[layout::cut_count via2 [expr {$c2 - $c1}] 5.6] "decap return"
    }
    layout::tie vss replica xbias_dr
    layout::tie vss quad if_* b_*
    layout::tie vss lo gate_* lo_*
    layout::tie vss quad xbias_v0 xbias_vlo vdd_if
    layout::tie vss bank_p xbankp_*
    layout::tie vss bank_n xbankn_*
    layout::tie vss c2_strip xnotch_* m_*
    layout::tie vss gm xgm_* g_* s_* a_* vg
    layout::tie vss bias iref xbias_* vbleed
    layout::tie vss decap_vdd_plate_p,decap_vdd_plate_n vdd
    layout::tie vss rail trim* net_* *

    # Report the supply networks: each strap from its pin to the devices it
    # feeds, and the decaps on it
    puts "chipnotchmixer_core: supply networks (um; cuts counted as Magic writes them)"
    set strap_mid [expr {($t2 + $t4) / 2.0}]
    set link_w [run {*}$link_x]
    foreach tag {p n} side {top bottom} {
        layout::path vdd pin_$side decap_$tag "m4+m5" [run {*}$vdd_x] [run [expr {$top - $depth / 2.0}] $dv] - "vdd strap"
        layout::path vdd decap_$tag strap_$tag "m4+m5" [run {*}$vdd_x] [run $dv $strap_mid] - "vdd strap"
        layout::path vdd decap_$tag decap_plate_$tag m4 6.0 [run [expr {[lindex $decap_vdd 0] + $p3 - 2.0}] [lindex $vdd_x 0]] - \
            "decap top plates"
        layout::path vdd strap_$tag link_$tag m3 2.0 [expr {[run [lindex $link_x 0] [expr {$quad_x + $t1}]] + [run {*}$vdd_x] / 2.0}] \
            via2*[layout::cut_count via2 $link_w 2.0] "vdd link to the bias and across"
    }
    layout::path vdd link_p link_n m2 $link_w [expr {2 * ($t2 + 1.2)}] - "vdd link between the rows"
    layout::path vdd link_p bias m2 2.4 [expr {[dict get $bias width] / 2.0 + 2.0}] - "bias vdd rail"
    set f_mid [expr {($f3 + $f4) / 2.0}]
    foreach tag {p n} side {top bottom} {
        layout::path vdd_if pin_$side decap_$tag "m4+m5" [run {*}$vdd_if_x] [run [expr {$top - $depth / 2.0}] $di] - \
            "vdd_if strap"
        layout::path vdd_if decap_$tag route_$tag "m4+m5" [run {*}$vdd_if_x] [run $di [expr {$g2 + 2.0}]] - "vdd_if strap"
        layout::path vdd_if route_$tag loads_$tag m4 [run {*}$vdd_if_x] [run [expr {$g2 + 2.0}] $f_mid] - \
            "vdd_if strap, under the gate line"
        layout::path vdd_if decap_$tag decap_plate_$tag m5 6.0 [run [expr {[lindex $decap_if 0] + $p3 - 2.0}] [lindex $vdd_if_x 0]] \
            via4*[layout::cut_count via4 3.0 5.4] "decap top plates"
        layout::path vdd_if loads_$tag loads m4 [run $f3 $f4] [run [expr {$quad_x + $f2}] [lindex $vdd_if_x 0]] \
            via3*[layout::cut_count via3 [expr {$f2 - $f1 - 0.2}] [expr {$f4 - $f3 - 0.2}]] "link to the loads"
    }
    layout::tie vdd strap_p xbias_dp
    layout::tie vdd strap_p,strap_n b_p b_n
    layout::tie vdd bias xbias_* iref vg vbleed
    layout::tie vdd decap_plate_p,decap_plate_n vss
    layout::tie vdd strap_p *
    layout::tie vdd_if loads if_*
    layout::tie vdd_if decap_plate_p,decap_plate_n vss
    layout::tie vdd_if loads *
}

if {[file tail [lindex $::argv end]] eq [file tail [info script]]} {quit -noprompt}
