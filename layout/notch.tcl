# Notch C2 layout

source [file join [file dirname [file normalize [info script]]] notch_common.tcl]

namespace eval notch_cell {
    namespace path ::notch_layout
    facts

    # Sizes, as in xschem/notch.sch
    variable size
    array set size {
        c2_plate    23.3
        rm_w        8
        rm_l        4
        rr_w        10
        rr_l        4
        grid_pitch  10.0
        gap_slots   24
    }
    # grid_pitch is the bank's plate pitch, its unit plate plus the plate gap.
    # C2P sits above the p bank and C2N below the n bank, so that M and the
    # C2 return end at the core's edge. gap_slots is the room left between
    # them for both banks (11 slots each) and the two free slots at the centre.

    variable c2 $size(c2_plate)
    variable slots [expr {int(ceil(($c2 + $plate_gap) / $size(grid_pitch)))}]
    variable block [expr {$slots * $size(grid_pitch) - $plate_gap}]
    variable block_margin [expr {($block - $c2) / 2.0}]

    # Columns: vss spine at the left edge, C2 with RR over its left part and
    # RM over its right part. The 4 um between spine and plate keep the spine
    # outside the bank column when C2 sits on the bank's grid.
    variable spine_right 1.2
    variable c2_left [expr {$spine_right + 4.0 + $mim_contact_reach}]
    variable c2_right [expr {$c2_left + $c2}]
    variable rr_left [expr {$c2_left - $mim_contact_reach}]
    variable rr_right [expr {$rr_left + $size(rr_w)}]
    variable rm_right [expr {$c2_right - 0.5}]
    variable rm_left [expr {$rm_right - $size(rm_w)}]
    variable width [expr {$c2_right + $mim_plate_margin}]

    # Rows: a 0.3 um vss cap, the resistors, C2, the gap, and the same mirrored
    variable cap 0.3
    variable rr_span [expr {2 * $resistor_end + $size(rr_l)}]
    variable rm_span [expr {2 * $resistor_end + $size(rm_l)}]
    variable reach [expr {max($rr_span, $rm_span) + $mim_plate_margin}]
    variable inner [expr {$size(gap_slots) * $size(grid_pitch) + 2 * $block_margin + $plate_gap}]
    variable height [expr {2 * ($cap + $reach + $c2) + $inner}]

    load notch -force
    box values 0 0 0 0

    # Draw one side: C2, RR from its bottom plate and RM from its top plate,
    # both running outward (sign 1 up, -1 down) from the plate edge at edge_y
    proc side {suffix edge_y sign} {
        variable size
        variable c2
        variable c2_left
        variable rr_left
        variable rr_right
        variable rm_left
        variable rm_right
        variable rr_span
        variable rm_span
        variable mim_plate_margin
        variable mim_top_inset

        set bottom [expr {$sign > 0 ? $edge_y - $c2 : $edge_y}]
        mim C2$suffix $c2 $c2 $c2_left $bottom left

        # RR from the bottom plate's outer margin
        set rr_inner [expr {$edge_y + $sign * $mim_plate_margin}]
        device RR$suffix sky130_fd_pr__res_generic_m3 0 \
            [expr {($rr_left + $rr_right) / 2.0}] [expr {$rr_inner + $sign * $rr_span / 2.0}] \
            w $size(rr_w) l $size(rr_l)

        # RM from an M strap that reaches into the top plate
        set rm_inner $rr_inner
        device RM$suffix sky130_fd_pr__res_generic_m4 0 \
            [expr {($rm_left + $rm_right) / 2.0}] [expr {$rm_inner + $sign * $rm_span / 2.0}] \
            w $size(rm_w) l $size(rm_l)
        rect metal4 $rm_left [expr {$edge_y - $sign * ($mim_top_inset + 0.5)}] \
            $rm_right [expr {$rm_inner + $sign * 0.05}]
    }

    variable n_edge [expr {$cap + $reach}]
    variable p_edge [expr {$height - $n_edge}]
    side N $n_edge -1
    side P $p_edge 1

    # Join both returns on a vss spine with a substrate tap
    rect metal3 0 0 $spine_right $height
    rect metal3 0 0 $rr_right $cap
    rect metal3 0 [expr {$height - $cap}] $rr_right $height
    substrate_tap [expr {$spine_right / 2.0}] [expr {$height / 2.0}]

    # Label the ports on the outer edges
    pin vss metal3 $rr_left [expr {$height - $cap}] $rr_right $height
    pin vss metal3 $rr_left 0 $rr_right $cap
    variable rm_end [expr {$cap + $resistor_end}]
    pin m_p metal4 $rm_left [expr {$height - $rm_end}] $rm_right $height
    pin m_n metal4 $rm_left 0 $rm_right $rm_end

    finish notch

    # Report the notch path
    variable contact [expr {$c2 - 2 * 0.2}]
    variable plate_cuts [cut_count mimcc $contact $contact]
    variable strap_length [expr {$mim_top_inset + 0.5 + $mim_plate_margin}]
    strap_header notch
    foreach suffix {P N} pin_name {m_p m_n} {
        strap "$pin_name pin" m4 $size(rm_w) $cap "edge: 0 cuts" "RM$suffix: 0 cuts"
        strap RM$suffix "m4 (res)" $size(rm_w) $size(rm_l) "$pin_name: 0 cuts" "M strap: 0 cuts"
        strap "M strap $suffix" m4 $size(rm_w) $strap_length \
            "RM$suffix: 0 cuts" "C2$suffix top: $plate_cuts mimcc"
        strap RR$suffix "m3 (res)" $size(rr_w) $size(rr_l) "C2$suffix bottom: 0 cuts" "vss cap: 0 cuts"
        strap "vss cap $suffix" m3 $size(rr_w) $cap "RR$suffix: 0 cuts" "vss pin at the edge"
    }
    strap "vss spine" m3 $spine_right [expr {$height - 2 * $cap}] "vss cap N" "vss cap P"

    # Estimate the wiring capacitance at M
    # About half of the top plate's edge term reaches the substrate past the
    # 0.2 um bottom-plate margin, which is what Magic's fringe model gives here.
    variable outside [expr {$mim_plate_margin + $rm_span + $cap}]
    variable m4_area [expr {($outside + $mim_top_inset + 0.5) * $size(rm_w)}]
    variable m4_edge [expr {2 * $outside + $size(rm_w)}]
    variable over_plate [expr {$mim_plate_margin * $size(rm_w)}]
    variable plate_edge [expr {4 * ($c2 - 2 * $mim_top_inset) - $size(rm_w)}]
    variable strap_af [expr {$m4_area * $m4_area_af + $m4_edge * $m4_perimeter_af \
        + $over_plate * ($m4_over_m3_af - $m4_area_af)}]
    variable plate_af [expr {0.5 * $plate_edge * $m4_perimeter_af}]
    variable m_estimate [expr {($strap_af + $plate_af) / 1000.0}]
    puts [format "notch: wiring capacitance at m_p and at m_n, each about %.2f fF:" $m_estimate]
    puts [format "notch:   RM and M strap %.2f fF (metal4 %.1f um2, edge %.1f um, %.1f um2 over the bottom-plate margin)" \
        [expr {$strap_af / 1000.0}] $m4_area $m4_edge $over_plate]
    puts [format "notch:   C2 top-plate edge %.2f fF (%.1f um of edge)" \
        [expr {$plate_af / 1000.0}] $plate_edge]
    puts "notch: the C2 area and plate-to-plate edge terms are left out, because the kit's MIM model holds them"
    puts [format "notch: %.3f x %.3f um, C2 blocks of %d x %d grid slots, %d free slots between them" \
        $width $height $slots $slots $size(gap_slots)]
}
