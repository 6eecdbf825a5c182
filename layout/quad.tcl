# Switching quad layout

source [file join [file dirname [info script]] common.tcl]

# Sizes from xschem/quad.sch
array set size {
    sw_w    200
    sw_l    0.15
    sw_nf   40
    bl_w    200
    bl_l    0.5
    bl_nf   20
    rl_w    5.73
    rl_l    2.1
    cf_w    14
    cf_l    14
}

# Each switch is two segments. The rows are ABBA over b_p and BAAB over b_n,
# A driven by gate_p, so every column shares one drain net (if_p at the ends,
# if_n in the middle).
set columns {if_p if_n if_n if_p}
set gates {{p n n p} {n p p n}}
set gap 1.4
set channel 2.0
set track {0.35 1.45}
set gate_offset 0.9
set gate_x 5.0
set bleeder_gate_x 3.0

cellname create quad
load quad
puts "quad: placing devices"

# Learn the device geometry
set finger [expr {double($size(sw_w)) / $size(sw_nf)}]
set switch [list w $finger l $size(sw_l) nf [expr {$size(sw_nf) / 2}] viagt 100 viagb 100]
set sw [layout::mos [layout::cell sky130_fd_pr__nfet_01v8 {*}$switch]]
lassign [dict get $sw ring] sw_x1 sw_y1 sw_x2 sw_y2
set bleeder [list w [expr {double($size(bl_w)) / $size(bl_nf)}] l $size(bl_l) nf $size(bl_nf) viagt 100]
set bl_def [layout::cell sky130_fd_pr__pfet_01v8 {*}$bleeder]
set bl [layout::mos $bl_def]
lassign [dict get $bl ring] bl_x1 bl_y1 bl_x2 bl_y2
lassign [layout::bounds [layout::shapes $bl_def nwell]] nw_x1 nw_y1 nw_x2 nw_y2
set rl_gen sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $size(rl_w)]]
set loads [list l $size(rl_l) nx 4 guard 1 viagb 100]
set rl_def [layout::cell $rl_gen {*}$loads]
set rl_ring [layout::bounds [layout::shapes $rl_def psubdiffcont]]
set rl_heads [layout::shapes $rl_def xpolycontact]
set cf_def [layout::cell sky130_fd_pr__cap_mim_m3_1 w $size(cf_w) l $size(cf_l)]
lassign [layout::bounds [layout::shapes $cf_def metal3]] cm_x1 cm_y1 cm_x2 cm_y2
lassign [layout::bounds [layout::shapes $cf_def mimcapcontact]] ct_x1 ct_y1 ct_x2 ct_y2

# Lay the rows about the IF channel, the b buses outside them, the bleeders beyond
set row_y [expr {$sw_y2 + $channel}]
set b_bus [list [expr {$row_y + $sw_y2 + 0.6}] [expr {$row_y + $sw_y2 + 2.6}]]
set bl_y [expr {[lindex $b_bus 1] + 0.8 - $nw_y1}]
set pitch [layout::snap [expr {$sw_x2 - $sw_x1 + $gap}]]
set col_x [expr {$gate_x + 1.2 + 0.7 - $sw_x1}]
set bl_x [expr {$bleeder_gate_x + 0.7 - $bl_x1}]
set n_x [expr {$col_x + 3 * $pitch + $sw_x2 + 0.9}]
set vss_x [list [expr {$n_x + 1.2}] [expr {$n_x + 3.2}]]
set cf_x [expr {[lindex $vss_x 1] + 0.5 - $cm_x1}]
set rl_x [expr {[lindex $vss_x 1] + 0.5 + [lindex $rl_ring 3]}]

# Place the switch array
for {set column 0} {$column < 4} {incr column} {
    foreach row {0 1} sign {1 -1} {
        layout::device sw_${row}_$column sky130_fd_pr__nfet_01v8 \
            [expr {$col_x + $column * $pitch}] [expr {$sign * $row_y}] 0 {*}$switch
    }
}

# Place the bleeders, the loads turned to run across, and the IF caps
layout::device bleed_p sky130_fd_pr__pfet_01v8 $bl_x $bl_y 0 {*}$bleeder
layout::device bleed_n sky130_fd_pr__pfet_01v8 $bl_x [expr {-$bl_y}] v {*}$bleeder
layout::device loads $rl_gen $rl_x 0 90 {*}$loads
set cf_y [expr {[lindex $rl_ring 2] + 0.5 - $cm_y1}]
layout::device cf_p sky130_fd_pr__cap_mim_m3_1 $cf_x $cf_y 0 w $size(cf_w) l $size(cf_l)
layout::device cf_n sky130_fd_pr__cap_mim_m3_1 $cf_x [expr {-$cf_y}] v w $size(cf_w) l $size(cf_l)
set top [expr {max($cf_y + $cm_y2, $bl_y + $nw_y2 + 2.6)}]
set right [expr {$cf_x + $cm_x2 + 0.5}]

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

        # Stack the gates on their line, p outside and n inside
        set net [lindex $gates $row $column]
        set gy [expr {$cy + ($net eq "p" ? $sign : -$sign) * $gate_offset}]
        dict lappend stacks $net$row [layout::gates $sw $cx $cy $gy m4]
    }

    # Drop the column onto its IF track
    set sign [expr {[lindex $columns $column] eq "if_p" ? 1 : -1}]
    layout::via m2 m3 [expr {$d1 + 0.05}] [expr {$sign * ([lindex $track 0] + 0.05)}] \
        [expr {$d2 - 0.05}] [expr {$sign * ([lindex $track 1] - 0.05)}]
}

# Run the gate lines over the rows, p joined at the left and n at the right,
# both out to the top edge
foreach row {0 1} sign {1 -1} {
    set p_y [expr {$sign * ($row_y + $gate_offset)}]
    set n_y [expr {$sign * ($row_y - $gate_offset)}]
    set p_end [tcl::mathfunc::max {*}[dict get $stacks p$row]]
    set n_start [tcl::mathfunc::min {*}[dict get $stacks n$row]]
    layout::rect m4 [expr {$gate_x - 0.4}] [expr {$p_y - 0.4}] [expr {$p_end + 0.255}] [expr {$p_y + 0.4}]
    layout::rect m4 [expr {$n_start - 0.255}] [expr {$n_y - 0.4}] [expr {$n_x + 0.4}] [expr {$n_y + 0.4}]
}
set p_far [expr {$row_y + $gate_offset + 0.4}]
layout::rect m4 [expr {$gate_x - 0.4}] [expr {-$p_far}] [expr {$gate_x + 0.4}] $top
layout::pin gate_p m4 [expr {$gate_x - 0.4}] [expr {$top - 1.0}] [expr {$gate_x + 0.4}] $top
set n_far [expr {$row_y - $gate_offset + 0.4}]
layout::rect m4 [expr {$n_x - 0.4}] [expr {-$n_far}] [expr {$n_x + 0.4}] $top
layout::pin gate_n m4 [expr {$n_x - 0.4}] [expr {$top - 1.0}] [expr {$n_x + 0.4}] $top

puts "quad: strapping the bleeders"
foreach side {p n} sign {1 -1} {
    set cy [expr {$sign * $bl_y}]

    # Run the drains to the b bus and the sources to the vdd strap
    set b_near [expr {$sign * [lindex $b_bus 0]}]
    lassign [layout::strips $bl $bl_x $cy 1 [expr {-$sign}] $b_near] d1 d2
    layout::via m2 m3 [expr {$d1 + 0.05}] [expr {$sign * ([lindex $b_bus 0] + 0.1)}] \
        [expr {$d2 - 0.05}] [expr {$sign * ([lindex $b_bus 1] - 0.1)}]
    lassign [layout::strips $bl $bl_x $cy 0 $sign [expr {$sign * $top}]] s1 s2

    # Tie the n-well ring to the sources
    set ring_y [expr {$cy + $sign * ($bl_y2 - 0.085)}]
    layout::via m1 m2 [expr {$s1 + 0.2}] [expr {$ring_y - 0.13}] [expr {$s2 - 0.2}] [expr {$ring_y + 0.13}]

    # Stack the gates on the vbleed line
    layout::gates $bl $bl_x $cy $cy m4

    # Run the b bus from the left edge past the last switch. It is doubled on
    # m2 so that the wide plates meeting it are one shape (met2.3b).
    set b_end [expr {$col_x + 3 * $pitch + $sw_x2}]
    layout::rect m3 0 [expr {$sign * [lindex $b_bus 0]}] $b_end [expr {$sign * [lindex $b_bus 1]}]
    layout::rect m2 $d1 [expr {$sign * [lindex $b_bus 0]}] [expr {$b_end - 0.5}] [expr {$sign * [lindex $b_bus 1]}]
    layout::pin b_$side m3 0 [expr {$sign * [lindex $b_bus 0]}] 1.0 [expr {$sign * [lindex $b_bus 1]}]

    # Run the vdd strap along the edge
    layout::rect m2 0 [expr {$sign * ($top - 2.0)}] [expr {$bl_x + $nw_x2 + 0.5}] [expr {$sign * $top}]
}
layout::rect m4 [expr {$bleeder_gate_x - 0.3}] [expr {-$bl_y}] [expr {$bleeder_gate_x + 0.3}] $bl_y
layout::rect m4 0 -0.3 [expr {$bleeder_gate_x + 0.3}] 0.3
layout::pin vbleed m4 0 -0.3 1.0 0.3
layout::rect m2 0 [expr {-$top}] 2.0 $top
layout::pin vdd m2 2.0 [expr {$top - 2.0}] 4.0 $top

puts "quad: wiring the loads and IF caps"

# Run the IF tracks through the channel and over the loads to the right edge
foreach net {if_p if_n} sign {1 -1} {
    layout::rect m3 [expr {$col_x + $sw_x1}] [expr {$sign * [lindex $track 0]}] $right \
        [expr {$sign * [lindex $track 1]}]
    layout::pin $net m3 [expr {$right - 1.0}] [expr {$sign * [lindex $track 0]}] $right \
        [expr {$sign * [lindex $track 1]}]
}

# Tie the substrate rails, the load ring and the IF caps' bottom plates to
# the vss strap. Its vias stop short of the port so that the port is plain m2.
lassign $vss_x v1 v2
set clear [expr {$top - 1.5}]
layout::rect m1 $v1 [expr {-$top}] $v2 $top
layout::rect m2 $v1 [expr {-$top}] $v2 $top
layout::via m1 m2 [expr {$v1 + 0.1}] [expr {-$clear}] [expr {$v2 - 0.1}] $clear
foreach sign {1 -1} {
    foreach y [list [expr {$row_y + $sw_y2 - 0.2}] [expr {$row_y - $sw_y2 - 0.03}]] {
        layout::rect m1 [expr {$col_x + $sw_x1 + 0.11}] [expr {$sign * $y}] $v1 [expr {$sign * ($y + 0.23)}]
    }
    layout::rect m3 $v1 [expr {$sign * ($cf_y + $cm_y1)}] [expr {$cf_x + $cm_x1 + 0.2}] [expr {$sign * ($cf_y + $cm_y2)}]
    layout::via m2 m3 [expr {$v1 + 0.1}] [expr {$sign * ($cf_y + $cm_y1 + 0.3)}] \
        [expr {$v2 - 0.1}] [expr {$sign * min($cf_y + $cm_y2 - 0.3, $clear)}]
}
lassign $rl_ring r1 r2 r3 r4
layout::rect m1 $v2 [expr {$r1 + 0.5}] [expr {$rl_x + $r2 + 0.2}] [expr {$r3 - 0.5}]
layout::pin vss m2 $v1 [expr {$top - 1.0}] $v2 $top

# Wire the loads: from the top a dummy, RL1, RL2 and a dummy. The inner
# heads face the channel, the outer heads share the vdd_if strap, and each
# dummy is shorted head to head so that LVS drops it.
lassign [lindex $rl_heads 0] h1 head_in h2 head_out
set vdd_if [list [expr {$rl_x + $head_in + 0.03}] [expr {$rl_x + $head_out - 0.03}]]
layout::rect m2 [lindex $vdd_if 0] [expr {-$top}] [lindex $vdd_if 1] $top
layout::pin vdd_if m2 [lindex $vdd_if 0] [expr {$top - 1.0}] [lindex $vdd_if 1] $top
set bars {}
foreach head $rl_heads {
    lassign $head x1 y1 x2 y2
    if {$y1 > 0} {lappend bars [expr {-($x1 + $x2) / 2}]}
}
set bars [lsort -real -decreasing $bars]
foreach bar_y $bars use {dummy if_p if_n dummy} {
    set y1 [expr {$bar_y - $size(rl_w) / 2 + 0.45}]
    set y2 [expr {$bar_y + $size(rl_w) / 2 - 0.45}]
    layout::via m1 m2 [expr {$rl_x + $head_in + 0.2}] $y1 [expr {$rl_x + $head_out - 0.2}] $y2
    if {$use eq "dummy"} {
        layout::via m1 m2 [expr {$rl_x - $head_out + 0.2}] $y1 [expr {$rl_x - $head_in - 0.2}] $y2
        layout::rect m2 [expr {$rl_x - $head_out + 0.17}] $y1 [lindex $vdd_if 1] $y2
    } else {
        set sign [expr {$use eq "if_p" ? 1 : -1}]
        layout::via m1 m3 [expr {$rl_x - $head_out + 0.2}] [expr {$sign * ([lindex $track 0] + 0.1)}] \
            [expr {$rl_x - $head_in - 0.2}] [expr {$sign * ([lindex $track 1] - 0.1)}]
    }
}

# Drop the IF caps' top plates onto their tracks
foreach sign {1 -1} {
    set x1 [expr {$cf_x + 2.7}]
    set x2 [expr {$cf_x + 3.7}]
    layout::via m3 m4 $x1 [expr {$sign * ([lindex $track 0] + 0.1)}] $x2 [expr {$sign * ([lindex $track 1] - 0.1)}]
    layout::rect m4 $x1 [expr {$sign * [lindex $track 0]}] $x2 [expr {$sign * ($cf_y + $ct_y1 + 0.5)}]
}

layout::write quad
if {[file tail [lindex $::argv end]] eq [file tail [info script]]} {quit -noprompt}
