# C1 bank layout

source [file join [file dirname [file normalize [info script]]] notch_common.tcl]

namespace eval c1_bank_cell {
    namespace path ::notch_layout
    facts

    # Sizes, as in xschem/c1_bank.sch
    variable size
    array set size {
        unit_plate   7.7
        fixed_plate  22.62
        r1_w         1
        r1_l         24.7
        r2_w         2
        r2_l         4.25
        a_reach      50
        a_run_w      8
        unit_res_l   2.1
        hold_l       10
        finger_w     3
    }

    # Unit resistor flavour and count, switch fingers, plate rows
    variable unit
    array set unit {
        0 {resistor 1p41 count 1 fingers 1 rows 1}
        1 {resistor 2p85 count 1 fingers 2 rows 1}
        2 {resistor 5p73 count 1 fingers 4 rows 2}
        3 {resistor 5p73 count 2 fingers 8 rows 4}
    }

    # Units from the spine up; unit 0 leaves the outer slot of its row empty
    variable row_order {0 3 1 2}
    variable row_count 0
    foreach k $row_order {
        incr row_count [dict get $unit($k) rows]
    }

    # Generator facts
    variable poly_width {0p35 0.35 1p41 1.41 2p85 2.85 5p73 5.73}
    variable head_length 2.16
    variable ring_reach 0.65

    variable plate $size(unit_plate)
    variable fixed $size(fixed_plate)
    variable pitch [expr {$plate + $plate_gap}]

    # Device outlines from the kit generators, measured from the device origin
    proc resistor_half {flavour length} {
        variable head_length
        variable ring_reach
        variable poly_width
        set poly [dict get $poly_width $flavour]
        set body [expr {($length - 0.16) / 2.0}]
        return [list [expr {$poly / 2.0 + $ring_reach}] \
            [expr {$body + $head_length + $ring_reach}] $body $poly]
    }

    # Source and drain stripe of the switch, from its origin
    proc stripe_x {fingers i} {
        if {$fingers == 1} {
            return [expr {-0.22 + 0.44 * $i}]
        }
        return [expr {($i - $fingers / 2.0) * 0.48}]
    }

    # Width of one unit's devices, laid out as in unit_devices
    proc unit_width {k} {
        variable size
        variable unit
        set parts $unit($k)
        set fingers [dict get $parts fingers]
        set ru [lindex [resistor_half [dict get $parts resistor] $size(unit_res_l)] 0]
        set hold [lindex [resistor_half 0p35 $size(hold_l)] 0]
        set switch [expr {[stripe_x $fingers $fingers] + 0.655}]
        return [expr {2 * $ru + 1.1 + 4 * $hold + 0.4 + 2 * $switch + 0.95}]
    }

    # Plate columns: outer and inner on the A side, inner and outer on the B side
    variable ca_outer [expr {$mim_contact_reach + 0.34}]
    variable ca_inner [expr {$ca_outer + $pitch}]
    variable column_left [expr {$ca_inner + $plate + $mim_contact_reach + 0.54}]
    variable devices_width 0
    foreach k {0 1 2 3} {
        set devices_width [expr {max($devices_width, [unit_width $k])}]
    }

    # The B side moves off the grid only if the widest unit needs it
    variable cb_inner [expr {max($ca_outer + 4 * $pitch,
        $column_left + $devices_width + 0.4 + $mim_contact_reach)}]
    variable cb_outer [expr {$cb_inner + $pitch}]
    variable column_right [expr {$cb_inner - $mim_contact_reach - 0.4}]

    # Spine: the a run from the a edge to R1, R1 into CF1, y strap, R2 to the
    # b edge. R1 ends 17 um left of CF1's strap, inside the plates' column, and
    # the a run reaches on to the left past the cell's plates, across the
    # core's M channel.
    variable r1_body_right [expr {$resistor_end + 17.0}]
    variable r1_body_left [expr {$r1_body_right - $size(r1_l)}]
    variable r1_left [expr {$r1_body_right - $size(a_reach) - $resistor_end}]
    variable cf_left [expr {$r1_body_right + $resistor_end + $mim_plate_margin}]
    variable cf_right [expr {$cf_left + $fixed}]
    variable width [expr {max($cb_outer + $plate + $mim_contact_reach + 0.34,
        $cf_right + 2.5 + $size(r2_l) + 2 * $resistor_end)}]
    variable r2_body_left [expr {$width - $resistor_end - $size(r2_l)}]

    # Rows: CF1 centred in a block of grid rows below row 0
    variable cf_rows [expr {int(ceil(($fixed + $plate_gap) / $pitch))}]
    variable cf_bottom 0.55
    variable row0 [expr {$cf_bottom - ($cf_rows * $pitch - $plate_gap - $fixed) / 2.0 \
        + $cf_rows * $pitch}]
    variable cf_top [expr {$cf_bottom + $fixed}]
    variable spine_y [expr {$cf_bottom + $fixed / 2.0}]
    variable height [expr {$row0 + ($row_count - 1) * $pitch + $plate + $mim_plate_margin + 0.4}]

    # Rails over the device column, vss on the right
    variable rail
    array set rail [list \
        vss   [list [expr {$column_right - 1.04}] [expr {$column_right - 0.34}]] \
        trim0 [list [expr {$column_right - 2.04}] [expr {$column_right - 1.54}]] \
        trim1 [list [expr {$column_right - 3.04}] [expr {$column_right - 2.54}]] \
        trim2 [list [expr {$column_right - 4.04}] [expr {$column_right - 3.54}]] \
        trim3 [list [expr {$column_right - 5.04}] [expr {$column_right - 4.54}]]]
    variable rail_bottom
    array set rail_bottom {}

    load c1_bank -force
    box values 0 0 0 0

    proc row_bottom {row} {
        variable row0
        variable pitch
        return [expr {$row0 + $row * $pitch}]
    }

    # Label a net on a square of metal2 centred at x y, and keep the square
    # so that a parent cell can label the same metal
    variable probes [dict create]
    proc probe {name x y} {
        variable probes
        set rect [list [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]]
        rect metal2 {*}$rect
        label $name c metal2
        dict set probes $name [lmap value $rect {snap $value}]
    }

    # Place the plates of one unit and tie their bottom plates
    proc unit_plates {k first_row rows} {
        variable plate
        variable ca_outer
        variable ca_inner
        variable cb_inner
        variable cb_outer
        variable mim_plate_margin
        variable mim_contact_reach

        set index 0
        for {set row $first_row} {$row < $first_row + $rows} {incr row} {
            set bottom [row_bottom $row]
            if {$k == 0} {
                mim CA$k$index $plate $plate $ca_inner $bottom right
                mim CB$k$index $plate $plate $cb_inner $bottom left
            } else {
                mim CA$k$index $plate $plate $ca_outer $bottom left
                mim CB$k$index $plate $plate $cb_inner $bottom left
                incr index
                mim CA$k$index $plate $plate $ca_inner $bottom right
                mim CB$k$index $plate $plate $cb_outer $bottom right

                # Join outer and inner bottom plates across the column gap
                set middle [expr {$bottom + $plate / 2.0}]
                rect metal3 [expr {$ca_outer + $plate}] [expr {$middle - 0.25}] \
                    $ca_inner [expr {$middle + 0.25}]
                rect metal3 [expr {$cb_inner + $plate}] [expr {$middle - 0.25}] \
                    $cb_outer [expr {$middle + 0.25}]
            }
            incr index
        }

        # Run each contact column of the unit through its row gaps
        set low [expr {[row_bottom $first_row] - $mim_plate_margin}]
        set high [expr {[row_bottom [expr {$first_row + $rows - 1}]] + $plate + $mim_plate_margin}]
        set inner_a [expr {$ca_inner + $plate}]
        rect metal3 [expr {$inner_a + $mim_plate_margin}] $low \
            [expr {$inner_a + $mim_contact_reach}] $high
        rect metal3 [expr {$cb_inner - $mim_contact_reach}] $low \
            [expr {$cb_inner - $mim_plate_margin}] $high
        if {$k != 0} {
            rect metal3 [expr {$ca_outer - $mim_contact_reach}] $low \
                [expr {$ca_outer - $mim_plate_margin}] $high
            set outer_b [expr {$cb_outer + $plate}]
            rect metal3 [expr {$outer_b + $mim_plate_margin}] $low \
                [expr {$outer_b + $mim_contact_reach}] $high
        }
        return [list $low $high]
    }

    # Draw the resistor, switch and hold resistors of one unit above bottom y
    proc unit_devices {k bottom a_range b_range} {
        variable size
        variable unit
        variable column_left
        variable column_right
        variable ca_inner
        variable cb_inner
        variable plate
        variable rail
        variable rail_bottom
        variable cut_report

        array set parts $unit($k)
        set count $parts(count)
        set fingers $parts(fingers)
        lassign [resistor_half $parts(resistor) $size(unit_res_l)] ru_half_width ru_half_height ru_body ru_poly
        lassign [resistor_half 0p35 $size(hold_l)] hold_half_width hold_half_height hold_body hold_poly
        set switch_half_width [expr {[stripe_x $fingers $fingers] + 0.655}]
        set switch_half_height [expr {$size(finger_w) / 2.0 + 0.87}]

        set strap_sa [expr {$bottom + 2.49}]
        set strap_sb [expr {$bottom + 1.39}]

        # Place from left: unit resistors, RA, switch, gate loop, RB
        set ru_x [expr {$column_left + $ru_half_width}]
        set ra_x [expr {$ru_x + $ru_half_width + 1.1 + $hold_half_width}]
        set switch_x [expr {$ra_x + $hold_half_width + 0.4 + $switch_half_width}]
        set loop_left [expr {$switch_x + $switch_half_width + 0.25}]
        set loop_right [expr {$loop_left + 0.3}]
        set rb_x [expr {$loop_right + 0.4 + $hold_half_width}]
        set right [expr {$rb_x + $hold_half_width}]
        if {$right > $column_right + 1e-6} {
            error "c1_bank: unit $k devices reach [format %.2f $right], past the device column at [format %.2f $column_right]"
        }

        set ring_vias {viagb 100 viagt 100}
        set ru_y {}
        for {set i 0} {$i < $count} {incr i} {
            set y [expr {$bottom + $ru_half_height + $i * (2 * $ru_half_height + 0.5)}]
            lappend ru_y $y
            device RU$k$i sky130_fd_pr__res_high_po_$parts(resistor) 0 $ru_x $y \
                l $size(unit_res_l) {*}$ring_vias
        }
        set hold_y [expr {$bottom + $hold_half_height}]
        device RA$k sky130_fd_pr__res_high_po_0p35 0 $ra_x $hold_y l $size(hold_l) {*}$ring_vias
        device RB$k sky130_fd_pr__res_high_po_0p35 0 $rb_x $hold_y l $size(hold_l) {*}$ring_vias
        set switch_y [expr {$bottom + $switch_half_height}]
        device M$k sky130_fd_pr__nfet_01v8 0 $switch_x $switch_y \
            w $size(finger_w) l 0.15 nf $fingers viagb 100

        set top [expr {max($bottom + $count * 2 * $ru_half_height + ($count - 1) * 0.5,
            $bottom + 2 * $hold_half_height)}]

        # Tie the rings to a vss bar under the unit
        set bar_right [expr {max($right, [lindex $rail(vss) 1] + 0.1)}]
        rect metal1 $column_left [expr {$bottom - 0.03}] $bar_right [expr {$bottom + 0.2}]
        for {set i 1} {$i < $count} {incr i} {
            set below [lindex $ru_y [expr {$i - 1}]]
            set above [lindex $ru_y $i]
            rect metal1 [expr {$ru_x - 1.0}] [expr {$below + $ru_half_height - 0.1}] \
                [expr {$ru_x + 1.0}] [expr {$above - $ru_half_height + 0.1}]
        }
        foreach x [list $ra_x $rb_x] {
            rect metal1 [expr {$x - 0.125}] [expr {$hold_y + $hold_body + 2.0}] \
                [expr {$x + 0.125}] [expr {$hold_y + $hold_half_height - 0.1}]
        }
        set vss_x [expr {([lindex $rail(vss) 0] + [lindex $rail(vss) 1]) / 2.0}]
        cut via1 [expr {$vss_x - 0.13}] [expr {$bottom - 0.04}] \
            [expr {$vss_x + 0.13}] [expr {$bottom + 0.22}]
        cut via2 [expr {$vss_x - 0.14}] [expr {$bottom - 0.05}] \
            [expr {$vss_x + 0.14}] [expr {$bottom + 0.23}]
        if {![info exists rail_bottom(vss)]} {
            set rail_bottom(vss) [expr {$bottom - 0.2}]
        }

        # Bring na from the A bottom plates to each resistor's upper head
        set head_via [expr {max($ru_poly / 2.0 - 0.3, 0.13)}]
        set drop_left [expr {$ca_inner + $plate + 0.35}]
        foreach y $ru_y {
            set na_y [expr {$y + $ru_body + 1.08}]
            if {$na_y < [lindex $a_range 0] + 0.6 || $na_y > [lindex $a_range 1] - 0.6} {
                error "c1_bank: RU$k head at [format %.2f $na_y] misses its A plates"
            }
            cut via2 $drop_left [expr {$na_y - 0.4}] [expr {$drop_left + 0.8}] [expr {$na_y + 0.4}]
            rect metal2 $drop_left [expr {$na_y - 0.25}] $ru_x [expr {$na_y + 0.25}]
            cut via1 [expr {$ru_x - $head_via}] [expr {$na_y - 0.13}] \
                [expr {$ru_x + $head_via}] [expr {$na_y + 0.13}] 0.06 0.06
        }
        set na_cuts [cut_count via1 [expr {2 * $head_via}] 0.26]

        # Join sa: lower resistor heads, RA, the switch's even stripes
        set last_a [stripe_x $fingers [expr {$fingers - $fingers % 2}]]
        rect metal2 [expr {$ru_x - $head_via - 0.06}] [expr {$strap_sa - 0.19}] \
            [expr {$switch_x + $last_a + 0.13}] [expr {$strap_sa + 0.19}]
        cut via1 [expr {$ru_x - $head_via}] [expr {$strap_sa - 0.13}] \
            [expr {$ru_x + $head_via}] [expr {$strap_sa + 0.13}]
        cut via1 [expr {$ra_x - 0.13}] [expr {$strap_sa - 0.13}] \
            [expr {$ra_x + 0.13}] [expr {$strap_sa + 0.13}]
        if {$count > 1} {
            set collector [expr {$ru_x + $ru_half_width + 0.3}]
            set top_y [expr {[lindex $ru_y end] - $ru_body - 1.08}]
            rect metal2 $collector [expr {$strap_sa - 0.19}] [expr {$collector + 0.4}] [expr {$top_y + 0.25}]
            foreach y [lrange $ru_y 1 end] {
                set sa_y [expr {$y - $ru_body - 1.08}]
                rect metal2 [expr {$ru_x - $head_via - 0.06}] [expr {$sa_y - 0.25}] \
                    [expr {$collector + 0.4}] [expr {$sa_y + 0.25}]
                cut via1 [expr {$ru_x - $head_via}] [expr {$sa_y - 0.13}] \
                    [expr {$ru_x + $head_via}] [expr {$sa_y + 0.13}]
            }
        }

        # Join sb: the switch's odd stripes, RB, out to the B bottom plates
        set drop_right [expr {$cb_inner - 0.25}]
        set drop_y [expr {min(max($strap_sb, [lindex $b_range 0] + 0.6), [lindex $b_range 1] - 0.6)}]
        set jog [expr {$column_right + 0.06}]
        set first_b [stripe_x $fingers 1]
        rect metal2 [expr {$switch_x + $first_b - 0.13}] [expr {$strap_sb - 0.19}] \
            [expr {$jog + 0.4}] [expr {$strap_sb + 0.19}]
        rect metal2 $jog [expr {min($strap_sb, $drop_y) - 0.19}] [expr {$jog + 0.4}] \
            [expr {max($strap_sb, $drop_y) + 0.19}]
        rect metal2 $jog [expr {$drop_y - 0.25}] $drop_right [expr {$drop_y + 0.25}]
        cut via2 [expr {$drop_right - 0.9}] [expr {$drop_y - 0.45}] $drop_right [expr {$drop_y + 0.45}]
        cut via1 [expr {$rb_x - 0.13}] [expr {$strap_sb - 0.13}] [expr {$rb_x + 0.13}] [expr {$strap_sb + 0.13}]

        # Label the switch terminals, which benches probe
        probe sa$k [expr {($ra_x + $switch_x + [stripe_x $fingers 0]) / 2.0}] $strap_sa
        probe sb$k [expr {$jog + 0.2}] $strap_sb

        # Strap the switch stripes
        for {set i 0} {$i <= $fingers} {incr i} {
            set x [expr {$switch_x + [stripe_x $fingers $i]}]
            set y [expr {$i % 2 ? $strap_sb : $strap_sa}]
            cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] 0.0 0.06
        }

        # Loop the gate contacts round the right of the switch
        set gate_top [expr {$switch_y + $size(finger_w) / 2.0 + 0.275}]
        set gate_bottom [expr {$switch_y - $size(finger_w) / 2.0 - 0.275}]
        set first_gate [expr {$switch_x + ($fingers == 1 ? 0 : -($fingers - 1) * 0.24)}]
        foreach y [list $gate_top $gate_bottom] {
            rect metal1 [expr {$first_gate - 0.145}] [expr {$y - 0.115}] $loop_right [expr {$y + 0.115}]
        }
        rect metal1 $loop_left [expr {$gate_bottom - 0.115}] $loop_right [expr {$gate_top + 0.115}]
        cut via1 [expr {$loop_left + 0.02}] [expr {$gate_top - 0.13}] \
            [expr {$loop_right - 0.02}] [expr {$gate_top + 0.13}] 0.0 0.06
        lassign $rail(trim$k) trim_left trim_right
        rect metal2 [expr {min($loop_left, $trim_left)}] [expr {$gate_top - 0.19}] \
            [expr {max($loop_right, $trim_right)}] [expr {$gate_top + 0.19}]
        cut via2 [expr {$trim_left + 0.06}] [expr {$gate_top - 0.14}] \
            [expr {$trim_right - 0.06}] [expr {$gate_top + 0.14}]

        # Reach the trim rail over a metal4 jumper. The rail then meets the
        # gate only once metal4 is drawn, so the long metal3 rail and the
        # core's trim line never count against this gate (antenna rule).
        set rail_y [expr {$gate_top + 0.75}]
        cut via3 [expr {$trim_left + 0.06}] [expr {$gate_top - 0.17}] \
            [expr {$trim_right - 0.06}] [expr {$gate_top + 0.17}]
        rect metal3 $trim_left [expr {$gate_top - 0.3}] $trim_right [expr {$gate_top + 0.23}]
        cut via3 [expr {$trim_left + 0.06}] $rail_y [expr {$trim_right - 0.06}] [expr {$rail_y + 0.34}]
        rect metal4 [expr {$trim_left - 0.01}] [expr {$gate_top - 0.29}] \
            [expr {$trim_right + 0.01}] [expr {$rail_y + 0.4}]
        set rail_bottom(trim$k) [expr {$rail_y - 0.1}]

        # Keep the straps for the report
        set sb_length [expr {$drop_right - ($switch_x + $first_b) + abs($drop_y - $strap_sb)}]
        lappend cut_report [list "na$k link" m2 0.5 [expr {$ru_x - $drop_left - 0.4}] \
            "CA$k bottom: [cut_count via2 0.8 0.8] via2" "RU$k: $na_cuts via1 per head"]
        lappend cut_report [list "sa$k line" m2 0.38 [expr {$switch_x + $last_a - $ru_x}] \
            "RU$k: $na_cuts via1 per head" "M$k: 1 via1 per stripe"]
        lappend cut_report [list "sb$k link" m2 0.38 $sb_length \
            "M$k: 1 via1 per stripe" "CB$k bottom: [cut_count via2 0.9 0.9] via2"]
        return $top
    }

    # Plates and devices, unit by unit from the spine up
    # Each unit's devices sit as low as the units below allow, but high enough
    # that the upper head of its resistor faces its own A plates.
    variable cut_report {}
    variable row 0
    variable device_bottom [expr {$cf_top + 1.6}]
    variable unit_range
    foreach k $row_order {
        puts "c1_bank: drawing unit $k"
        set rows [dict get $unit($k) rows]
        set range [unit_plates $k $row $rows]
        set unit_range($k) [list $row $rows]
        array set parts $unit($k)
        lassign [resistor_half $parts(resistor) $size(unit_res_l)] ru_half_width ru_half_height ru_body
        set lowest [expr {[lindex $range 0] + 0.6 - $ru_half_height - $ru_body - 1.08}]
        set device_bottom [expr {max($device_bottom, $lowest)}]
        set top [unit_devices $k $device_bottom $range $range]
        if {$top > $height - 0.3} {
            error "c1_bank: unit $k devices reach [format %.2f $top], past the cell top"
        }
        set device_bottom [expr {$top + 0.6}]
        incr row $rows
    }

    # Fixed plate CF1 and the spine
    mim CF1 $fixed $fixed $cf_left $cf_bottom right
    device R1 sky130_fd_pr__res_generic_m4 90 \
        [expr {$r1_body_right - $size(r1_l) / 2.0}] $spine_y w $size(r1_w) l $size(r1_l)
    device R2 sky130_fd_pr__res_generic_m4 90 \
        [expr {$r2_body_left + $size(r2_l) / 2.0}] $spine_y w $size(r2_w) l $size(r2_l)

    # Strap R1 into the CF1 top plate
    variable half_x 1.0
    rect metal4 $r1_body_right [expr {$spine_y - $half_x}] \
        [expr {$cf_left + 0.6}] [expr {$spine_y + $half_x}]

    # Run a to R1 on metal3 and metal4, and carry metal3 on under R1 as a
    # shield on a. Magic puts a metal resistor's body on a net of its own, so
    # the shield keeps R1's capacitance to the substrate on a, where the die
    # has it.
    variable half_run [expr {$size(a_run_w) / 2.0}]
    variable run_right [expr {$r1_body_left - $resistor_end + 0.1}]
    rect metal4 $r1_left [expr {$spine_y - $half_run}] $run_right [expr {$spine_y + $half_run}]
    rect metal3 $r1_left [expr {$spine_y - $half_run}] $run_right [expr {$spine_y + $half_run}]
    rect via3 [expr {$r1_left + 0.3}] [expr {$spine_y - $half_run + 0.3}] \
        [expr {$run_right - 0.3}] [expr {$spine_y + $half_run - 0.3}]
    variable run_cuts [cut_count via3 [expr {$run_right - $r1_left - 0.6}] [expr {$size(a_run_w) - 0.6}]]
    variable shield_half [expr {$size(r1_w) / 2.0 + 2.0}]
    rect metal3 [expr {$run_right - 0.2}] [expr {$spine_y - $shield_half}] \
        [expr {$cf_left - $mim_plate_margin - 1.25}] [expr {$spine_y + $shield_half}]

    # Carry the CF1 bottom plate up to metal4 and into R2
    variable plate_low [expr {$cf_bottom - $mim_plate_margin}]
    variable plate_high [expr {$cf_top + $mim_plate_margin}]
    variable r2_end_left [expr {$r2_body_left - $resistor_end}]
    rect metal3 $cf_right $plate_low [expr {$r2_body_left - 0.05}] $plate_high
    rect metal4 [expr {$cf_right + 0.205}] $plate_low $r2_body_left $plate_high
    variable stub_left [expr {$cf_right + [lindex $mim_stub 0]}]
    variable stub_right [expr {$cf_right + [lindex $mim_stub 1]}]
    variable via_low [expr {$plate_low + 0.1}]
    variable via_high [expr {$plate_high - 0.1}]
    rect via3 [expr {$cf_right + 0.3}] $via_low [expr {$stub_left - 0.2}] $via_high
    rect via3 [expr {$stub_right + 0.3}] $via_low [expr {$r2_end_left - 0.1}] $via_high
    variable y_cuts [expr {[cut_count via3 [expr {$stub_left - 0.2 - $cf_right - 0.3}] \
        [expr {$via_high - $via_low}]] + [cut_count via3 \
        [expr {$r2_end_left - 0.1 - $stub_right - 0.3}] [expr {$via_high - $via_low}]] \
        + [cut_count via3 0.32 [expr {$fixed + 0.12}]]}]

    # Feed x and y to the plate rows
    variable sheet_low [expr {$row0 + $mim_top_inset}]
    variable sheet_high [expr {[row_bottom [expr {$row_count - 1}]] + $plate - $mim_top_inset}]
    variable x_left [expr {$ca_outer + $mim_top_inset}]
    variable x_right [expr {$ca_inner + $plate - $mim_top_inset}]
    variable y_left [expr {$cb_inner + $mim_top_inset}]
    variable y_right [expr {$cb_outer + $plate - $mim_top_inset}]
    rect metal4 $x_left $sheet_low $x_right $sheet_high
    rect metal4 $y_left $sheet_low $y_right $sheet_high
    variable neck_low [expr {$cf_top - 0.6}]
    variable neck_high [expr {$row0 - 0.6}]
    rect metal4 $x_left $neck_low [expr {$cf_left + 10.0}] $neck_high
    rect metal4 $x_left $neck_high $x_right [expr {$sheet_low + 0.1}]
    rect metal4 $y_left [expr {$plate_high - 0.5}] $r2_body_left $neck_high
    rect metal4 $y_left $neck_high $y_right [expr {$sheet_low + 0.1}]

    # Rails to the top edge
    foreach name {vss trim0 trim1 trim2 trim3} {
        lassign $rail($name) left right
        rect metal3 $left $rail_bottom($name) $right $height
        pin $name metal3 $left [expr {$height - 0.6}] $right $height
    }

    # Label a and b on the resistor ends
    pin a metal4 $r1_left [expr {$spine_y - $half_run}] [expr {$r1_left + $resistor_end}] [expr {$spine_y + $half_run}]
    variable half_r2 [expr {$size(r2_w) / 2.0}]
    pin b metal4 [expr {$width - $resistor_end}] [expr {$spine_y - $half_r2}] \
        $width [expr {$spine_y + $half_r2}]

    finish c1_bank

    # Report the notch path through the bank
    variable cf_cuts [cut_count mimcc [expr {$fixed - 0.4}] [expr {$fixed - 0.4}]]
    variable unit_cuts [cut_count mimcc [expr {$plate - 0.4}] [expr {$plate - 0.4}]]
    strap_header c1_bank
    strap "a run" "m3 + m4" $size(a_run_w) [expr {$run_right - $r1_left}] "a: on the run" \
        "R1: 0 cuts, metal3 joined by $run_cuts cuts"
    strap R1 "m4 (res)" $size(r1_w) $size(r1_l) "a run: 0 cuts" "x strap: 0 cuts"
    strap "x strap" m4 [expr {2 * $half_x}] [expr {$cf_left + 0.2 - $r1_body_right}] \
        "R1: 0 cuts" "CF1 top: $cf_cuts mimcc"
    strap "y strap" "m3 + m4" [expr {$fixed + 2 * $mim_plate_margin}] \
        [expr {$r2_body_left - $cf_right}] "CF1 bottom: $y_cuts via3" "R2: 0 cuts"
    strap R2 "m4 (res)" $size(r2_w) $size(r2_l) "y strap: 0 cuts" "b: 0 cuts"
    foreach k {0 1 2 3} {
        lassign $unit_range($k) first rows
        set middle [expr {[row_bottom $first] + ($rows * $pitch - $plate_gap) / 2.0}]
        strap "x to CA$k" m4 [expr {$x_right - $x_left}] [expr {$middle - $cf_top}] \
            "CF1 top: $cf_cuts mimcc" "CA$k: $unit_cuts mimcc per plate"
        strap "y to CB$k" m4 [expr {$y_right - $y_left}] [expr {$middle - $plate_high}] \
            "y strap" "CB$k: $unit_cuts mimcc per plate"
    }
    foreach entry $cut_report {
        strap {*}$entry
    }
    puts [format "c1_bank: %.3f x %.3f um, a at y %.2f on the left edge, b at y %.2f on the right edge" \
        $width $height $spine_y $spine_y]
    puts "c1_bank: no M node in this cell, so no M capacitance is reported here"
}
