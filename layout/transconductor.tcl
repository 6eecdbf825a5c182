# Transconductor layout

source [file join [file dirname [info script]] common.tcl]

# Sizes from xschem/transconductor.sch
array set size {
    gm_w    168
    gm_l    0.18
    gm_nf   28
    dc_w    29.8
    dc_l    29.8
    cex_w   15
    cex_l   15
    rb_w    0.35
    rb_l    9.3
}

# Each device is split in two segments for the row A B B A, with A on the
# p side, and the row ends in a shorted one-finger dummy on each side. The
# p side is wired upward and the n side downward, so the cell is mirrored
# about y = 0 but for the order of the segments.
set order {p n n p}
set gap 1.4
set dummy_nf 1
set dummy_gap 0.6

# The core is drawn around this outline and these pin spans (g_p from the
# DC block's plate, s_p on the source bus)
set edge_x 53.415
set dc_bottom 12.3
set s_pin {4.9 6.9}

cellname create transconductor
load transconductor
puts "transconductor: placing devices"

# Learn the device geometry
set finger [expr {double($size(gm_w)) / $size(gm_nf)}]
set segment [list w $finger l $size(gm_l) nf [expr {$size(gm_nf) / 2}] viagt 100 viagb 100]
set dummy [list w $finger l $size(gm_l) nf $dummy_nf viagt 100 viagb 100]
set mos [layout::mos [layout::cell sky130_fd_pr__nfet_01v8 {*}$segment]]
lassign [dict get $mos ring] ring_x1 ring_y1 ring_x2 ring_y2
set half [dict get $mos half]
lassign [dict get [layout::mos [layout::cell sky130_fd_pr__nfet_01v8 {*}$dummy]] ring] dummy_x1 - dummy_x2

# Lay the buses outside the row, by distance from the centre line
set source_bus [list [expr {$ring_y2 + 0.6}] [expr {$ring_y2 + 2.6}]]
set drain_bus [list [expr {$ring_y2 + 3.2}] [expr {$ring_y2 + 5.2}]]
set gate_bus [list [expr {$ring_y2 + 5.8}] [expr {$ring_y2 + 7.0}]]
set rb_gen sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $size(rb_w)]]
set rb_def [layout::cell $rb_gen l $size(rb_l) guard 0]
lassign [lindex [layout::shapes $rb_def xpolycontact] 0] - rb_inner - rb_outer
lassign [layout::bounds [layout::shapes $rb_def metal1]] - - h_x2 -
set cex_def [layout::cell sky130_fd_pr__cap_mim_m3_1 w $size(cex_w) l $size(cex_l)]
lassign [layout::bounds [layout::shapes $cex_def metal3]] cm_x1 cm_y1 cm_x2 cm_y2
lassign [layout::bounds [layout::shapes $cex_def mimcapcontact]] ct_x1 ct_y1 ct_x2 ct_y2
set dc_def [layout::cell sky130_fd_pr__cap_mim_m3_1 w $size(dc_w) l $size(dc_l)]
lassign [layout::bounds [layout::shapes $dc_def metal3]] dm_x1 dm_y1 dm_x2 dm_y2
lassign [layout::bounds [layout::shapes $dc_def mimcapcontact]] dt_x1 dt_y1 dt_x2 dt_y2

# Place the row from the right edge: the dummy there carries the vss strap.
# The first segment's gate stack sits in the gap left of its ring.
set pitch [layout::snap [expr {$ring_x2 - $ring_x1 + $gap}]]
set right_dummy [expr {$edge_x - 0.3 - $dummy_x2}]
set last_x [expr {$right_dummy + $dummy_x1 - $dummy_gap - $ring_x2}]
set row_x [expr {$last_x - ([llength $order] - 1) * $pitch}]
set left_dummy [expr {$row_x + $ring_x1 - $gap - $dummy_x2}]
set centres {}
set count {p 0 n 0}
foreach side $order {
    dict incr count $side
    set cx [expr {$row_x + [llength $centres] * $pitch}]
    layout::device gm_$side[dict get $count $side] sky130_fd_pr__nfet_01v8 $cx 0 0 {*}$segment
    lappend centres $cx
}
foreach name {dummy_l dummy_r} cx [list $left_dummy $right_dummy] {
    layout::device $name sky130_fd_pr__nfet_01v8 $cx 0 0 {*}$dummy
}

# Place the DC block with its bottom plate strip at the left edge, the gate
# resistor in the free strip left of the row, and Cex in the corner above
# the row's right end. The resistor's vg head meets its twin at y = 0.
set rb_x 6.0
set rb_y [expr {0.4 + $rb_outer}]
set dc_x [expr {0.5 + $dm_x2}]
set dc_y [expr {$dc_bottom - $dm_y1}]
set cex_x [expr {$edge_x - 0.5 - $cm_x2}]
set cex_y [expr {$dc_bottom - $cm_y1}]
foreach side {p n} sign {1 -1} dc_turn {h 180} cex_turn {0 v} {
    layout::device dc_$side sky130_fd_pr__cap_mim_m3_1 $dc_x [expr {$sign * $dc_y}] $dc_turn \
        w $size(dc_w) l $size(dc_l)
    layout::device cex_$side sky130_fd_pr__cap_mim_m3_1 $cex_x [expr {$sign * $cex_y}] $cex_turn \
        w $size(cex_w) l $size(cex_l)
    layout::device rb_$side $rb_gen $rb_x [expr {$sign * $rb_y}] 0 l $size(rb_l) guard 0
}

# Strap one segment, sign 1 on the p side and -1 on the n side. The drains
# take the inner strips on the half toward the buses, and the sources cross
# over them on m3.
proc strap {cx sign} {
    global mos half source_bus drain_bus gate_bus
    lassign [layout::strips $mos $cx 0 1 $sign [expr {$sign * [lindex $drain_bus 1]}]] d1 d2
    layout::via m2 m3 [expr {$d1 + 0.05}] [expr {$sign * ([lindex $drain_bus 0] + 0.1)}] \
        [expr {$d2 - 0.05}] [expr {$sign * ([lindex $drain_bus 1] - 0.1)}]

    lassign [layout::strips $mos $cx 0 0 [expr {-$sign}] [expr {-$sign * ($half - 0.17)}]] s1 s2
    set s1 [expr {$s1 + 0.16}]
    set s2 [expr {$s2 - 0.16}]
    layout::via m2 m3 $s1 [expr {-$sign * 0.3}] $s2 [expr {-$sign * ($half - 0.25)}]
    layout::rect m3 [expr {$s1 - 0.025}] [expr {-$sign * ($half - 0.225)}] [expr {$s2 + 0.025}] \
        [expr {$sign * ([lindex $source_bus 0] + 0.5)}]

    set gx [layout::gates $mos $cx 0 0 m4]
    layout::rect m4 [expr {$gx - 0.255}] 0 [expr {$gx + 0.255}] [expr {$sign * [lindex $gate_bus 1]}]
    return [list $d1 $s2 $gx]
}

puts "transconductor: strapping the row"
set reach {p {} n {}}
foreach side $order cx $centres {
    dict lappend reach $side [strap $cx [expr {$side eq "p" ? 1 : -1}]]
}

# Short each dummy under one m1 sheet, so that LVS drops it
set rail [expr {$ring_y2 - 0.2}]
foreach cx [list $left_dummy $right_dummy] {
    layout::rect m1 [expr {$cx + $dummy_x1}] [expr {-$rail - 0.23}] [expr {$cx + $dummy_x2}] [expr {$rail + 0.23}]
}

# Run substrate rails along the rings to the vss strap over the right dummy
foreach sign {1 -1} {
    layout::rect m1 [expr {$left_dummy + $dummy_x1 + 0.11}] [expr {$sign * $rail}] \
        $edge_x [expr {$sign * ($rail + 0.23)}]
}
layout::rect m1 [expr {$right_dummy + $dummy_x1}] [expr {-$rail - 0.23}] $edge_x [expr {$rail + 0.23}]
layout::pin vss m1 [expr {$edge_x - 1.2}] -0.5 $edge_x 0.5

puts "transconductor: wiring the buses"

# Cex's drop to the source bus runs on m2 under the drain and gate buses,
# over a segment of the other side, whose half toward these buses has no m2.
# Cex's riser from the gate bus stands left of the last p stack on both sides.
set drop_segment {p 2 n 3}
set last_stack [lindex [dict get $reach p] end 2]
set cex_riser [list [expr {$last_stack - 4.0}] [expr {$last_stack + 0.255}]]
set bus_start [expr {min([lindex [dict get $reach p] 0 0], [lindex [dict get $reach n] 0 0])}]
foreach side {p n} sign {1 -1} {
    lassign [dict get $reach $side] first
    set last [lindex [dict get $reach $side] end]
    set centre [lindex $centres [dict get $drop_segment $side]]
    set drop [list [expr {$centre - 2.0}] [expr {$centre + 2.0}]]

    # Run the source bus from the s pin past the last segment and the drop
    layout::rect m3 0 [expr {$sign * [lindex $source_bus 0]}] \
        [expr {max([lindex $last 1], [lindex $drop 1])}] [expr {$sign * [lindex $source_bus 1]}]
    layout::pin s_$side m3 0 [expr {$sign * [lindex $s_pin 0]}] 1.0 [expr {$sign * [lindex $s_pin 1]}]

    # Run the drain bus out to the right edge. Both start over the first
    # segment, so that a_p and a_n carry the same length of bus.
    layout::rect m3 $bus_start [expr {$sign * [lindex $drain_bus 0]}] \
        $edge_x [expr {$sign * [lindex $drain_bus 1]}]
    layout::pin a_$side m3 [expr {$edge_x - 1.0}] [expr {$sign * [lindex $drain_bus 0]}] \
        $edge_x [expr {$sign * [lindex $drain_bus 1]}]

    # Run the gate bus from the gate resistor to Cex's riser, and up into
    # the DC block and into Cex's top plate
    layout::rect m4 [expr {$rb_x - 0.6}] [expr {$sign * [lindex $gate_bus 0]}] \
        [lindex $cex_riser 1] [expr {$sign * [lindex $gate_bus 1]}]
    layout::rect m4 [expr {$rb_x - 0.6}] [expr {$sign * [lindex $gate_bus 1]}] \
        [expr {$rb_x + 4.4}] [expr {$sign * ($dc_y + $dt_y1 + 0.5)}]
    layout::rect m4 [lindex $cex_riser 0] [expr {$sign * [lindex $gate_bus 1]}] \
        [lindex $cex_riser 1] [expr {$sign * ($cex_y + $ct_y1 + 0.5)}]

    # Drop Cex's bottom plate onto the source bus
    set plate_low [expr {$dc_bottom - 1.3}]
    layout::rect m3 [lindex $drop 0] [expr {$sign * $plate_low}] [lindex $drop 1] [expr {$sign * ($dc_bottom + 0.1)}]
    layout::via m2 m3 [expr {[lindex $drop 0] + 0.2}] [expr {$sign * ($plate_low + 0.2)}] \
        [expr {[lindex $drop 1] - 0.2}] [expr {$sign * ($plate_low + 0.9)}]
    layout::via m2 m3 [expr {[lindex $drop 0] + 0.2}] [expr {$sign * ([lindex $source_bus 0] + 0.3)}] \
        [expr {[lindex $drop 1] - 0.2}] [expr {$sign * ([lindex $source_bus 1] - 0.3)}]
    layout::rect m2 [expr {[lindex $drop 0] + 0.2}] [expr {$sign * ([lindex $source_bus 0] + 0.3)}] \
        [expr {[lindex $drop 1] - 0.2}] [expr {$sign * ($plate_low + 0.9)}]

    # Tie the gate resistor's far head to the gate bus
    set gate_y [expr {$sign * ([lindex $gate_bus 0] + 0.6)}]
    layout::rect m1 [expr {$rb_x - 0.25}] [expr {$gate_y - $sign * 0.25}] [expr {$rb_x + 0.25}] \
        [expr {$sign * ($rb_y + $rb_inner + 0.3)}]
    layout::via m1 m4 [expr {$rb_x - 0.25}] [expr {$gate_y - 0.25}] [expr {$rb_x + 0.25}] [expr {$gate_y + 0.25}]

    # Label the coil pin on the DC block's plate at the left edge
    layout::pin g_$side m3 0 [expr {$sign * ($dc_y - 1.0)}] 1.0 [expr {$sign * ($dc_y + 1.0)}]
}

# Join both resistors' vg heads to the vg pin
layout::rect m1 0 -0.3 [expr {$rb_x + 0.3}] 0.3
layout::rect m1 [expr {$rb_x - $h_x2}] [expr {$rb_outer - $rb_y - 0.3}] [expr {$rb_x + $h_x2}] \
    [expr {$rb_y - $rb_outer + 0.3}]
layout::pin vg m1 0 -0.3 1.0 0.3

layout::write transconductor
if {[file tail [lindex $::argv end]] eq [file tail [info script]]} {quit -noprompt}
