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
    }
    # grid_pitch is the bank's plate pitch, its unit plate plus the plate gap

    variable c2 $size(c2_plate)
    variable slots [expr {int(ceil(($c2 + $plate_gap) / $size(grid_pitch)))}]
    variable block [expr {$slots * $size(grid_pitch) - $plate_gap}]
    variable block_margin [expr {($block - $c2) / 2.0}]

    # Columns: vss spine at the left edge, RR, C2, RM at the right edge
    variable spine_right 1.2
    variable rr_left [expr {$spine_right - $resistor_end}]
    variable rr_body_right [expr {$rr_left + $resistor_end + $size(rr_l)}]
    variable c2_left [expr {$rr_body_right + $mim_contact_reach}]
    variable c2_right [expr {$c2_left + $c2}]
    variable rm_end_left [expr {$c2_right + 0.25}]
    variable rm_body_left [expr {$rm_end_left + $resistor_end}]
    variable rm_body_right [expr {$rm_body_left + $size(rm_l)}]
    variable width [expr {$rm_body_right + $resistor_end}]
    variable height [expr {$slots * $size(grid_pitch) * 2 - $plate_gap}]

    load notch -force
    box values 0 0 0 0

    # Draw one side: C2, its M strap and RM, its return RR
    proc side {suffix block_bottom} {
        variable size
        variable c2
        variable block_margin
        variable c2_left
        variable c2_right
        variable rm_end_left
        variable rm_body_left
        variable rm_body_right
        variable rr_left
        variable rr_body_right
        variable resistor_end

        set bottom [expr {$block_bottom + $block_margin}]
        set centre [expr {$bottom + $c2 / 2.0}]

        # C2 with its bottom-plate contact on the return side
        mim C2$suffix $c2 $c2 $c2_left $bottom left

        # RM from the top plate to the coil pin
        device RM$suffix sky130_fd_pr__res_generic_m4 90 \
            [expr {($rm_body_left + $rm_body_right) / 2.0}] $centre \
            w $size(rm_w) l $size(rm_l)
        set half [expr {$size(rm_w) / 2.0}]
        rect metal4 [expr {$c2_right - 0.5}] [expr {$centre - $half}] \
            [expr {$rm_end_left + 0.1}] [expr {$centre + $half}]

        # RR from the bottom plate to the vss edge
        device RR$suffix sky130_fd_pr__res_generic_m3 90 \
            [expr {($rr_left + $resistor_end + $rr_body_right) / 2.0}] $centre \
            w $size(rr_w) l $size(rr_l)
        return $centre
    }

    variable centre_n [side N 0.0]
    variable centre_p [side P [expr {$slots * $size(grid_pitch)}]]

    # Join both returns on a vss spine with a substrate tap
    variable half_rr [expr {$size(rr_w) / 2.0}]
    rect metal3 0 [expr {$centre_n - $half_rr}] $spine_right [expr {$centre_p + $half_rr}]
    substrate_tap [expr {$spine_right / 2.0}] [expr {($centre_n + $centre_p) / 2.0}]

    # Label the ports at the edges
    variable half_rm [expr {$size(rm_w) / 2.0}]
    pin m_p metal4 [expr {$width - $resistor_end}] [expr {$centre_p - $half_rm}] \
        $width [expr {$centre_p + $half_rm}]
    pin m_n metal4 [expr {$width - $resistor_end}] [expr {$centre_n - $half_rm}] \
        $width [expr {$centre_n + $half_rm}]
    pin vss metal3 0 [expr {$centre_p - $half_rr}] $spine_right [expr {$centre_p + $half_rr}]
    pin vss metal3 0 [expr {$centre_n - $half_rr}] $spine_right [expr {$centre_n + $half_rr}]

    finish notch

    # Report the notch path
    variable contact [expr {$c2 - 2 * 0.2}]
    variable plate_cuts [cut_count mimcc $contact $contact]
    strap_header notch
    foreach suffix {P N} pin_name {m_p m_n} {
        strap RM$suffix "m4 (res)" $size(rm_w) $size(rm_l) "$pin_name: 0 cuts" "M strap: 0 cuts"
        strap "M strap $suffix" m4 $size(rm_w) [expr {$rm_body_left - ($c2_right - 0.2)}] \
            "RM$suffix: 0 cuts" "C2$suffix top: $plate_cuts mimcc"
        strap "C2$suffix bottom to RR" m3 $size(rr_w) [expr {$c2_left - $rr_body_right}] \
            "C2$suffix capm edge" "RR$suffix: 0 cuts"
        strap RR$suffix "m3 (res)" $size(rr_w) $size(rr_l) "C2$suffix bottom: 0 cuts" "vss: 0 cuts"
    }
    strap "vss spine" m3 $spine_right [expr {$centre_p - $centre_n}] "RRN end" "RRP end"

    # Estimate the wiring capacitance at M
    # About half of the top plate's edge term reaches the substrate past the
    # 0.2 um bottom-plate margin, which is what Magic's fringe model gives here.
    variable m4_area [expr {($width - ($c2_right - 0.5)) * $size(rm_w)}]
    variable m4_edge [expr {2 * ($width - $c2_right) + $size(rm_w)}]
    variable over_plate [expr {$mim_plate_margin * $size(rm_w)}]
    variable plate_edge [expr {4 * ($c2 - 2 * $mim_top_inset) - $size(rm_w)}]
    variable strap_af [expr {$m4_area * $m4_area_af + $m4_edge * $m4_perimeter_af \
        + $over_plate * ($m4_over_m3_af - $m4_area_af)}]
    variable plate_af [expr {0.5 * $plate_edge * $m4_perimeter_af}]
    puts [format "notch: wiring capacitance at m_p and at m_n, each about %.2f fF:" \
        [expr {($strap_af + $plate_af) / 1000.0}]]
    puts [format "notch:   RM and M strap %.2f fF (metal4 %.1f um2, edge %.1f um, %.1f um2 over the bottom-plate margin)" \
        [expr {$strap_af / 1000.0}] $m4_area $m4_edge $over_plate]
    puts [format "notch:   C2 top-plate edge %.2f fF (%.1f um of edge)" \
        [expr {$plate_af / 1000.0}] $plate_edge]
    puts "notch: the C2 area and plate-to-plate edge terms are left out, because the kit's MIM model holds them"
    puts [format "notch: %.3f x %.3f um, C2 blocks of %d x %d grid slots at %.1f um pitch" \
        $width $height $slots $slots $size(grid_pitch)]
}
