# Transconductor layout

source [file join [file dirname [info script]] common.tcl]

# Sizes from xschem/transconductor.sch
array set size {
    gm_w    100
    gm_l    0.15
    gm_nf   20
    dc_w    29.8
    dc_l    29.8
    cex_w   13.5
    cex_l   13.5
    rb_w    1.41
    rb_l    2.0
}

# Each device is two segments in the row A B B A, A on the p side. The p
# side is wired upward and the n side downward, mirrored about y = 0.
set finger [expr {$size(gm_w) / $size(gm_nf)}]
set segment_nf [expr {$size(gm_nf) / 2}]
set order {p n n p}
set gap 1.4
set rb_x 17.6
set rb_y 5.5

# Buses, by their distance from the centre line
set source_bus {4.0 6.0}
set drain_bus {6.6 8.6}
set gate_bus {9.2 10.4}
set rail {3.17 3.40}

load transconductor -force
puts "transconductor: placing devices"

# Learn the segment's geometry before placing it
set segment [list w $finger l $size(gm_l) nf $segment_nf viagt 100 viagb 100]
set mos [layout::mos [layout::cell sky130_fd_pr__nfet_01v8 {*}$segment]]
lassign [dict get $mos ring] ring_x1 ring_y1 ring_x2 ring_y2
set half [dict get $mos half]
set pitch [layout::snap [expr {$ring_x2 - $ring_x1 + $gap}]]
set row_x [expr {$rb_x + 0.655 + 0.5 + 0.28 + 0.7 - $ring_x1}]

# Place the row
set centres {}
set count {p 0 n 0}
foreach side $order {
    dict incr count $side
    set name gm_$side[dict get $count $side]
    set cx [expr {$row_x + [llength $centres] * $pitch}]
    layout::device $name sky130_fd_pr__nfet_01v8 $cx 0 0 {*}$segment
    lappend centres $cx
}
set row_x2 [expr {[lindex $centres end] + $ring_x2}]
set edge_x [expr {$row_x2 + 1.6}]

# Strap one segment. sign is 1 for the p side and -1 for the n side. The
# drains take the inner strips and the half of the finger toward the buses,
# and the sources cross them on m3.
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
    set sign [expr {$side eq "p" ? 1 : -1}]
    dict lappend reach $side [strap $cx $sign]
}

# Substrate rails along the ring and the vss strap at the right end
set ring_m1 [expr {$ring_x1 + 0.11}]
foreach sign {1 -1} {
    layout::rect m1 [expr {[lindex $centres 0] + $ring_m1}] [expr {$sign * [lindex $rail 0]}] \
        $edge_x [expr {$sign * [lindex $rail 1]}]
}
layout::rect m1 [expr {$edge_x - 1.2}] [expr {-[lindex $rail 1]}] $edge_x [lindex $rail 1]
layout::pin vss m1 [expr {$edge_x - 1.2}] -0.5 $edge_x 0.5

puts "transconductor: placing capacitors and resistors"

# Cex and the DC block beside the row, their bottom plate strips at the left
set cex_def [layout::cell sky130_fd_pr__cap_mim_m3_1 w $size(cex_w) l $size(cex_l)]
lassign [layout::bounds [layout::shapes $cex_def metal3]] cm_x1 cm_y1 cm_x2 cm_y2
set dc_def [layout::cell sky130_fd_pr__cap_mim_m3_1 w $size(dc_w) l $size(dc_l)]
lassign [layout::bounds [layout::shapes $dc_def metal3]] dm_x1 dm_y1 dm_x2 dm_y2
lassign [layout::bounds [layout::shapes $dc_def mimcapcontact]] dt_x1 dt_y1 dt_x2 dt_y2
set cex_x [expr {0.5 + $cm_x2}]
set cex_y [expr {1.0 + $cm_y2}]
set dc_x [expr {0.5 + $dm_x2}]
set dc_y [expr {$cex_y + $cm_y2 + 1.5 - $dm_y1}]
set rb [format %.2f $size(rb_w)]
set rb_gen sky130_fd_pr__res_high_po_[string map {. p} $rb]
foreach side {p n} sign {1 -1} orient {h 180} {
    layout::device cex_$side sky130_fd_pr__cap_mim_m3_1 $cex_x [expr {$sign * $cex_y}] $orient \
        w $size(cex_w) l $size(cex_l)
    layout::device dc_$side sky130_fd_pr__cap_mim_m3_1 $dc_x [expr {$sign * $dc_y}] $orient \
        w $size(dc_w) l $size(dc_l)
    set rb_def [layout::device rb_$side $rb_gen $rb_x [expr {$sign * $rb_y}] 0 \
        l $size(rb_l) guard 0]
}
set heads [layout::shapes $rb_def xpolycontact]
lassign [layout::bounds [layout::shapes $rb_def metal1]] h_x1 h_y1 h_x2 h_y2

puts "transconductor: wiring the buses"
set a_edge [expr {$cex_x + $cm_x2}]
foreach side {p n} sign {1 -1} {
    set segments [dict get $reach $side]
    set first [lindex $segments 0]
    set last [lindex $segments end]

    # Source bus into Cex's bottom plate
    layout::rect m3 [expr {$a_edge - 0.5}] [expr {$sign * [lindex $source_bus 0]}] \
        [lindex $last 1] [expr {$sign * [lindex $source_bus 1]}]

    # Drain bus out to the right edge
    layout::rect m3 [lindex $first 0] [expr {$sign * [lindex $drain_bus 0]}] \
        $edge_x [expr {$sign * [lindex $drain_bus 1]}]
    layout::pin a_$side m3 [expr {$edge_x - 1.0}] [expr {$sign * [lindex $drain_bus 0]}] \
        $edge_x [expr {$sign * [lindex $drain_bus 1]}]

    # Gate bus from Cex's top plate past the last gate stack, and up into the DC block
    layout::rect m4 [expr {$a_edge - 1.5}] [expr {$sign * [lindex $gate_bus 0]}] \
        [expr {[lindex $last 2] + 0.255}] [expr {$sign * [lindex $gate_bus 1]}]
    layout::rect m4 [expr {$rb_x - 0.6}] [expr {$sign * [lindex $gate_bus 1]}] \
        [expr {$rb_x + 4.4}] [expr {$sign * ($dc_y + $dt_y1 + 0.5)}]

    # Gate resistor: the head away from the centre to the gate bus, the other to vg
    set outer [expr {$sign * ($rb_y + $h_y2)}]
    set gate_y [expr {$sign * ([lindex $gate_bus 0] + 0.6)}]
    layout::rect m1 [expr {$rb_x + $h_x1}] $outer [expr {$rb_x + $h_x2}] $gate_y
    layout::via m1 m4 [expr {$rb_x - 0.25}] [expr {$gate_y - 0.25}] [expr {$rb_x + 0.25}] [expr {$gate_y + 0.25}]
    layout::rect m1 [expr {$rb_x + $h_x1}] 0 [expr {$rb_x + $h_x2}] [expr {$sign * ($rb_y - 0.945)}]

    # Ports on the plates at the left edge
    layout::pin s_$side m3 0 [expr {$sign * ($cex_y - 1.0)}] 1.0 [expr {$sign * ($cex_y + 1.0)}]
    layout::pin g_$side m3 0 [expr {$sign * ($dc_y - 1.0)}] 1.0 [expr {$sign * ($dc_y + 1.0)}]
}
layout::rect m1 0 -0.3 [expr {$rb_x + $h_x2}] 0.3
layout::pin vg m1 0 -0.3 1.0 0.3

layout::write transconductor
if {[file tail [lindex $::argv end]] eq [file tail [info script]]} {quit -noprompt}
