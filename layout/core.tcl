# Mixer core layout

# Draw the leaves in this session. Their scripts keep working variables at
# global level under the same names, so each one's globals are cleared after it.
set layout_folder [file dirname [file normalize [info script]]]
foreach leaf {transconductor quad bias notch c1_bank} {
    puts "core: drawing $leaf"
    set known [info globals]
    source [file join $layout_folder $leaf.tcl]
    foreach name [info globals] {
        if {$name ni $known && $name ne "known"} {unset ::$name}
    }
}

namespace eval core {
    namespace upvar ::c1_bank_cell height bank_height
    namespace upvar ::c1_bank_cell width bank_width
    namespace upvar ::c1_bank_cell rail rail
    namespace upvar ::c1_bank_cell probes probes
    namespace upvar ::c1_bank_cell row0 bank_row0
    namespace upvar ::c1_bank_cell cf_rows cf_rows
    namespace upvar ::c1_bank_cell ca_outer ca_outer
    namespace upvar ::c1_bank_cell plate bank_plate
    namespace upvar ::notch_cell inner notch_inner
    namespace upvar ::notch_cell block_margin notch_margin
    namespace upvar ::notch_cell c2_left notch_c2_left
    namespace upvar ::notch_cell rm_left notch_rm_left
    namespace upvar ::notch_cell rm_right notch_rm_right
    namespace upvar ::notch_cell rr_left notch_rr_left
    namespace upvar ::notch_cell rr_right notch_rr_right
    namespace upvar ::notch_cell height notch_height
    namespace upvar ::notch_cell cap notch_cap
    namespace upvar ::notch_cell m_estimate m_estimate
    namespace upvar ::notch_layout plate_gap plate_gap

    variable pitch 10.0
    variable via4_rule {0.19 0.8 0.8}

    # Read a leaf's outline or a pin's span, in the leaf's own um
    proc outline {cell} {
        load $cell
        select top cell
        return [lmap value [box values] {expr {$value * 0.005}}]
    }
    proc span {cell name} {
        load $cell
        findlabel $name
        lassign [lmap value [box values] {expr {$value * 0.005}}] x1 y1 x2 y2
        return [list $y1 $y2]
    }

    # Leaf outlines and pins that follow the device sizes
    variable gm_width [lindex [outline transconductor] 2]
    variable gm_pins {}
    foreach name {g_p s_p s_n g_n} {
        lappend gm_pins $name [span transconductor $name]
    }
    variable gm_drain [span transconductor a_p]
    variable bank_a [span c1_bank a]
    variable bank_b [span c1_bank b]

    # Leaf outlines and pins of the quad and the bias, in each leaf's own um
    variable quad_width 75.7
    variable quad_top 27.73
    variable quad_b {9.34 11.34}
    variable quad_if {0.35 1.45}
    variable quad_gate {p {4.6 5.4} n {55.24 56.04}}
    variable quad_vss {56.84 58.84}
    variable quad_vdd_if {64.12 66.22}
    variable bias_width 109.9
    variable bias_half 31.49
    variable bias_vss_end 57.68
    variable bias_tracks {vg {2.7 3.7} vbleed {-2.1 -1.1} iref {-3.7 -2.7}}
    variable bias_gate {5.7 6.9}
    variable bias_lo {83.74 84.74}

    # Columns: input pins and the vg return, transconductor, left channel,
    # bank column, right channel, quad with the bias above it
    variable margin 10.0
    variable gm_x $margin
    variable column_x 92.0
    variable lead_width 20.0
    variable right_x [expr {$column_x + $bank_width}]
    variable channel [expr {$right_x + 23.0}]
    variable quad_x [expr {$right_x + 49.0}]
    variable bias_x $quad_x
    variable edge_x [expr {$bias_x + $bias_width + 10.0}]

    # Rows: the notch sets the height. C2P sits on the bank grid in the
    # block next to CF1, so the bank origin follows from the notch's gap.
    variable c2_bottom [expr {$notch_inner / 2.0}]
    variable bank_y [expr {$c2_bottom - $notch_margin - $plate_gap \
        - ($cf_rows * $pitch - $bank_row0)}]
    variable gap [expr {$bank_y - $bank_height}]
    variable top [expr {$notch_height / 2.0}]
    variable notch_x [expr {$column_x + $ca_outer + $notch_margin - $notch_c2_left}]
    variable bias_y [expr {$top - $bias_half}]

    # Check that both banks' plates share one grid, mirrored about y = 0
    variable first_plate [expr {$bank_y - $bank_row0 - $bank_plate}]
    variable offset [expr {fmod($first_plate + 1000 * $pitch, $pitch)}]
    variable rest [expr {fmod(2 * $offset + $bank_plate, $pitch)}]
    if {min($rest, $pitch - $rest) > 1e-6} {
        error "core: the two banks are off one grid (plate edge at [format %.3f $first_plate])"
    }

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
        layout::rect m4 $x1 $y1 $x2 $y2
        layout::rect m5 $x1 $y1 $x2 $y2
        layout::via m4 m5 [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }

    # Count the via4 cuts that Magic writes over a painted via4 area
    proc via4_count {x1 y1 x2 y2} {
        variable via4_rule
        lassign $via4_rule border size space
        set along [expr {int(floor((abs($x2 - $x1) - 2 * $border + $space) / ($size + $space) + 1e-6))}]
        set across [expr {int(floor((abs($y2 - $y1) - 2 * $border + $space) / ($size + $space) + 1e-6))}]
        return [expr {max($along, 0) * max($across, 0)}]
    }

    # Label a net on metal that is already drawn, without making a port
    proc tag {name layer x1 y1 x2 y2} {
        layout::rect $layer $x1 $y1 $x2 $y2
        label $name c $layer
    }

    puts "core: placing the leaves"
    place xgm transconductor $gm_x 0
    place xbankp c1_bank $column_x $bank_y v
    place xbankn c1_bank $column_x [expr {-$bank_y}]
    place xnotch notch $notch_x [expr {-$top}]
    place xquad quad $quad_x 0
    place xbias bias $bias_x $bias_y

    puts "core: wiring the input pins"

    # Stack each coil pin of the transconductor up to metal5 at the left edge
    foreach {name span} $gm_pins {
        lassign $span y1 y2
        layout::rect m3 1.0 [expr {$y1 - 1.0}] [expr {$gm_x + 0.5}] [expr {$y2 + 1.0}]
        layout::via m3 m5 1.0 [expr {$y1 - 0.8}] 8.0 [expr {$y2 + 0.8}]
        layout::pin $name m5 0 [expr {$y1 - 0.8}] 1.0 [expr {$y2 + 0.8}]
    }

    puts "core: wiring A, M and B"
    variable a_y [expr {$bank_y - ([lindex $bank_a 0] + [lindex $bank_a 1]) / 2.0}]
    variable b_y [expr {$bank_y - ([lindex $bank_b 0] + [lindex $bank_b 1]) / 2.0}]
    variable lead_low [expr {$a_y - 6.0}]
    variable gm_edge [expr {$gm_x + $gm_width}]
    foreach side {p n} sign {1 -1} {

        # Run A and B from their pins at the top edge straight to R1 and R2
        foreach x [list [expr {$column_x - $lead_width}] $right_x] {
            sheet $x [expr {$sign * $lead_low}] [expr {$x + $lead_width}] [expr {$sign * ($top - 1.2)}]
            layout::rect m4 $x [expr {$sign * ($top - 1.2)}] [expr {$x + $lead_width}] [expr {$sign * $top}]
            layout::rect m5 $x [expr {$sign * ($top - 1.2)}] [expr {$x + $lead_width}] [expr {$sign * $top}]
        }
        layout::pin a_$side m5 [expr {$column_x - $lead_width}] [expr {$sign * ($top - 1.0)}] \
            $column_x [expr {$sign * $top}]
        layout::pin b_$side m5 $right_x [expr {$sign * ($top - 1.0)}] \
            [expr {$right_x + $lead_width}] [expr {$sign * $top}]

        # Branch A down to the transconductor drain
        lassign $gm_drain d1 d2
        set low_x [expr {$column_x - $lead_width}]
        layout::rect m4 $low_x [expr {$sign * ($d1 - 2.0)}] [expr {$low_x + 6.0}] [expr {$sign * $lead_low}]
        layout::rect m4 [expr {$gm_edge + 0.5}] [expr {$sign * ($d1 - 2.0)}] [expr {$low_x + 6.0}] [expr {$sign * ($d2 + 2.0)}]
        layout::via m3 m4 [expr {$gm_edge + 0.6}] [expr {$sign * ($d1 + 0.1)}] \
            [expr {$gm_edge + 4.4}] [expr {$sign * ($d2 - 0.1)}]
        layout::rect m3 [expr {$gm_edge - 0.5}] [expr {$sign * $d1}] [expr {$gm_edge + 4.5}] [expr {$sign * $d2}]

        # Branch B down to the quad input on both metals, because it is in
        # series with the quad's input resistance
        lassign $quad_b q1 q2
        set low_x [expr {$right_x + $lead_width - 10.0}]
        sheet $low_x [expr {$sign * ($q1 - 2.0)}] [expr {$low_x + 10.0}] [expr {$sign * $lead_low}]
        sheet $low_x [expr {$sign * ($q1 - 2.0)}] [expr {$quad_x - 5.0}] [expr {$sign * ($q2 + 2.0)}]
        layout::rect m4 [expr {$quad_x - 5.5}] [expr {$sign * ($q1 - 2.0)}] [expr {$quad_x - 0.5}] [expr {$sign * ($q2 + 2.0)}]
        layout::via m3 m4 [expr {$quad_x - 4.4}] [expr {$sign * ($q1 + 0.1)}] \
            [expr {$quad_x - 0.6}] [expr {$sign * ($q2 - 0.1)}]
        layout::rect m3 [expr {$quad_x - 4.5}] [expr {$sign * $q1}] [expr {$quad_x + 0.5}] [expr {$sign * $q2}]

        # Label M and the C2 return where the notch brings them to the edge
        set m1 [expr {$notch_x + $notch_rm_left}]
        set m2 [expr {$notch_x + $notch_rm_right}]
        layout::pin m_$side m4 $m1 [expr {$sign * ($top - $notch_cap)}] $m2 [expr {$sign * $top}]
        layout::pin vss m3 [expr {$notch_x + $notch_rr_left}] [expr {$sign * ($top - $notch_cap)}] \
            [expr {$notch_x + $notch_rr_right}] [expr {$sign * $top}]
    }

    puts "core: wiring the centre gap"

    # Join the rails of both banks across the gap
    foreach {name span} [array get rail] {
        lassign $span x1 x2
        layout::rect m3 [expr {$column_x + $x1}] [expr {-$gap}] [expr {$column_x + $x2}] $gap
    }

    # Run the vss trunk from the transconductor to the bank rail. It meets the
    # notch spine on the spine's own substrate tap, which has the via2.
    lassign $rail(vss) v1 v2
    layout::rect m1 [expr {$gm_edge - 0.5}] -1.5 [expr {$gm_edge + 3.0}] 1.5
    layout::via m1 m2 [expr {$gm_edge + 0.8}] -1.3 [expr {$gm_edge + 2.8}] 1.3
    layout::rect m2 [expr {$gm_edge + 0.6}] -1.5 [expr {$column_x + $v2}] 1.5
    layout::via m2 m3 [expr {$column_x + $v1 + 0.05}] -1.3 [expr {$column_x + $v2 - 0.05}] 1.3

    # Assign the right channel's tracks, metal3 running up and down and
    # metal2 across
    variable track
    set index 0
    foreach name {vg vss vbleed iref vdd trim3 trim2 trim1 trim0} {
        set track($name) [expr {$channel + 2.5 * $index}]
        incr index
    }

    # Run a metal3 track at x from y1 to y2, with via2 at the ends that turn
    proc riser {x y1 y2 {turns {}}} {
        layout::rect m3 [expr {$x - 0.5}] [expr {min($y1, $y2) - 0.5}] [expr {$x + 0.5}] [expr {max($y1, $y2) + 0.5}]
        foreach y $turns {
            layout::via m2 m3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
        }
    }

    # Run a metal2 line at y from x1 to x2
    proc runner {y x1 x2} {
        layout::rect m2 [expr {min($x1, $x2) - 0.5}] [expr {$y - 0.5}] [expr {max($x1, $x2) + 0.5}] [expr {$y + 0.5}]
    }

    # Take each trim rail out to the bottom edge
    foreach name {trim3 trim2 trim1 trim0} y {-3.0 -5.0 -7.0 -9.0} {
        lassign $rail($name) x1 x2
        layout::via m2 m3 [expr {$column_x + $x1 + 0.05}] [expr {$y - 0.3}] \
            [expr {$column_x + $x2 - 0.05}] [expr {$y + 0.3}]
        runner $y [expr {$column_x + $x1}] $track($name)
        riser $track($name) $y [expr {-$top + 0.5}] [list $y]
        layout::pin $name m3 [expr {$track($name) - 0.5}] [expr {-$top}] \
            [expr {$track($name) + 0.5}] [expr {1.0 - $top}]
    }

    puts "core: wiring the bias"

    # Take vg from the bias across the gap and round the transconductor to its pin
    set vg_y [expr {$bias_y + 3.2}]
    set vg_left [expr {$gm_edge + 5.5}]
    set vg_over 47.5
    riser $track(vg) 6.0 $vg_y [list 6.0 $vg_y]
    runner $vg_y $track(vg) [expr {$bias_x - 0.8}]
    runner 6.0 $vg_left $track(vg)
    layout::rect m2 [expr {$vg_left - 0.5}] 5.5 [expr {$vg_left + 0.5}] [expr {$vg_over + 0.5}]
    runner $vg_over 6.0 $vg_left
    layout::rect m2 5.5 -0.3 6.5 [expr {$vg_over + 0.5}]
    layout::via m1 m2 5.6 -0.25 6.4 0.25
    layout::rect m1 5.5 -0.3 [expr {$gm_x + 0.5}] 0.3

    # Join the bias tracks to the channel, vias clear of the bias pins
    foreach name {vg vbleed iref} {
        lassign [dict get $bias_tracks $name] y1 y2
        layout::rect m3 [expr {$bias_x - 1.4}] [expr {$bias_y + $y1}] [expr {$bias_x + 0.5}] [expr {$bias_y + $y2}]
        layout::via m2 m3 [expr {$bias_x - 1.3}] [expr {$bias_y + $y1 + 0.15}] \
            [expr {$bias_x - 0.6}] [expr {$bias_y + $y2 - 0.15}]
    }

    # Take vbleed down to the quad
    set vbleed_y [expr {$bias_y - 1.6}]
    riser $track(vbleed) 0 $vbleed_y [list 0 $vbleed_y]
    runner $vbleed_y $track(vbleed) [expr {$bias_x - 0.8}]
    runner 0 $track(vbleed) [expr {$quad_x - 2.0}]
    layout::via m2 m4 [expr {$quad_x - 2.5}] -0.2 [expr {$quad_x - 1.5}] 0.2
    layout::rect m4 [expr {$quad_x - 2.6}] -0.3 [expr {$quad_x + 0.5}] 0.3

    # Take iref up to the top edge
    set iref_y [expr {$bias_y - 3.2}]
    riser $track(iref) $iref_y [expr {$top - 0.5}] [list $iref_y]
    runner $iref_y $track(iref) [expr {$bias_x - 0.8}]
    layout::pin iref m3 [expr {$track(iref) - 0.5}] [expr {$top - 1.0}] [expr {$track(iref) + 0.5}] $top

    # Join the vss of the quad and the bias, and bring it to the bank rail
    set vss_y [expr {$bias_y - $bias_half + 1.0}]
    riser $track(vss) 3.0 $vss_y [list 3.0 $vss_y]
    runner $vss_y $track(vss) [expr {$bias_x + 1.0}]
    runner 3.0 [expr {$column_x + $v1}] $track(vss)
    layout::via m2 m3 [expr {$column_x + $v1 + 0.05}] 2.7 [expr {$column_x + $v2 - 0.05}] 3.3
    lassign $quad_vss s1 s2
    layout::rect m2 [expr {$quad_x + $s1}] [expr {$quad_top - 1.0}] \
        [expr {$quad_x + min($s2, $bias_vss_end)}] [expr {$bias_y - $bias_half + 0.5}]

    # Join the vdd of the quad and the bias at the top edge
    set vdd_low [expr {$quad_top - 1.0}]
    set vdd_high [expr {$top - 1.0}]
    riser $track(vdd) $vdd_low $vdd_high [list $vdd_low $vdd_high]
    layout::rect m2 [expr {$track(vdd) - 0.5}] [expr {$quad_top - 2.0}] [expr {$quad_x + 1.0}] $quad_top
    layout::rect m2 [expr {$track(vdd) - 0.5}] [expr {$top - 2.0}] [expr {$bias_x + 1.0}] $top
    layout::pin vdd m2 [expr {$bias_x - 3.0}] [expr {$top - 1.0}] [expr {$bias_x - 1.0}] $top

    # Bring the LO gate lines down to the quad, gate_p over gate_n on metal5
    lassign $bias_gate g1 g2
    set bias_edge [expr {$bias_x + $bias_width}]
    foreach side {p n} sign {1 -1} {
        layout::rect m4 [expr {$bias_edge - 0.5}] [expr {$bias_y + $sign * $g1}] $edge_x [expr {$bias_y + $sign * $g2}]
        layout::pin gate_$side m4 [expr {$edge_x - 1.0}] [expr {$bias_y + $sign * $g1}] $edge_x [expr {$bias_y + $sign * $g2}]
    }
    lassign [dict get $quad_gate n] n1 n2
    set gate_n_y [expr {$quad_top + 8.0}]
    set drop [expr {$bias_edge + 2.0}]
    layout::rect m4 $drop [expr {$gate_n_y - 0.6}] [expr {$drop + 1.2}] [expr {$bias_y - $g1}]
    layout::rect m4 [expr {$quad_x + $n1}] [expr {$gate_n_y - 0.6}] [expr {$drop + 1.2}] [expr {$gate_n_y + 0.6}]
    layout::rect m4 [expr {$quad_x + $n1}] [expr {$quad_top - 0.5}] [expr {$quad_x + $n2}] [expr {$gate_n_y + 0.6}]
    lassign [dict get $quad_gate p] p1 p2
    set gate_p_y [expr {$quad_top + 4.5}]
    set drop [expr {$bias_edge + 5.0}]
    set gate_y [expr {$bias_y + ($g1 + $g2) / 2.0}]
    layout::via m4 m5 $drop [expr {$gate_y - 0.75}] [expr {$drop + 1.6}] [expr {$gate_y + 0.75}]
    layout::rect m5 $drop [expr {$gate_p_y - 0.8}] [expr {$drop + 1.6}] $gate_y
    layout::rect m5 [expr {$quad_x + $p1 - 0.6}] [expr {$gate_p_y - 0.8}] [expr {$drop + 1.6}] [expr {$gate_p_y + 0.8}]
    layout::via m4 m5 [expr {$quad_x + $p1 - 0.6}] [expr {$gate_p_y - 0.75}] \
        [expr {$quad_x + $p2 + 0.6}] [expr {$gate_p_y + 0.75}]
    layout::rect m4 [expr {$quad_x + $p1}] [expr {$quad_top - 0.5}] [expr {$quad_x + $p2}] $gate_p_y

    # Take vdd_if and lo_n to the right edge, and lo_p at the top edge
    lassign $quad_vdd_if f1 f2
    set vdd_if_y [expr {$quad_top + 12.5}]
    layout::rect m2 [expr {$quad_x + $f1}] [expr {$quad_top - 0.5}] [expr {$quad_x + $f2}] [expr {$vdd_if_y + 1.0}]
    layout::rect m2 [expr {$quad_x + $f1}] [expr {$vdd_if_y - 1.0}] $edge_x [expr {$vdd_if_y + 1.0}]
    layout::pin vdd_if m2 [expr {$edge_x - 1.0}] [expr {$vdd_if_y - 1.0}] $edge_x [expr {$vdd_if_y + 1.0}]
    lassign $bias_lo o1 o2
    set lo_n_y [expr {$quad_top + 17.0}]
    set lo_x [expr {$bias_x + ($o1 + $o2) / 2.0}]
    riser $lo_x [expr {$bias_y - $bias_half + 0.5}] $lo_n_y [list $lo_n_y]
    runner $lo_n_y $lo_x [expr {$edge_x - 0.5}]
    layout::pin lo_n m2 [expr {$edge_x - 1.0}] [expr {$lo_n_y - 0.5}] $edge_x [expr {$lo_n_y + 0.5}]
    layout::pin lo_p m3 [expr {$bias_x + $o1}] [expr {$top - 1.0}] [expr {$bias_x + $o2}] $top

    # Run the IF outputs to the right edge
    lassign $quad_if i1 i2
    foreach side {p n} sign {1 -1} {
        layout::rect m3 [expr {$quad_x + $quad_width - 0.5}] [expr {$sign * $i1}] $edge_x [expr {$sign * $i2}]
        layout::pin if_$side m3 [expr {$edge_x - 1.0}] [expr {$sign * $i1}] $edge_x [expr {$sign * $i2}]
    }

    # Label the probed inner nets with their names in the flat netlist
    tag vg m2 [expr {$channel - 6.0}] 5.5 [expr {$channel - 5.0}] 6.5
    tag vbleed m2 [expr {$quad_x - 4.5}] -0.5 [expr {$quad_x - 3.5}] 0.5
    dict for {name rect} $probes {
        lassign $rect x1 y1 x2 y2
        tag xbankp_$name m2 [expr {$column_x + $x1}] [expr {$bank_y - $y2}] \
            [expr {$column_x + $x2}] [expr {$bank_y - $y1}]
    }

    # Save the core beside its leaves, then write the GDS from a fresh Magic.
    # Magic drops the rpm implant of a resistor cell that it writes a second
    # time in one session, and every leaf was written once already.
    set folder [file join $::layout::root build layout]
    set here [pwd]
    cd $folder
    save chipnotchmixer_core
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    file delete chipnotchmixer_core.gds
    exec -ignorestderr magic -dnull -noconsole -rcfile $rcfile << \
        "load chipnotchmixer_core\ngds write chipnotchmixer_core.gds\nquit -noprompt\n" > /dev/null
    if {![file exists chipnotchmixer_core.gds]} {
        error "core: the second Magic session wrote no GDS"
    }
    cd $here
    puts "core: wrote [file join build layout chipnotchmixer_core.gds]"
    puts [format "core: %.3f x %.3f um, %.0f um2" $edge_x [expr {2 * $top}] [expr {2 * $top * $edge_x}]]

    # Report the straps that this cell adds to the notch path
    notch_layout::strap_header chipnotchmixer_core
    set lead [expr {$top - $a_y}]
    set sheet_cuts [via4_count 0 0 [expr {$lead_width - 0.24}] [expr {$top - 1.2 - $lead_low - 0.24}]]
    foreach side {p n} {
        notch_layout::strap "a_$side pin to R1" "m4 + m5" $lead_width $lead \
            "a_$side: $sheet_cuts via4 in all" "R1: 0 cuts, abutted"
        notch_layout::strap "b_$side pin to R2" "m4 + m5" $lead_width [expr {$top - $b_y}] \
            "b_$side: $sheet_cuts via4 in all" "R2: 0 cuts, abutted"
        notch_layout::strap "m_$side pin" m4 [expr {$notch_rm_right - $notch_rm_left}] 0 \
            "m_$side: on RM's end" "drawn in the notch"
        notch_layout::strap "C2 return $side" m3 [expr {$notch_rr_right - $notch_rr_left}] 0 \
            "vss pin: on RR's end" "drawn in the notch"
        notch_layout::strap "A to gm, down" m4 6.0 [expr {$lead_low - [lindex $gm_drain 1] - 2.0}] \
            "A sheet: abutted" "A to gm, across"
        notch_layout::strap "A to gm, across" m4 6.0 [expr {$column_x - $lead_width + 6.0 - $gm_edge - 0.5}] \
            "A to gm, down" "a_$side of gm: [notch_layout::cut_count via3 3.8 1.8] via3, 1 um of m3"
        notch_layout::strap "B to quad, down" "m4 + m5" 10.0 [expr {$lead_low - [lindex $quad_b 1] - 2.0}] \
            "B sheet: abutted" "B to quad, across"
        notch_layout::strap "B to quad, across" "m4 + m5" 6.0 [expr {$quad_x - 0.5 - $right_x - $lead_width + 10.0}] \
            "B to quad, down" "b_$side of quad: [notch_layout::cut_count via3 3.8 1.8] via3, 1 um of m3"
    }
    puts [format "core: wiring capacitance expected at m_p and at m_n, each about %.2f fF (the notch's own; the core adds no metal at M)" $m_estimate]
}

if {[file tail [lindex $::argv end]] eq [file tail [info script]]} {quit -noprompt}
