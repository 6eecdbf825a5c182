# Switching quad layout

source [file join [file dirname [info script]] common.tcl]

# Sizes from xschem/quad.sch, and from xschem/bias.sch for the bleeder and
# LO replicas drawn here beside the devices they set
array set size {
    sw_w    200
    sw_l    0.15
    sw_nf   40
    dummy_nf 2
    bl_w    200
    bl_l    0.5
    bl_nf   20
    rl_w    5.73
    rl_l    5.48
    cf_w    14
    cf_l    14
    pr_w    10
    pr_l    0.5
    rp_l    5.3
    md_w    5
    md_l    0.15
    r0_l    36
    res_w   1.41
}

# Each switch is two segments. The rows are ABBA over b_p and BAAB over b_n,
# A driven by gate_p, so every column shares one drain net (if_p at the ends,
# if_n in the middle), and each row ends in a dummy segment. The outer gate
# line of the upper row is gate_p and that of the lower row gate_n, so the
# gate lines are mirror images with p and n exchanged.
set columns {if_p if_n if_n if_p}
set gates {{p n n p} {n p p n}}
set outer {p n}
set gap 1.4
set channel 2.0
set track {0.6 1.7}
set gate_offset 0.9
set left 7.0

cellname create quad
load quad
puts "quad: placing devices"

# Learn the device geometry
set finger [expr {double($size(sw_w)) / $size(sw_nf)}]
set switch [list w $finger l $size(sw_l) nf [expr {$size(sw_nf) / 2}] viagt 100 viagb 100]
set dummy [list w $finger l $size(sw_l) nf $size(dummy_nf) viagt 100 viagb 100]
set sw [layout::mos [layout::cell sky130_fd_pr__nfet_01v8 {*}$switch]]
set dm [layout::mos [layout::cell sky130_fd_pr__nfet_01v8 {*}$dummy]]
lassign [dict get $sw ring] sw_x1 sw_y1 sw_x2 sw_y2
lassign [dict get $dm ring] dm_x1 dm_y1 dm_x2 dm_y2
set half_bleeder [list w [expr {double($size(bl_w)) / $size(bl_nf)}] l $size(bl_l) nf [expr {$size(bl_nf) / 2}] viagt 100]
set replica [list w $size(pr_w) l $size(pr_l) nf 1 viagt 100]
set bl_def [layout::cell sky130_fd_pr__pfet_01v8 {*}$half_bleeder]
set bl [layout::mos $bl_def]
set pr_def [layout::cell sky130_fd_pr__pfet_01v8 {*}$replica]
set pr [layout::mos $pr_def]
lassign [dict get $bl ring] bl_x1 bl_y1 bl_x2 bl_y2
lassign [layout::bounds [layout::shapes $bl_def nwell]] nw_x1 nw_y1 nw_x2 nw_y2
lassign [dict get $pr ring] pr_x1 pr_y1 pr_x2 pr_y2
lassign [layout::bounds [layout::shapes $pr_def nwell]] pw_x1 pw_y1 pw_x2 pw_y2
set md_call [list w $size(md_w) l $size(md_l) nf 1 viagb 100]
set md [layout::mos [layout::cell sky130_fd_pr__nfet_01v8 {*}$md_call]]
lassign [dict get $md ring] md_x1 md_y1 md_x2 md_y2
set res_gen sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $size(res_w)]]
set rp_def [layout::cell $res_gen l $size(rp_l) guard 0]
lassign [lindex [layout::shapes $rp_def xpolycontact] 0] h1 rp_in h2 rp_out
set r0_def [layout::cell $res_gen l $size(r0_l) guard 0]
lassign [lindex [layout::shapes $r0_def xpolycontact] 0] h1 r0_in h2 r0_out
set rl_gen sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $size(rl_w)]]
set loads [list l $size(rl_l) nx 6 guard 1 viagb 100]
set rl_def [layout::cell $rl_gen {*}$loads]
set rl_ring [layout::bounds [layout::shapes $rl_def psubdiffcont]]
set rl_heads [layout::shapes $rl_def xpolycontact]
set cf_def [layout::cell sky130_fd_pr__cap_mim_m3_1 w $size(cf_w) l $size(cf_l)]
lassign [layout::bounds [layout::shapes $cf_def metal3]] cm_x1 cm_y1 cm_x2 cm_y2
lassign [layout::bounds [layout::shapes $cf_def mimcapcontact]] ct_x1 ct_y1 ct_x2 ct_y2


# Rows about the IF channel, the b buses outside them, the bleeder rows beyond
set row_y [expr {$sw_y2 + $channel}]
set b_bus [list [expr {$row_y + $sw_y2 + 0.6}] [expr {$row_y + $sw_y2 + 2.6}]]
set bl_y [expr {[lindex $b_bus 1] + 0.8 - $nw_y1}]

# Columns: the bleeders' cross lines at the left, a dummy, four switches,
# a dummy, the gate joins, the LO replica, the vss strap and the loads
set pitch [layout::snap [expr {$sw_x2 - $sw_x1 + $gap}]]
set dummy_left [expr {$left - $dm_x1}]
set col_x [expr {$dummy_left + $dm_x2 + $gap - $sw_x1}]
set last_x [expr {$col_x + 3 * $pitch}]
set dummy_right [expr {$last_x + $sw_x2 + $gap - $dm_x1}]
set array_right [expr {$dummy_right + $dm_x2}]
set join_w 1.6
set join_p [expr {$array_right + 2.0}]
set join_n [expr {$join_p + 3.2}]
set md_x [expr {$join_n + $join_w / 2 + 2.8 - $md_x1}]
set r0_x [expr {$md_x + $md_x2 + 1.6 + 0.705}]
lassign [list [expr {$r0_x + 0.705 + 1.2}] [expr {$r0_x + 0.705 + 3.2}]] v1 v2
lassign $rl_ring r1 r2 r3 r4
set rl_x [expr {$v2 + 2.4 - $r2}]

# Place the switch array with its end dummies
foreach row {0 1} sign {1 -1} {
    set cy [expr {$sign * $row_y}]
    layout::device dummy_${row}_0 sky130_fd_pr__nfet_01v8 $dummy_left $cy 0 {*}$dummy
    layout::device dummy_${row}_1 sky130_fd_pr__nfet_01v8 $dummy_right $cy 0 {*}$dummy
    for {set column 0} {$column < 4} {incr column} {
        layout::device sw_${row}_$column sky130_fd_pr__nfet_01v8 \
            [expr {$col_x + $column * $pitch}] $cy 0 {*}$switch
    }
}

# Place the bleeder rows as a common-centroid quad. The upper row holds the
# n half that crosses down to b_n, the bleeder replica and the p half over
# b_p. The lower row mirrors it with p and n exchanged and a dummy in the
# replica's place.
set bl_left [expr {$left + 1.0 - $nw_x1}]
set pr_x [expr {$bl_left + $nw_x2 + 1.6 - $pw_x1}]
set rp_x [expr {$pr_x + $pw_x2 + 1.6 + 0.705}]
set bl_right [expr {$rp_x + 0.705 + 1.6 - $nw_x1}]
set bleeders {}
foreach row {0 1} sign {1 -1} near {p n} far {n p} orient {0 v} {
    set cy [expr {$sign * $bl_y}]
    layout::device bleed_${far}_$row sky130_fd_pr__pfet_01v8 $bl_left $cy $orient {*}$half_bleeder
    layout::device bleed_${near}_$row sky130_fd_pr__pfet_01v8 $bl_right $cy $orient {*}$half_bleeder
    set kind [expr {$row == 0 ? "replica" : "dummy"}]
    layout::device bleed_$kind sky130_fd_pr__pfet_01v8 $pr_x $cy $orient {*}$replica
    lappend bleeders [list $far $bl_left $cy] [list $near $bl_right $cy]
}
layout::device rp $res_gen $rp_x $bl_y 0 l $size(rp_l) guard 0

# Place the LO replica beside the last switch, and the loads and IF caps
layout::device md sky130_fd_pr__nfet_01v8 $md_x 0 0 {*}$md_call
layout::device r0 $res_gen $r0_x 0 0 l $size(r0_l) guard 0
layout::device loads $rl_gen $rl_x 0 90 {*}$loads
set cf_y [expr {$r3 + 1.0 - $cm_y1}]
set cf_x [expr {$rl_x + 6.5}]
layout::device cf_p sky130_fd_pr__cap_mim_m3_1 $cf_x $cf_y 0 w $size(cf_w) l $size(cf_l)
layout::device cf_n sky130_fd_pr__cap_mim_m3_1 $cf_x [expr {-$cf_y}] v w $size(cf_w) l $size(cf_l)
set right [expr {max($rl_x + $r4 + 0.6, $cf_x + $cm_x2 + 0.5)}]
set top [expr {max($cf_y + $cm_y2, $bl_y + $nw_y2 + 11.0)}]

puts "quad: strapping the switches"
set stacks {}
for {set column 0} {$column < 4} {incr column} {
    set cx [expr {$col_x + $column * $pitch}]
    foreach row {0 1} sign {1 -1} {
        set cy [expr {$sign * $row_y}]

        # Run the drains into the channel, where the two rows meet
        lassign [layout::strips $sw $cx $cy 1 [expr {-$sign}] 0] d1 d2

        # Run the sources out to the b bus
        set reach [expr {$sign * [lindex $b_bus 1]}]
        lassign [layout::strips $sw $cx $cy 0 $sign $reach] s1 s2
        layout::via m2 m3 [expr {$s1 + 0.05}] [expr {$sign * ([lindex $b_bus 0] + 0.1)}] \
            [expr {$s2 - 0.05}] [expr {$sign * ([lindex $b_bus 1] - 0.1)}]

        # Stack each gate on the outer or inner line of its row
        set net [lindex $gates $row $column]
        set gy [expr {$cy + ($net eq [lindex $outer $row] ? $sign : -$sign) * $gate_offset}]
        dict lappend stacks $net$row [layout::gates $sw $cx $cy $gy m4]
    }

    # Drop the column onto its IF track
    set sign [expr {[lindex $columns $column] eq "if_p" ? 1 : -1}]
    layout::via m2 m3 [expr {$d1 + 0.05}] [expr {$sign * ([lindex $track 0] + 0.05)}] \
        [expr {$d2 - 0.05}] [expr {$sign * ([lindex $track 1] - 0.05)}]
}

# Short each dummy, gate, drains and sources alike, to its guard ring
foreach row {0 1} sign {1 -1} {
    set cy [expr {$sign * $row_y}]
    foreach cx [list $dummy_left $dummy_right] {
        layout::rect m1 [expr {$cx + $dm_x1 + 0.2}] [expr {$cy + 1.6}] \
            [expr {$cx + $dm_x2 - 0.2}] [expr {$cy + $dm_y2}]
        layout::rect m1 [expr {$cx + $dm_x1 + 0.2}] [expr {$cy + $dm_y1}] \
            [expr {$cx + $dm_x2 - 0.2}] [expr {$cy - 1.6}]
    }
}

# Run the gate lines along the rows to their joins, and join each gate net
# across the rows on metal5 at the right, where its test pin is labelled
foreach row {0 1} sign {1 -1} {
    set first [tcl::mathfunc::min {*}[concat [dict get $stacks p$row] [dict get $stacks n$row]]]
    foreach offset [list $gate_offset [expr {-$gate_offset}]] {
        set net [lindex $outer [expr {$offset > 0 ? $row : 1 - $row}]]
        set y [expr {$sign * ($row_y + $offset)}]
        set x [expr {$net eq "p" ? $join_p : $join_n}]
        layout::rect m4 [expr {$first - 0.255}] [expr {$y - 0.4}] [expr {$x + 0.6}] [expr {$y + 0.4}]
        layout::via m4 m5 [expr {$x - 0.68}] [expr {$y - 0.68}] [expr {$x + 0.68}] [expr {$y + 0.68}]
    }
}
foreach net {p n} x [list $join_p $join_n] sign {1 -1} {
    set far [expr {$sign * $top}]
    set near [expr {-$sign * ($row_y - $gate_offset + 0.8)}]
    layout::rect m5 [expr {$x - $join_w / 2}] $near [expr {$x + $join_w / 2}] $far
    layout::pin gate_$net m5 [expr {$x - $join_w / 2}] [expr {$far - $sign * 2.0}] [expr {$x + $join_w / 2}] $far
}

puts "quad: strapping the bleeders"
set vdd_low [expr {$bl_y + $nw_y2 + 0.6}]
foreach entry $bleeders {
    lassign $entry net cx cy
    set sign [expr {$cy > 0 ? 1 : -1}]

    # Run the sources to the vdd strap and tie the n-well ring to them
    lassign [layout::strips $bl $cx $cy 0 $sign [expr {$sign * $vdd_low}]] s1 s2
    set ring_y [expr {$cy + $sign * ($bl_y2 - 0.085)}]
    layout::via m1 m2 [expr {$s1 + 0.2}] [expr {$ring_y - 0.13}] [expr {$s2 - 0.2}] [expr {$ring_y + 0.13}]

    # Stack the gates on the vbleed line
    layout::gates $bl $cx $cy $cy m4

    # Run the drains onto the b bus beside the row for the near half, and to
    # the cross line at the left for the far half
    if {$net eq ($sign > 0 ? "p" : "n")} {
        lassign [layout::strips $bl $cx $cy 1 [expr {-$sign}] [expr {$sign * [lindex $b_bus 0]}]] d1 d2
        layout::via m2 m3 [expr {$d1 + 0.05}] [expr {$sign * ([lindex $b_bus 0] + 0.1)}] \
            [expr {$d2 - 0.05}] [expr {$sign * ([lindex $b_bus 1] - 0.1)}]
    } else {
        set toward [expr {$sign * ([lindex $b_bus 1] + 0.7)}]
        lassign [layout::strips $bl $cx $cy 1 [expr {-$sign}] $toward] d1 d2
        set cross [expr {$sign > 0 ? 1.4 : 4.6}]
        layout::rect m2 [expr {$cross - 0.8}] $toward $d2 [expr {$toward + $sign * 1.6}]
        layout::via m2 m5 [expr {$cross - 0.68}] [expr {$toward + $sign * 0.12}] \
            [expr {$cross + 0.68}] [expr {$toward + $sign * 1.48}]
        set far_bus [expr {-$sign * ([lindex $b_bus 0] + [lindex $b_bus 1]) / 2}]
        layout::rect m5 [expr {$cross - 0.8}] [expr {$toward + $sign * 0.2}] [expr {$cross + 0.8}] \
            [expr {$far_bus - $sign * 0.6}]
        layout::via m3 m5 [expr {$cross - 0.68}] [expr {$far_bus - 0.68}] [expr {$cross + 0.68}] [expr {$far_bus + 0.68}]
    }
}

# Join the replica and its dummy: sources to the vdd strap, gates on vbleed,
# the replica's drain to RP and the dummy's drain to its own source
lassign [dict get $pr strips] pr_s pr_d
foreach sign {1 -1} {
    set cy [expr {$sign * $bl_y}]
    layout::strips $pr $pr_x $cy 0 $sign [expr {$sign * $vdd_low}]
    set ring_y [expr {$cy + $sign * ($pr_y2 - 0.085)}]
    layout::via m1 m2 [expr {$pr_x + $pr_s - 0.13}] [expr {$ring_y - 0.13}] \
        [expr {$pr_x + $pr_s + 0.13}] [expr {$ring_y + 0.13}]
    if {$sign > 0} {
        layout::gates $pr $pr_x $cy $cy m4
        set head [expr {$bl_y - ($rp_in + $rp_out) / 2}]
        lassign [layout::strips $pr $pr_x $cy 1 -1 [expr {$head - 0.3}]] d1 d2
        layout::rect m2 $d1 [expr {$head - 0.3}] [expr {$rp_x + 0.3}] [expr {$head + 0.3}]
        layout::via m1 m2 [expr {$rp_x - 0.4}] [expr {$head - 0.25}] [expr {$rp_x + 0.4}] [expr {$head + 0.25}]
    } else {
        # The dummy's gate joins its drain and source, so LVS drops it
        set gx [layout::gates $pr $pr_x $cy $cy m2]
        lassign [layout::strips $pr $pr_x $cy 1 1 [expr {$cy + 2.0}]] d1 d2
        layout::rect m2 [expr {$gx - 0.25}] [expr {$cy - 0.25}] $d2 [expr {$cy + 0.25}]
        layout::rect m2 [expr {$pr_x + $pr_s - 0.16}] [expr {$cy - 2.0}] $d2 [expr {$cy + 2.0}]
    }
}

# Tie RP's upper head to the vbleed line of the upper row
set rp_top [expr {$bl_y + ($rp_in + $rp_out) / 2}]
layout::via m1 m4 [expr {$rp_x - 0.3}] [expr {$rp_top - 0.3}] [expr {$rp_x + 0.3}] [expr {$rp_top + 0.3}]
layout::rect m4 [expr {$rp_x - 0.4}] [expr {$bl_y - 0.4}] [expr {$rp_x + 0.4}] [expr {$rp_top + 0.4}]

# Run the vbleed lines along the rows, out to the left edge
set row_right [expr {$bl_right + $bl_x2}]
foreach sign {1 -1} {
    set y [expr {$sign * $bl_y}]
    layout::rect m4 0 [expr {$y - 0.4}] $row_right [expr {$y + 0.4}]
    layout::pin vbleed m4 0 [expr {$y - 0.4}] 1.0 [expr {$y + 0.4}]
}

# Run the vdd strap along the outer edge of each bleeder row, stacked to metal5
set strap_right [expr {$bl_right + $nw_x2 + 0.5}]
foreach sign {1 -1} {
    set y1 [expr {$sign * $vdd_low}]
    set y2 [expr {$sign * ($vdd_low + 10.0)}]
    layout::rect m2 $left $y1 $strap_right $y2
    layout::via m2 m5 [expr {$left + 0.3}] [expr {$y1 + $sign * 0.3}] [expr {$strap_right - 0.3}] [expr {$y2 - $sign * 0.3}]
    layout::pin vdd m5 $left [expr {$y2 - $sign * 2.0}] $strap_right $y2
}

# Run the b buses from the left edge past the last switch, doubled on m2 so
# that the wide plates meeting them are one shape (met2.3b)
set b_end [expr {$last_x + $sw_x2}]
foreach side {p n} sign {1 -1} {
    layout::rect m3 0 [expr {$sign * [lindex $b_bus 0]}] $b_end [expr {$sign * [lindex $b_bus 1]}]
    layout::rect m2 [expr {$col_x + $sw_x1}] [expr {$sign * [lindex $b_bus 0]}] [expr {$b_end - 0.5}] \
        [expr {$sign * [lindex $b_bus 1]}]
    layout::pin b_$side m3 0 [expr {$sign * [lindex $b_bus 0]}] 1.0 [expr {$sign * [lindex $b_bus 1]}]
}

puts "quad: wiring the LO replica"

# Diode-connect MD on the vlo line, which runs along the channel on m4, and
# take its source down to R0, whose upper head is tied to vss
lassign [dict get $md strips] md_s md_d
set md_gate [layout::gates $md $md_x 0 0 m4]
layout::via m1 m2 [expr {$md_x + $md_d - 0.13}] -0.35 [expr {$md_x + $md_d + 0.13}] 0.35
layout::rect m2 [expr {$md_gate - 0.3}] -0.19 [expr {$md_x + $md_d + 0.16}] 0.19
layout::via m1 m2 [expr {$md_x + $md_s - 0.13}] -2.3 [expr {$md_x + $md_s + 0.13}] -0.8
set r0_head [expr {($r0_in + $r0_out) / 2}]
layout::rect m2 [expr {$md_x + $md_s - 0.16}] [expr {-$r0_head - 0.3}] [expr {$md_x + $md_s + 0.16}] -0.8
layout::rect m2 [expr {$md_x + $md_s - 0.16}] [expr {-$r0_head - 0.3}] [expr {$r0_x + 0.4}] [expr {-$r0_head + 0.3}]
layout::via m1 m2 [expr {$r0_x - 0.4}] [expr {-$r0_head - 0.25}] [expr {$r0_x + 0.4}] [expr {-$r0_head + 0.25}]
layout::rect m1 [expr {$r0_x - 0.655}] [expr {$r0_head - 0.3}] $v1 [expr {$r0_head + 0.3}]
layout::rect m1 [expr {$md_x + 0.3}] [expr {$md_y2 - 0.2}] [expr {$md_x + 0.7}] [expr {$row_y + $sw_y2 - 0.2}]
layout::rect m4 0 -0.2 $right 0.2
layout::pin vlo m4 0 -0.2 1.0 0.2
layout::pin vlo m4 [expr {$right - 1.0}] -0.2 $right 0.2

puts "quad: wiring the loads and IF caps"

# Tie the substrate rails, the load ring and the IF caps' bottom plates to
# the vss strap
layout::rect m1 $v1 [expr {-$top + 6.0}] $v2 [expr {$top - 6.0}]
layout::rect m2 $v1 [expr {-$top + 6.0}] $v2 [expr {$top - 6.0}]
layout::via m1 m2 [expr {$v1 + 0.1}] [expr {-$top + 6.2}] [expr {$v2 - 0.1}] [expr {$top - 6.2}]
foreach sign {1 -1} {
    set y [expr {$row_y + $sw_y2 - 0.2}]
    layout::rect m1 [expr {$dummy_left + $dm_x1 + 0.11}] [expr {$sign * $y}] $v1 [expr {$sign * ($y + 0.23)}]
    set y [expr {$row_y - $sw_y2 - 0.03}]
    layout::rect m1 [expr {$dummy_left + $dm_x1 + 0.11}] [expr {$sign * $y}] [expr {$dummy_right + $dm_x2 - 0.11}] \
        [expr {$sign * ($y + 0.23)}]
    set y1 [expr {$sign * ($cf_y + 1.0)}]
    set y2 [expr {$sign * ($cf_y + $cm_y2)}]
    layout::rect m3 $v1 $y1 [expr {$cf_x + $cm_x1 + 0.2}] $y2
    layout::via m2 m3 [expr {$v1 + 0.1}] [expr {$y1 + $sign * 0.2}] [expr {$v2 - 0.1}] \
        [expr {$sign * min($cf_y + $cm_y2 - 0.3, $top - 6.2)}]
}
layout::rect m1 $v2 [expr {$r1 + 0.5}] [expr {$rl_x + $r2 + 0.2}] [expr {$r3 - 0.5}]
layout::pin vss m2 $v1 [expr {$top - 8.0}] $v2 [expr {$top - 6.0}]
layout::pin vss m2 $v1 [expr {-$top + 6.0}] $v2 [expr {-$top + 8.0}]

# Wire the loads: from the top a dummy, A, B, B, A and a dummy, with A on
# if_p and B on if_n. The inner heads face the switches, the outer heads
# share the vdd_if strap, and each dummy is shorted head to head on m1.
set bars {}
foreach head $rl_heads {
    lassign $head x1 y1 x2 y2
    if {$y1 > 0} {lappend bars [expr {-($x1 + $x2) / 2}]}
}
set bars [lsort -real -decreasing $bars]
lassign [lindex $rl_heads 0] h1 head_in h2 head_out
set vdd_if [list [expr {$rl_x + $head_in + 0.03}] [expr {$rl_x + $head_out - 0.03}]]
layout::rect m2 {*}[lrange $vdd_if 0 0] [expr {$r1 + 0.3}] {*}[lrange $vdd_if 1 1] [expr {$r3 - 0.3}]
layout::rect m3 {*}[lrange $vdd_if 0 0] [expr {$r1 + 0.3}] {*}[lrange $vdd_if 1 1] [expr {$r3 - 0.3}]
set inner_left [expr {$rl_x - $head_out}]
set inner_right [expr {$rl_x - $head_in}]
foreach bar_y $bars use {dummy if_p if_n if_n if_p dummy} {
    set y1 [expr {$bar_y - $size(rl_w) / 2 + 0.45}]
    set y2 [expr {$bar_y + $size(rl_w) / 2 - 0.45}]
    layout::via m1 m3 [expr {$rl_x + $head_in + 0.2}] $y1 [expr {$rl_x + $head_out - 0.2}] $y2
    switch $use {
        dummy {layout::rect m1 [expr {$inner_left + 0.1}] $y1 [expr {$rl_x + $head_out - 0.1}] $y2}
        if_p {layout::via m1 m2 [expr {$inner_left + 0.2}] $y1 [expr {$inner_left + 0.8}] $y2}
        if_n {layout::via m1 m3 [expr {$inner_right - 0.8}] $y1 [expr {$inner_right - 0.2}] $y2}
    }
}
layout::pin vdd_if m3 {*}[lrange $vdd_if 0 0] [expr {$r3 - 2.3}] {*}[lrange $vdd_if 1 1] [expr {$r3 - 0.3}]
layout::pin vdd_if m3 {*}[lrange $vdd_if 0 0] [expr {$r1 + 0.3}] {*}[lrange $vdd_if 1 1] [expr {$r1 + 2.3}]

# Join the A heads on m2 and the B heads on m3, bring each net in from its
# IF track, and take it on to its cap beside the array
set a_y [lindex $bars 1]
set b_y [lindex $bars 2]
set cap_y [expr {$cf_y + $ct_y1 + 0.6}]
set p_x [expr {$inner_left + 0.5}]
set n_x [expr {$inner_right - 0.45}]
layout::rect m2 [expr {$p_x - 0.4}] [expr {-$a_y - 0.5}] [expr {$p_x + 0.4}] [expr {$cap_y + 0.3}]
layout::rect m3 [expr {$n_x - 0.45}] [expr {-$cap_y - 0.3}] [expr {$n_x + 0.45}] [expr {$b_y + 0.5}]
layout::rect m3 [expr {$col_x + $sw_x1}] [lindex $track 0] [expr {$p_x + 0.35}] [lindex $track 1]
layout::via m2 m3 [expr {$p_x - 0.35}] [expr {[lindex $track 0] + 0.05}] [expr {$p_x + 0.35}] [expr {[lindex $track 1] - 0.05}]
layout::rect m3 [expr {$col_x + $sw_x1}] [expr {-[lindex $track 1]}] $n_x [expr {-[lindex $track 0]}]
foreach net {if_p if_n} sign {1 -1} x [list $p_x $n_x] from {m2 m3} {
    set y [expr {$sign * $cap_y}]
    layout::via $from m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    layout::rect m4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$cf_x + $ct_x1 + 1.0}] [expr {$y + 0.4}]
    set plate_y [expr {$sign * $cf_y}]
    layout::pin $net m4 [expr {$cf_x - 1.5}] [expr {$plate_y - 1.5}] [expr {$cf_x + 1.5}] [expr {$plate_y + 1.5}]
}

layout::write quad

# Keep the places that the core wires to
set ::leaf(quad) [dict create width $right top $top bl_y $bl_y vdd_strap [list $left $vdd_low $strap_right [expr {$vdd_low + 10.0}]] \
    vss [list $v1 [expr {$top - 8.0}] $v2 [expr {$top - 6.0}]] b_bus $b_bus join_p $join_p join_n $join_n join_w $join_w \
    vdd_if [list {*}$vdd_if [expr {$r3 - 2.3}] [expr {$r3 - 0.3}]] if_pin [list [expr {$cf_x - 1.5}] [expr {$cf_y - 1.5}] \
    [expr {$cf_x + 1.5}] [expr {$cf_y + 1.5}]] cross {1.4 4.6}]
if {[file tail [lindex $::argv end]] eq [file tail [info script]]} {quit -noprompt}
