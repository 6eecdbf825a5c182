# Notch C2 layout

source [file join [file dirname [file normalize [info script]]] notch_common.tcl]

namespace eval notch_cell {
    namespace path ::notch_layout
    facts

    # Sizes, as in xschem/notch.sch
    variable size
    array set size {
        c2_plate    23.2
        rm_w        10
        rm_l        69
        m_plain     22
        shield_w    12
        rr_l        1
        land        5
        pin_depth   3
    }

    # C2P and C2N sit back to back about y = 0, so the image current of one
    # side returns through the other. RRP and RRN join their bottom plates
    # across a vss strip on the centre line, and each M strap runs from its
    # top plate to the core's edge, where the coils meet it.
    variable c2 $size(c2_plate)
    variable rr_w $c2
    variable strip 0.5
    variable rr_span [expr {2 * $resistor_end + $size(rr_l)}]
    variable rm_span [expr {2 * $resistor_end + $size(rm_l)}]
    variable c2_bottom [expr {$strip + $rr_span + $mim_plate_margin}]
    variable c2_top [expr {$c2_bottom + $c2}]
    variable land_high [expr {$c2_top + $size(land)}]
    variable rm_high [expr {$land_high + $rm_span}]
    variable top [expr {$rm_high + $size(m_plain) + $size(pin_depth)}]

    # Columns: the bottom plates' contact strips at the left, then C2 with
    # both straps centred on it
    variable c2_left [expr {$mim_contact_reach + 0.34}]
    variable c2_right [expr {$c2_left + $c2}]
    variable centre [expr {($c2_left + $c2_right) / 2.0}]
    variable width [expr {$c2_right + $mim_plate_margin}]
    variable rm_left [expr {$centre - $size(rm_w) / 2.0}]
    variable rm_right [expr {$centre + $size(rm_w) / 2.0}]

    load notch -force
    box values 0 0 0 0

    # Draw one side (sign 1 for P above, -1 for N below)
    proc side {suffix sign} {
        variable size
        variable c2
        variable c2_left
        variable c2_bottom
        variable c2_top
        variable centre
        variable rr_w
        variable rr_span
        variable rm_span
        variable rm_left
        variable rm_right
        variable strip
        variable top
        variable mim_top_inset

        set bottom [expr {$sign > 0 ? $c2_bottom : -$c2_top}]
        mim C2$suffix $c2 $c2 $c2_left $bottom left

        # RR from the bottom plate's inner margin down to the vss strip
        device RR$suffix sky130_fd_pr__res_generic_m3 0 $centre \
            [expr {$sign * ($strip + $rr_span / 2.0)}] w $rr_w l $size(rr_l)

        # Land the M strap beyond the top plate, where metal4 carries it in
        # and the via4 array stays clear of the plate's own contact
        set land_high [expr {$c2_top + $size(land)}]
        rect metal4 $rm_left [expr {$sign * ($c2_top - 0.6)}] $rm_right [expr {$sign * $land_high}]
        rect metal5 $rm_left [expr {$sign * $c2_top}] $rm_right [expr {$sign * $land_high}]
        rect via4 [expr {$rm_left + 0.35}] [expr {$sign * ($c2_top + 0.35)}] \
            [expr {$rm_right - 0.35}] [expr {$sign * ($land_high - 0.35)}]

        # RM from the landing, over a metal4 shield tied to the landing. Magic
        # puts a metal resistor's body on a net of its own, so the shield
        # carries the strap's capacitance to the substrate onto the C2 side,
        # where the die has it.
        device RM$suffix sky130_fd_pr__res_generic_m5 0 $centre \
            [expr {$sign * ($land_high + $rm_span / 2.0)}] w $size(rm_w) l $size(rm_l)
        variable rm_high
        variable resistor_end
        set shield_left [expr {$centre - $size(shield_w) / 2.0}]
        set shield_right [expr {$centre + $size(shield_w) / 2.0}]
        rect metal4 $shield_left [expr {$sign * ($land_high - 0.5)}] $shield_right \
            [expr {$sign * ($rm_high - $resistor_end)}]

        # Plain metal5 from RM to the pin at the edge, where the A run crosses under
        rect metal5 $rm_left [expr {$sign * ($rm_high - $resistor_end)}] $rm_right [expr {$sign * $top}]
        set name [expr {$sign > 0 ? "m_p" : "m_n"}]
        pin $name metal5 $rm_left [expr {$sign * ($top - $size(pin_depth))}] $rm_right [expr {$sign * $top}]
    }
    side P 1
    side N -1

    # Label the vss strip between the two returns
    pin vss metal3 0 [expr {-$strip}] $width $strip

    finish notch

    # Report the notch path
    variable plate_cuts [cut_count mimcc [expr {$c2 - 2 * 0.2}] [expr {$c2 - 2 * 0.2}]]
    variable land_cuts [layout::cut_count via4 [expr {$size(rm_w) - 0.7}] [expr {$size(land) - 0.7}]]
    strap_header notch
    foreach suffix {P N} pin_name {m_p m_n} {
        strap "M strap $suffix" m5 $size(rm_w) [expr {$size(m_plain) + $size(pin_depth) / 2.0}] \
            "$pin_name: on the strap" "RM$suffix: 0 cuts"
        strap RM$suffix "m5 (res)" $size(rm_w) $size(rm_l) "M strap: 0 cuts" "M landing: 0 cuts"
        strap "M landing $suffix" m5 $size(rm_w) [expr {$size(land) / 2.0}] \
            "RM$suffix: 0 cuts" "landing: $land_cuts via4"
        strap "M plate $suffix" m4 $size(rm_w) [expr {$size(land) / 2.0 + 0.6}] \
            "landing: 0 cuts" "C2$suffix top: $plate_cuts mimcc"
        strap RR$suffix "m3 (res)" $rr_w $size(rr_l) "C2$suffix bottom: 0 cuts" "vss strip: 0 cuts"
    }
    strap "vss strip" m3 $rr_w [expr {2 * $strip}] "RRP: 0 cuts" "RRN: 0 cuts"

    # Estimate the wiring capacitance at M: the shield under RM, the plain
    # strap over the substrate, and about half of the top plate's edge term,
    # which reaches the substrate past the 0.2 um bottom-plate margin
    variable shield_l [expr {$rm_span - $resistor_end + 0.5}]
    variable shield_af [expr {$shield_l * $size(shield_w) * $m4_area_af \
        + 2 * ($shield_l + $size(shield_w)) * $m4_perimeter_af}]
    variable m5_l [expr {$size(m_plain) + $size(pin_depth) + $resistor_end}]
    variable m5_area [expr {$m5_l * $size(rm_w)}]
    variable m5_edge [expr {2 * $m5_l + $size(rm_w)}]
    variable strap_af [expr {$m5_area * $m5_area_af + $m5_edge * $m5_perimeter_af}]
    variable plate_edge [expr {4 * ($c2 - 2 * $mim_top_inset)}]
    variable plate_af [expr {0.5 * $plate_edge * $m4_perimeter_af}]
    variable m_estimate [expr {($shield_af + $strap_af + $plate_af) / 1000.0}]
    puts [format "notch: wiring capacitance at m_p and at m_n, each about %.2f fF:" $m_estimate]
    puts [format "notch:   RM shield %.2f fF (metal4 %.1f by %.1f um, on the C2 side of RM)" \
        [expr {$shield_af / 1000.0}] $size(shield_w) $shield_l]
    puts [format "notch:   M strap %.2f fF (metal5 %.1f um2, edge %.1f um)" \
        [expr {$strap_af / 1000.0}] $m5_area $m5_edge]
    puts [format "notch:   C2 top-plate edge %.2f fF (%.1f um of edge)" \
        [expr {$plate_af / 1000.0}] $plate_edge]
    puts "notch: the C2 area and plate-to-plate edge terms are left out, because the kit's MIM model holds them"
    puts [format "notch: %.3f x %.3f um, C2 plates %.2f um apart across the vss strip" \
        $width [expr {2 * $top}] [expr {2 * $c2_bottom}]]
}
