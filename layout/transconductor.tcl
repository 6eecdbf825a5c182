# Transconductor layout

source [file join [file dirname [info script]] common.tcl]

# Sizes from xschem/transconductor.sch
array set size {
    gm_w    168
    gm_l    0.18
    gm_nf   28
    dc_w    29.8
    dc_l    29.8
    cex_w   9.4
    cex_l   9.4
    rb_w    1.41
    rb_l    2.0
}

# Each device is split in two segments for the row A B B A, with A on the
# p side. The p side is wired upward and the n side downward, so the cell is
# mirrored about y = 0 but for the order of the segments.
set order {p n n p}
set gap 1.4
set rb_y 5.5

cellname create transconductor
load transconductor
puts "transconductor: placing devices"

# Learn the device geometry
set finger [expr {double($size(gm_w)) / $size(gm_nf)}]
set segment [list w $finger l $size(gm_l) nf [expr {$size(gm_nf) / 2}] viagt 100 viagb 100]
set mos [layout::mos [layout::cell sky130_fd_pr__nfet_01v8 {*}$segment]]
lassign [dict get $mos ring] ring_x1 ring_y1 ring_x2 ring_y2
set half [dict get $mos half]

# Lay the buses outside the row, by distance from the centre line
set source_bus [list [expr {$ring_y2 + 0.6}] [expr {$ring_y2 + 2.6}]]
set drain_bus [list [expr {$ring_y2 + 3.2}] [expr {$ring_y2 + 5.2}]]
set gate_bus [list [expr {$ring_y2 + 5.8}] [expr {$ring_y2 + 7.0}]]
set rb_gen sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $size(rb_w)]]
set rb_def [layout::cell $rb_gen l $size(rb_l) guard 0]
lassign [layout::bounds [layout::shapes $rb_def metal1]] h_x1 h_y1 h_x2 h_y2
set h_in [lindex [layout::shapes $rb_def xpolycontact] 0 1]
set cex_def [layout::cell sky130_fd_pr__cap_mim_m3_1 w $size(cex_w) l $size(cex_l)]
lassign [layout::bounds [layout::shapes $cex_def metal3]] cm_x1 cm_y1 cm_x2 cm_y2
set dc_def [layout::cell sky130_fd_pr__cap_mim_m3_1 w $size(dc_w) l $size(dc_l)]
lassign [layout::bounds [layout::shapes $dc_def metal3]] dm_x1 dm_y1 dm_x2 dm_y2
lassign [layout::bounds [layout::shapes $dc_def mimcapcontact]] dt_x1 dt_y1 dt_x2 dt_y2

# Place the row, leaving room for the first gate stack beside the resistors.
# The resistors' stacks keep 1.34 um from Cex (capm.11).
set rb_x [expr {0.5 + 2 * $cm_x2 + 1.6}]
set pitch [layout::snap [expr {$ring_x2 - $ring_x1 + $gap}]]
set row_x [expr {$rb_x + $h_x2 + 0.5 + 0.28 + 0.7 - $ring_x1}]
set centres {}
set count {p 0 n 0}
foreach side $order {
    dict incr count $side
    set cx [expr {$row_x + [llength $centres] * $pitch}]
    layout::device gm_$side[dict get $count $side] sky130_fd_pr__nfet_01v8 $cx 0 0 {*}$segment
    lappend centres $cx
}
set edge_x [expr {[lindex $centres end] + $ring_x2 + 1.6}]

# Place Cex and the DC block with their bottom plate strips at the left edge,
# and the gate resistors between them and the row
set cex_x [expr {0.5 + $cm_x2}]
set cex_y [expr {1.0 + $cm_y2}]
set dc_x [expr {0.5 + $dm_x2}]
set dc_y [expr {$cex_y + $cm_y2 + 1.5 - $dm_y1}]
foreach side {p n} sign {1 -1} orient {h 180} {
    layout::device cex_$side sky130_fd_pr__cap_mim_m3_1 $cex_x [expr {$sign * $cex_y}] $orient \
        w $size(cex_w) l $size(cex_l)
    layout::device dc_$side sky130_fd_pr__cap_mim_m3_1 $dc_x [expr {$sign * $dc_y}] $orient \
        w $size(dc_w) l $size(dc_l)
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

# Run substrate rails along the rings to the vss strap at the right end
set rail [expr {$ring_y2 - 0.2}]
foreach sign {1 -1} {
    layout::rect m1 [expr {[lindex $centres 0] + $ring_x1 + 0.11}] [expr {$sign * $rail}] \
        $edge_x [expr {$sign * ($rail + 0.23)}]
}
layout::rect m1 [expr {$edge_x - 1.2}] [expr {-$rail - 0.23}] $edge_x [expr {$rail + 0.23}]
layout::pin vss m1 [expr {$edge_x - 1.2}] -0.5 $edge_x 0.5

puts "transconductor: wiring the buses"
set cex_edge [expr {$cex_x + $cm_x2}]
foreach side {p n} sign {1 -1} {
    lassign [dict get $reach $side] first last

    # Run the source bus into Cex's bottom plate
    layout::rect m3 [expr {$cex_edge - 0.5}] [expr {$sign * [lindex $source_bus 0]}] \
        [lindex $last 1] [expr {$sign * [lindex $source_bus 1]}]

    # Run the drain bus out to the right edge
    layout::rect m3 [lindex $first 0] [expr {$sign * [lindex $drain_bus 0]}] \
        $edge_x [expr {$sign * [lindex $drain_bus 1]}]
    layout::pin a_$side m3 [expr {$edge_x - 1.0}] [expr {$sign * [lindex $drain_bus 0]}] \
        $edge_x [expr {$sign * [lindex $drain_bus 1]}]

    # Run the gate bus from Cex's top plate past the last stack, and up into
    # the DC block
    layout::rect m4 [expr {$cex_edge - 1.5}] [expr {$sign * [lindex $gate_bus 0]}] \
        [expr {[lindex $last 2] + 0.255}] [expr {$sign * [lindex $gate_bus 1]}]
    layout::rect m4 [expr {$rb_x - 0.6}] [expr {$sign * [lindex $gate_bus 1]}] \
        [expr {$rb_x + 4.4}] [expr {$sign * ($dc_y + $dt_y1 + 0.5)}]

    # Tie the gate resistor's outer head to the gate bus and its inner head to vg
    set gate_y [expr {$sign * ([lindex $gate_bus 0] + 0.6)}]
    layout::rect m1 [expr {$rb_x + $h_x1}] [expr {$sign * ($rb_y + $h_y2)}] [expr {$rb_x + $h_x2}] $gate_y
    layout::via m1 m4 [expr {$rb_x - 0.25}] [expr {$gate_y - 0.25}] [expr {$rb_x + 0.25}] [expr {$gate_y + 0.25}]
    layout::rect m1 [expr {$rb_x + $h_x1}] 0 [expr {$rb_x + $h_x2}] [expr {$sign * ($rb_y - $h_in)}]

    # Label the coil ports on the plates at the left edge
    layout::pin s_$side m3 0 [expr {$sign * ($cex_y - 1.0)}] 1.0 [expr {$sign * ($cex_y + 1.0)}]
    layout::pin g_$side m3 0 [expr {$sign * ($dc_y - 1.0)}] 1.0 [expr {$sign * ($dc_y + 1.0)}]
}
layout::rect m1 0 -0.3 [expr {$rb_x + $h_x2}] 0.3
layout::pin vg m1 0 -0.3 1.0 0.3

layout::write transconductor
if {[file tail [lindex $::argv end]] eq [file tail [info script]]} {quit -noprompt}
