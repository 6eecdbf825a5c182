# Bias and LO coupling layout

source [file join [file dirname [info script]] common.tcl]

# Sizes from xschem/bias.sch. The bleeder replica (MPR, RP) and the LO
# replica (MD, R0) are drawn in the quad beside the devices they set, so
# their sizes are in layout/quad.tcl.
array set size {
    ref_w   32
    ref_nf  16
    np_w    16
    np_nf   8
    nb_w    22
    nb_nf   11
    mir_l   2
    pm_w    80
    pm_nf   4
    pg_w    200
    pg_nf   10
    pl_w    80
    pl_nf   4
    pmir_l  1
    rep_w   6
    rep_l   0.18
    rn_l    4.0
    rg_l    2.9
    rg_w    0.35
    res_w   1.41
    cc_w    23
    cc_l    23
}

# The mirrors stand in three rows, the p-channel row on top. Each row's
# drains run to the tracks of the band beside it and its sources tie to its
# own guard ring, so no source bus is needed. vg and vlo leave the band at
# the left and right edges on the centre line, vbleed at the right.
set tracks {
    vg      {2.7 3.7}
    vlo     {1.1 2.1}
    pref    {-0.5 0.5}
    vbleed  {-2.1 -1.1}
    iref    {-3.7 -2.7}
}
set left 5.0
set gap_n 1.4
set gap_p 2.0

cellname create bias
load bias
puts "bias: placing devices"

# Build the generator call of a device from its total width
proc nfet {w nf l args} {
    return [list sky130_fd_pr__nfet_01v8 w [expr {double($w) / $nf}] l $l nf $nf viagb 100 {*}$args]
}
proc pfet {w nf l args} {
    return [list sky130_fd_pr__pfet_01v8 w [expr {double($w) / $nf}] l $l nf $nf viagt 100 {*}$args]
}
proc resistor {width} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
}

# List each row's devices from the left
set rows [list \
    p [list \
        pm [pfet $size(pm_w) $size(pm_nf) $size(pmir_l)] \
        pg [pfet $size(pg_w) $size(pg_nf) $size(pmir_l)] \
        pl [pfet $size(pl_w) $size(pl_nf) $size(pmir_l)]] \
    n1 [list \
        np [nfet $size(np_w) $size(np_nf) $size(mir_l)] \
        ref_a [nfet [expr {$size(ref_w) / 2}] [expr {$size(ref_nf) / 2}] $size(mir_l)]] \
    n2 [list \
        ref_b [nfet [expr {$size(ref_w) / 2}] [expr {$size(ref_nf) / 2}] $size(mir_l)] \
        nb [nfet $size(nb_w) $size(nb_nf) $size(mir_l)]]]

# Find each row's height: the n-well for the p row, the guard rings for the others
foreach {row devices} $rows {
    set reach($row) 0
    foreach {name call} $devices {
        set def [layout::cell {*}$call]
        set edge [lindex [dict get [layout::mos $def] ring] 3]
        if {$row eq "p"} {set edge [lindex [layout::bounds [layout::shapes $def nwell]] 3]}
        set reach($row) [expr {max($reach($row), $edge)}]
    }
}

# Stack the rows and the lower band from the first band down
set row_y(p) [expr {[lindex [dict get $tracks vg] 1] + 3.0 + $reach(p)}]
set row_y(n1) [expr {[lindex [dict get $tracks iref] 0] - 0.6 - $reach(n1)}]
set low [expr {$row_y(n1) - $reach(n1)}]
dict set tracks iref2 [list [expr {$low - 1.6}] [expr {$low - 0.6}]]
dict set tracks vbleed2 [list [expr {$low - 3.2}] [expr {$low - 2.2}]]
set row_y(n2) [expr {$low - 3.8 - $reach(n2)}]

# Place each row from the left, keeping the n-wells apart
set core_x 0
foreach {row devices} $rows {
    set cy $row_y($row)
    set x $left
    foreach {name call} $devices {
        set def [layout::cell {*}$call]
        set mos [layout::mos $def]
        lassign [dict get $mos ring] r1 r2 r3 r4
        set cx [expr {$x - $r1}]
        layout::device $name {*}[lrange $call 0 0] $cx $cy 0 {*}[lrange $call 1 end]
        set device($name) [list $mos $cx $cy]
        set gap [expr {$cy > 0 ? $gap_p : $gap_n}]
        set x [expr {$cx + $r3 + $gap}]
    }
    set core_x [expr {max($core_x, $x + 0.6)}]
}
set width [expr {$core_x + $left - 0.6}]

# Widen a track's span; the tracks are painted last over what they serve
set span {}
proc use_track {name args} {
    global span
    foreach x $args {
        if {![dict exists $span $name]} {dict set span $name [list $x $x]}
        lassign [dict get $span $name] x1 x2
        dict set span $name [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    }
}

# Find a track's centre line
proc track_y {name} {
    global tracks
    lassign [dict get $tracks $name] y1 y2
    return [expr {($y1 + $y2) / 2}]
}

# Run every other strip of a device to a track
proc to_track {name parity track} {
    global device tracks
    lassign $device($name) mos cx cy
    lassign [dict get $tracks $track] y1 y2
    set sign [expr {$y1 > $cy ? 1 : -1}]
    set far [expr {$sign > 0 ? $y2 : $y1}]
    lassign [layout::strips $mos $cx $cy $parity $sign $far] x1 x2
    set mid [expr {($x1 + $x2) / 2}]
    set reach [expr {max(0.2, ($x2 - $x1) / 2 - 0.05)}]
    layout::via m2 m3 [expr {$mid - $reach}] [expr {$y1 + 0.1}] [expr {$mid + $reach}] [expr {$y2 - 0.1}]
    use_track $track [expr {$mid - $reach - 0.1}] [expr {$mid + $reach + 0.1}]
    return [list $x1 $x2]
}

# Tie every other strip to the metal side of the guard ring (the n-well
# ring's top, the substrate ring's bottom). The via sits off the ring's
# centre so that the gate bar keeps the wide-metal spacing from the supply.
proc to_ring {name parity} {
    global device
    lassign $device($name) mos cx cy
    lassign [dict get $mos ring] r1 r2 r3 r4
    set sign [expr {$cy > 0 ? 1 : -1}]
    set side [expr {$cy + ($sign > 0 ? $r4 : $r2) - $sign * 0.085}]
    set via [expr {$side + $sign * 0.05}]
    lassign [layout::strips $mos $cx $cy $parity $sign [expr {$via + $sign * 0.16}]] x1 x2
    layout::via m1 m2 [expr {$x1 + 0.03}] [expr {$via - 0.13}] [expr {$x2 - 0.03}] [expr {$via + 0.13}]
}

# Run a device's gates along m4 to a track
proc gate_to_track {name track} {
    global device
    lassign $device($name) mos cx cy
    set gx [layout::gates $mos $cx $cy $cy m4]
    set ty [track_y $track]
    layout::rect m4 [expr {$gx - 0.255}] $cy [expr {$gx + 0.255}] $ty
    layout::via m3 m4 [expr {$gx - 0.25}] [expr {$ty - 0.25}] [expr {$gx + 0.25}] [expr {$ty + 0.25}]
    use_track $track [expr {$gx - 0.4}] [expr {$gx + 0.4}]
    return $gx
}

puts "bias: wiring the mirrors"

# Wire the p-channel row
foreach {name track gate} {pm pref pref pg vg pref pl vlo pref} {
    to_ring $name 0
    to_track $name 1 $track
    gate_to_track $name $gate
}

# Wire the n-channel rows
foreach {name track} {np pref ref_a iref ref_b iref2 nb vbleed2} {
    to_ring $name 0
    to_track $name 1 $track
    gate_to_track $name [expr {$name in {ref_b nb} ? "iref2" : "iref"}]
}

# Join the lower band to the upper one at the left
foreach {name x} {iref 1.1 vbleed 2.2} {
    set y1 [track_y ${name}2]
    set y2 [track_y $name]
    use_track ${name}2 [expr {$x - 0.4}]
    layout::rect m4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    foreach y [list $y1 $y2] {
        layout::via m3 m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

puts "bias: supplies"

# Find the half height of the cell, set by the p-channel row
set top [expr {max($row_y(p) + $reach(p) + 2.6, 2.6 - $row_y(n2) + $reach(n2) + 0.3)}]

# Run vdd along the top edge and bring each n-well ring up to it
layout::rect m1 0 [expr {$top - 2.0}] $width $top
layout::rect m2 0 [expr {$top - 2.0}] $width $top
layout::via m1 m2 0.2 [expr {$top - 1.8}] [expr {$width - 0.2}] [expr {$top - 0.2}]
foreach name {pm pg pl} {
    lassign $device($name) mos cx cy
    lassign [dict get $mos ring] r1 r2 r3 r4
    layout::rect m1 [expr {$cx + $r1 + 0.5}] [expr {$cy + $r4 - 0.2}] [expr {$cx + $r3 - 0.5}] [expr {$top - 1.0}]
}
layout::pin vdd m2 0 [expr {$top - 2.0}] $width $top

# Run vss along the bottom edge, with a rail under each n-channel row
layout::rect m1 0 [expr {-$top}] $width [expr {2.0 - $top}]
layout::rect m2 0 [expr {-$top}] $width [expr {2.0 - $top}]
layout::via m1 m2 0.2 [expr {0.2 - $top}] [expr {$width - 0.2}] [expr {1.8 - $top}]
foreach row [list [list np ref_a] [list ref_b nb]] {
    set low 0
    foreach name $row {
        lassign $device($name) mos cx cy
        set low [expr {min($low, $cy + [lindex [dict get $mos ring] 1])}]
    }
    foreach name $row {
        lassign $device($name) mos cx cy
        lassign [dict get $mos ring] r1 r2 r3 r4
        layout::rect m1 [expr {$cx + $r1 - 0.05}] [expr {$low - 0.03}] [expr {$cx + $r3 + 0.05}] [expr {$cy + $r2 + 0.2}]
    }
    layout::rect m1 0.3 [expr {$low - 0.03}] [expr {$cx + $r3 + 0.05}] [expr {$low + 0.2}]
}
layout::rect m1 0.3 [expr {-$top}] 1.3 [expr {$row_y(n1) - 1.0}]
layout::pin vss m2 0 [expr {-$top}] $width [expr {2.0 - $top}]

# Paint the tracks; vg leaves at the left edge on m4 on the centre line,
# vlo at the right edge likewise, vbleed at the right on m4 and iref at the
# left on m3
use_track vg 0
use_track iref 0
use_track vlo $width
use_track vbleed 1.8 $width
foreach {name ys} $tracks {
    lassign [dict get $span $name] x1 x2
    layout::rect m3 $x1 [lindex $ys 0] $x2 [lindex $ys 1]
}
layout::pin iref m3 0 {*}[lrange [dict get $tracks iref] 0 0] 1.0 {*}[lrange [dict get $tracks iref] 1 1]
foreach {name x} [list vg 0.5 vlo [expr {$width - 0.5}] vbleed [expr {$width - 0.5}]] {
    set y [track_y $name]
    layout::via m3 m4 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
}
layout::pin vg m4 0 [expr {[track_y vg] - 0.35}] 0.85 [expr {[track_y vg] + 0.35}]
layout::pin vlo m4 [expr {$width - 0.85}] [expr {[track_y vlo] - 0.35}] $width [expr {[track_y vlo] + 0.35}]
layout::pin vbleed m4 [expr {$width - 0.85}] [expr {[track_y vbleed] - 0.35}] $width [expr {[track_y vbleed] + 0.35}]

layout::write bias
puts [format "bias: %.3f x %.3f um" $width [expr {2 * $top}]]
set ::leaf(bias) [dict create width $width top $top vg [track_y vg] vlo [track_y vlo] vbleed [track_y vbleed] \
    iref [dict get $tracks iref]]

# LO coupling: the two caps of each side stacked, bottom plates on the lo
# pin at the right edge, top plates on the gate line at the left edge, and
# each gate resistor from vlo on the centre line up to its gate line
cellname create lo
load lo
puts "lo: placing devices"
set cc_def [layout::cell sky130_fd_pr__cap_mim_m3_1 w $size(cc_w) l $size(cc_l)]
lassign [layout::bounds [layout::shapes $cc_def metal3]] cm_x1 cm_y1 cm_x2 cm_y2
lassign [layout::bounds [layout::shapes $cc_def mimcap]] ca_x1 ca_y1 ca_x2 ca_y2
lassign [layout::bounds [layout::shapes $cc_def mimcapcontact]] ct_x1 ct_y1 ct_x2 ct_y2
set rg_gen [resistor $size(rg_w)]
set rg_def [layout::cell $rg_gen l $size(rg_l) guard 0]
lassign [lindex [layout::shapes $rg_def xpolycontact] 0] h1 rg_in h2 rg_out
lassign [layout::bounds [layout::shapes $rg_def metal1]] rm_x1 rm_y1 rm_x2 rm_y2

# Columns: the gate line, the gate resistor, the caps, the lo pins
set line_x {0 1.6}
set rg_x [expr {[lindex $line_x 1] + 0.8 - $rm_x1}]
set cc_x [expr {$rg_x + $rm_x2 + 1.5 - $cm_x1}]
set lo_width [expr {$cc_x + $cm_x2 + 3.4}]
set pin_depth 3.0
set rg_y [expr {0.4 + $rg_out}]
set cc_y1 [expr {1.6 - $cm_y1}]
set cc_y2 [expr {$cc_y1 + $cm_y2 - $cm_y1 + 1.4}]
set lo_top [expr {$cc_y2 + $cm_y2 + 0.6}]
foreach side {p n} sign {1 -1} turn {0 v} {
    layout::device cc_${side}1 sky130_fd_pr__cap_mim_m3_1 $cc_x [expr {$sign * $cc_y1}] $turn w $size(cc_w) l $size(cc_l)
    layout::device cc_${side}2 sky130_fd_pr__cap_mim_m3_1 $cc_x [expr {$sign * $cc_y2}] $turn w $size(cc_w) l $size(cc_l)
    layout::device rg_$side $rg_gen $rg_x [expr {$sign * $rg_y}] 0 l $size(rg_l) guard 0

    # Join the bottom plates along their contact strips and take them to
    # the lo pin on metal5, beside the other side's pin
    set strip_x [expr {$cc_x + $cm_x2 - 1.0}]
    layout::rect m3 [expr {$cc_x + $ca_x2}] [expr {$sign * 1.6}] [expr {$cc_x + $cm_x2}] [expr {$sign * ($cc_y2 + $cm_y2)}]
    layout::rect m3 [expr {$cc_x + $ca_x2}] [expr {$sign * 1.6}] [expr {$lo_width - 0.2}] [expr {$sign * 4.6}]
    layout::via m3 m5 [expr {$lo_width - 1.56}] [expr {$sign * 1.8}] [expr {$lo_width - 0.2}] [expr {$sign * 4.4}]
    layout::pin lo_$side m5 [expr {$lo_width - $pin_depth}] [expr {$sign * 1.68}] $lo_width [expr {$sign * 4.52}]

    # Join the top plates on the gate line at the left
    foreach cy [list $cc_y1 $cc_y2] {
        layout::rect m4 [lindex $line_x 0] [expr {$sign * ($cy + $ct_y1 + 0.5)}] [expr {$cc_x + $ct_x1 + 1.0}] \
            [expr {$sign * ($cy + $ct_y1 + 2.5)}]
    }
    layout::rect m4 {*}[lrange $line_x 0 0] [expr {$sign * ($cc_y1 + $ct_y1 + 0.5)}] {*}[lrange $line_x 1 1] \
        [expr {$sign * $lo_top}]
    layout::pin gate_$side m4 {*}[lrange $line_x 0 0] [expr {$sign * ($lo_top - 2.0)}] {*}[lrange $line_x 1 1] \
        [expr {$sign * $lo_top}]

    # Tie the gate resistor's outer head to the gate line
    set outer_y [expr {$sign * ($rg_y + ($rg_in + $rg_out) / 2)}]
    layout::rect m1 [expr {$rg_x + $rm_x1}] [expr {$outer_y - 0.3}] [expr {$rg_x + $rm_x2}] [expr {$outer_y + 0.3}]
    layout::via m1 m4 [expr {$rg_x - 0.25}] [expr {$outer_y - 0.25}] [expr {$rg_x + 0.25}] [expr {$outer_y + 0.25}]
    layout::rect m4 [lindex $line_x 0] [expr {$outer_y - 0.4}] [expr {$rg_x + 0.4}] [expr {$outer_y + 0.4}]
}

# Join both gate resistors' inner heads to vlo on the centre line
set inner [expr {$rg_y - ($rg_in + $rg_out) / 2}]
layout::rect m1 [expr {$rg_x + $rm_x1}] [expr {-$inner - 0.3}] [expr {$rg_x + $rm_x2}] [expr {$inner + 0.3}]
layout::via m1 m3 [expr {$rg_x - 0.25}] -0.25 [expr {$rg_x + 0.25}] 0.25
layout::rect m3 0 -0.35 [expr {$rg_x + 0.35}] 0.35
layout::pin vlo m3 0 -0.35 0.85 0.35
layout::write lo
puts [format "lo: %.3f x %.3f um" $lo_width [expr {2 * $lo_top}]]
set ::leaf(lo) [dict create width $lo_width top $lo_top line $line_x]

# vg replica: MR, one finger of the transconductor, and RN, placed beside
# the transconductor with MR's source on the vss pin beside the s pins
cellname create replica
load replica
set mr_call [nfet $size(rep_w) 1 $size(rep_l)]
set mr_def [layout::cell {*}$mr_call]
set mr [layout::mos $mr_def]
lassign [dict get $mr ring] m_x1 m_y1 m_x2 m_y2
set rn_gen [resistor $size(res_w)]
set rn_def [layout::cell $rn_gen l $size(rn_l) guard 0]
lassign [lindex [layout::shapes $rn_def xpolycontact] 0] h1 rn_in h2 rn_out
lassign [layout::bounds [layout::shapes $rn_def metal1]] n_x1 n_y1 n_x2 n_y2
set mr_x [expr {3.2 - $m_x1}]
set rn_x [expr {$mr_x + $m_x2 + 1.2 - $n_y1}]
layout::device mr {*}[lrange $mr_call 0 0] $mr_x 0 0 {*}[lrange $mr_call 1 end]
layout::device rn $rn_gen $rn_x 0 90 l $size(rn_l) guard 0
set rep_width [expr {$rn_x + $n_y2 + 0.6}]
set rep_top [expr {$m_y2 + 0.1}]

# Tie MR's source and ring to the vss bar at the left, its drain to RN's
# near head, and RN's far head and MR's gate to vg at the right
lassign [dict get $mr strips] mr_s mr_d
layout::rect m1 0 [expr {-$rep_top}] 1.0 $rep_top
layout::rect m2 0 [expr {-$rep_top}] 1.0 $rep_top
layout::via m1 m2 0.1 [expr {0.1 - $rep_top}] 0.9 [expr {$rep_top - 0.1}]
foreach sign {1 -1} {
    layout::rect m1 0 [expr {$sign * ($m_y2 - 0.23)}] [expr {$mr_x + $m_x1 + 0.4}] [expr {$sign * $rep_top}]
}
layout::via m1 m2 [expr {$mr_x + $mr_s - 0.13}] -2.2 [expr {$mr_x + $mr_s + 0.13}] -0.8
layout::rect m2 0 -2.2 [expr {$mr_x + $mr_s + 0.16}] -0.8
layout::pin vss m2 0 -1.0 1.0 1.0
layout::via m1 m2 [expr {$mr_x + $mr_d - 0.13}] -0.6 [expr {$mr_x + $mr_d + 0.13}] 0.6
set near [expr {$rn_x - ($rn_in + $rn_out) / 2}]
set far [expr {$rn_x + ($rn_in + $rn_out) / 2}]
layout::rect m2 [expr {$mr_x + $mr_d - 0.16}] -0.3 [expr {$near + 0.3}] 0.3
layout::via m1 m2 [expr {$near - 0.3}] -0.3 [expr {$near + 0.3}] 0.3
set gate_y 0.0
set gx [layout::gates $mr $mr_x 0 $gate_y m4]

# Hop MR's gate to the vg line on metal4 beside it, so that the long vg line
# on metal3 meets the small gate only once metal4 is drawn (antenna rule)
set hop [expr {$gx + 1.3}]
layout::rect m4 [expr {$gx - 0.3}] -0.3 [expr {$hop + 0.4}] 0.3
layout::via m3 m4 [expr {$hop - 0.3}] -0.3 [expr {$hop + 0.3}] 0.3
layout::via m1 m3 [expr {$far - 0.3}] -0.3 [expr {$far + 0.3}] 0.3
layout::rect m3 [expr {$hop - 0.35}] -0.35 $rep_width 0.35
layout::pin vg m3 [expr {$rep_width - 0.9}] -0.35 $rep_width 0.35
layout::write replica
puts [format "replica: %.3f x %.3f um" $rep_width [expr {2 * $rep_top}]]
set ::leaf(replica) [dict create width $rep_width top $rep_top landing [expr {$hop + 1.2}]]

if {[file tail [lindex $::argv end]] eq [file tail [info script]]} {quit -noprompt}
