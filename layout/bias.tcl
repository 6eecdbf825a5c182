# Bias and LO coupling layout

source [file join [file dirname [info script]] common.tcl]

# Sizes from xschem/bias.sch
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
    md_w    5
    md_l    0.15
    pr_w    10
    pr_l    0.5
    rn_l    4.0
    r0_l    36
    rp_l    5.3
    rg_w    0.35
    rg_l    2.9
    res_w   1.41
    cc_w    23
    cc_l    23
}

# The mirrors stand in three rows, the p-channel row on top. Each row's
# drains run to the tracks of the band beside it and its sources tie to its
# own guard ring, so no source bus is needed. The tracks are ordered so that
# a p-channel drain never passes an n-channel one; only MPM and MD cross,
# from the two ends of the cell. The LO coupling is at the right, p above n.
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
set lo_gap 8.0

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
set res_gen sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $size(res_w)]]
set rg_gen sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $size(rg_w)]]

# List each row's devices from the left
set rows [list \
    p [list \
        pm [pfet $size(pm_w) $size(pm_nf) $size(pmir_l)] \
        pg [pfet $size(pg_w) $size(pg_nf) $size(pmir_l)] \
        pl [pfet $size(pl_w) $size(pl_nf) $size(pmir_l)] \
        pr [pfet $size(pr_w) 1 $size(pr_l)]] \
    n1 [list \
        np [nfet $size(np_w) $size(np_nf) $size(mir_l)] \
        ref_a [nfet [expr {$size(ref_w) / 2}] [expr {$size(ref_nf) / 2}] $size(mir_l)] \
        mr [nfet $size(rep_w) 1 $size(rep_l)]] \
    n2 [list \
        ref_b [nfet [expr {$size(ref_w) / 2}] [expr {$size(ref_nf) / 2}] $size(mir_l)] \
        nb [nfet $size(nb_w) $size(nb_nf) $size(mir_l)] \
        md [nfet $size(md_w) 1 $size(md_l)]]]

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
set r0_y [expr {$row_y(n2) - $reach(n2) - 2.5}]

# Place each row from the left, keeping the n-wells apart
set core_x 0
foreach {row devices} $rows {
    set cy $row_y($row)
    set x $left
    foreach {name call} $devices {
        set def [layout::cell {*}$call]
        set mos [layout::mos $def]
        lassign [dict get $mos ring] r1 r2 r3 r4

        # Keep RN clear of RP, and MD's rising drain and gate clear of both rows
        if {$name eq "mr"} {set x [expr {max($x, $row_end(p) + 0.6)}]}
        if {$name eq "md"} {set x [expr {max($x, $row_end(p) - 1.0, $row_end(n1) - 0.4)}]}
        set cx [expr {$x - $r1}]
        layout::device $name {*}[lrange $call 0 0] $cx $cy 0 {*}[lrange $call 1 end]
        set device($name) [list $mos $cx $cy]
        set gap [expr {$cy > 0 ? $gap_p : $gap_n}]
        set x [expr {$cx + $r3 + $gap}]
    }
    set row_end($row) $x
    set core_x [expr {max($core_x, $x + 0.6)}]
}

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

# Wire the p-channel row; the bleeder replica's gate is on vbleed
foreach {name track gate} {pm pref pref pg vg pref pl vlo pref} {
    to_ring $name 0
    to_track $name 1 $track
    gate_to_track $name $gate
}
to_ring pr 0
gate_to_track pr vbleed

# Wire the n-channel rows
foreach {name track} {np pref ref_a iref ref_b iref2 nb vbleed2} {
    to_ring $name 0
    to_track $name 1 $track
    gate_to_track $name [expr {$name in {ref_b nb} ? "iref2" : "iref"}]
}
to_ring mr 0
gate_to_track mr vg
to_track md 1 vlo
gate_to_track md vlo

# Join the lower band to the upper one at the left
foreach {name x} {iref 2.1 vbleed 3.2} {
    set y1 [track_y ${name}2]
    set y2 [track_y $name]
    use_track ${name}2 [expr {$x - 0.4}]
    layout::rect m4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    foreach y [list $y1 $y2] {
        layout::via m3 m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

puts "bias: wiring the replica legs"

# Place the replica resistors beside their devices; R0 lies along the bottom
lassign $device(mr) mr_mos mr_x mr_y
lassign $device(pr) pr_mos pr_x pr_y
lassign $device(md) md_mos md_x md_y
foreach {name generator length} [list rn $res_gen $size(rn_l) rp $res_gen $size(rp_l) \
        r0 $res_gen $size(r0_l) rg $rg_gen $size(rg_l)] {
    set def [layout::cell $generator l $length guard 0]
    lassign [lindex [layout::shapes $def xpolycontact] 0] h1 inner($name) h2 outer($name)
}
set rn_y [expr {$mr_y + [lindex [dict get $mr_mos ring] 3] + 0.5 + $outer(rn)}]
layout::device rn $res_gen $mr_x $rn_y 0 l $size(rn_l) guard 0
set rp_y [expr {$pr_y + [lindex [dict get $pr_mos ring] 1] - 1.0 - $outer(rp)}]
layout::device rp $res_gen $pr_x $rp_y 0 l $size(rp_l) guard 0
set r0_x [expr {$md_x - $outer(r0) + 1.0}]
layout::device r0 $res_gen $r0_x $r0_y 90 l $size(r0_l) guard 0

# Drop a plate onto a resistor head
proc plate_to_head {plate y1 y2} {
    lassign $plate x1 x2
    layout::via m1 m2 $x1 $y1 $x2 $y2
}

# Run a resistor head to a track
proc head_to_track {x head_y track} {
    set ty [track_y $track]
    layout::rect m1 [expr {$x - 0.655}] [expr {$ty - 0.3}] [expr {$x + 0.655}] $head_y
    layout::via m1 m3 [expr {$x - 0.25}] [expr {$ty - 0.25}] [expr {$x + 0.25}] [expr {$ty + 0.25}]
    use_track $track [expr {$x - 0.4}] [expr {$x + 0.4}]
}

# Wire the vg replica: MR's drain to RN, RN to vg
set plate [layout::strips $mr_mos $mr_x $mr_y 1 1 [expr {$rn_y - $inner(rn) - 0.5}]]
plate_to_head $plate [expr {$rn_y - $outer(rn) + 0.2}] [expr {$rn_y - $inner(rn) - 0.2}]
head_to_track $mr_x [expr {$rn_y + ($inner(rn) + $outer(rn)) / 2}] vg

# Wire the bleeder replica: MPR's drain to RP, RP to vbleed
set plate [layout::strips $pr_mos $pr_x $pr_y 1 -1 [expr {$rp_y + $inner(rp) + 0.5}]]
plate_to_head $plate [expr {$rp_y + $inner(rp) + 0.2}] [expr {$rp_y + $outer(rp) - 0.2}]
head_to_track $pr_x [expr {$rp_y - ($inner(rp) + $outer(rp)) / 2}] vbleed

# Wire the LO replica: MD's source to R0's right head
set plate [layout::strips $md_mos $md_x $md_y 0 -1 [expr {$r0_y - 0.5}]]
plate_to_head $plate [expr {$r0_y - 0.5}] [expr {$r0_y + 0.5}]

puts "bias: supplies"

# Find the half height of the cell, set by the coupling caps or the rows
set cc_def [layout::cell sky130_fd_pr__cap_mim_m3_1 w $size(cc_w) l $size(cc_l)]
lassign [layout::bounds [layout::shapes $cc_def metal3]] cm_x1 cm_y1 cm_x2 cm_y2
set cc_y [expr {$lo_gap - $cm_y1}]
set top [expr {max($cc_y + $cm_y2, $row_y(p) + $reach(p) + 2.6, 0.7 + 2.6 - $r0_y)}]

# Run vdd along the top edge and bring each n-well ring up to it
layout::rect m1 0 [expr {$top - 2.0}] $core_x $top
layout::rect m2 0 [expr {$top - 2.0}] $core_x $top
layout::via m1 m2 0.2 [expr {$top - 1.8}] [expr {$core_x - 0.2}] [expr {$top - 0.2}]
foreach name {pm pg pl pr} {
    lassign $device($name) mos cx cy
    lassign [dict get $mos ring] r1 r2 r3 r4
    layout::rect m1 [expr {$cx + $r1 + 0.5}] [expr {$cy + $r4 - 0.2}] [expr {$cx + $r3 - 0.5}] [expr {$top - 1.0}]
}
layout::pin vdd m2 0 [expr {$top - 2.0}] 2.0 $top

# Run vss along the bottom edge, with a rail under each n-channel row
layout::rect m1 0 [expr {-$top}] $core_x [expr {2.0 - $top}]
layout::rect m2 0 [expr {-$top}] $core_x [expr {2.0 - $top}]
layout::via m1 m2 0.2 [expr {0.2 - $top}] [expr {$core_x - 0.2}] [expr {1.8 - $top}]
foreach row [list [list np ref_a mr] [list ref_b nb md]] {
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
layout::rect m1 [expr {$r0_x - $outer(r0)}] [expr {-$top}] [expr {$r0_x - $inner(r0)}] [expr {$r0_y + 0.3}]
layout::pin vss m2 0 [expr {-$top}] 2.0 [expr {2.0 - $top}]

puts "bias: placing the LO coupling"

# Place the coupling caps with their bottom plate strips outward
lassign [layout::bounds [layout::shapes $cc_def mimcap]] ca_x1 ca_y1 ca_x2 ca_y2
lassign [layout::bounds [layout::shapes $cc_def mimcapcontact]] ct_x1 ct_y1 ct_x2 ct_y2
set cc_x1 [expr {$core_x + 1.4 - $cm_x1}]
set cc_x2 [expr {$cc_x1 - 2 * $ca_x1 + 1.0}]
set rg_x [expr {($cc_x1 + $cc_x2) / 2}]
set gate_line [list [expr {$cc_y + $cm_y1 - 2.3}] [expr {$cc_y + $cm_y1 - 1.1}]]
set rg_y [expr {[tcl::mathop::+ {*}$gate_line] / 2 - ($inner(rg) + $outer(rg)) / 2}]
set right [expr {$cc_x2 + $cm_x2 + 0.5}]
foreach side {p n} sign {1 -1} left_turn {h 180} right_turn {0 v} {
    layout::device cc_${side}1 sky130_fd_pr__cap_mim_m3_1 $cc_x1 [expr {$sign * $cc_y}] $left_turn \
        w $size(cc_w) l $size(cc_l)
    layout::device cc_${side}2 sky130_fd_pr__cap_mim_m3_1 $cc_x2 [expr {$sign * $cc_y}] $right_turn \
        w $size(cc_w) l $size(cc_l)
    layout::device rg_$side $rg_gen $rg_x [expr {$sign * $rg_y}] 0 l $size(rg_l) guard 0

    # Join the bottom plates between the caps
    layout::rect m3 [expr {$cc_x1 + $cm_x2 - 0.2}] [expr {$sign * ($cc_y + $cm_y1)}] \
        [expr {$cc_x2 + $cm_x1 + 0.2}] [expr {$sign * $top}]
    layout::pin lo_$side m3 [expr {$rg_x - 0.5}] [expr {$sign * ($top - 1.0)}] [expr {$rg_x + 0.5}] [expr {$sign * $top}]

    # Run the gate line under the caps into both top plates
    lassign $gate_line g1 g2
    layout::rect m4 [expr {$cc_x1 - 1.0}] [expr {$sign * $g1}] $right [expr {$sign * $g2}]
    foreach cx [list $cc_x1 $cc_x2] {
        layout::rect m4 [expr {$cx - 1.0}] [expr {$sign * $g1}] [expr {$cx + 1.0}] \
            [expr {$sign * ($cc_y + $ct_y1 + 0.5)}]
    }
    layout::pin gate_$side m4 [expr {$right - 1.0}] [expr {$sign * $g1}] $right [expr {$sign * $g2}]

    # Tie the gate resistor's outer head to the gate line
    set outer_y [expr {$sign * ($rg_y + ($inner(rg) + $outer(rg)) / 2)}]
    layout::via m1 m4 [expr {$rg_x - 0.25}] [expr {$outer_y - 0.25}] [expr {$rg_x + 0.25}] [expr {$outer_y + 0.25}]
}

# Join both gate resistors' inner heads to vlo
layout::rect m1 [expr {$rg_x - 0.655}] [expr {$outer(rg) - $rg_y - 0.3}] [expr {$rg_x + 0.655}] [expr {$rg_y - $outer(rg) + 0.3}]
set vlo_y [track_y vlo]
layout::via m1 m3 [expr {$rg_x - 0.25}] [expr {$vlo_y - 0.25}] [expr {$rg_x + 0.25}] [expr {$vlo_y + 0.25}]
use_track vlo [expr {$rg_x + 0.4}]

# Paint the tracks, with vg, vbleed and iref out to the left edge
foreach name {vg vbleed iref} {
    use_track $name 0
    lassign [dict get $tracks $name] y1 y2
    layout::pin $name m3 0 $y1 1.0 $y2
}
foreach {name ys} $tracks {
    lassign [dict get $span $name] x1 x2
    layout::rect m3 $x1 [lindex $ys 0] $x2 [lindex $ys 1]
}

layout::write bias
if {[file tail [lindex $::argv end]] eq [file tail [info script]]} {quit -noprompt}
