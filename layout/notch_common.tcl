# Layout helpers for the notch and the C1 bank

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval notch_layout {
    # MIM geometry of the kit's cap_mim_m3_1 generator, from the capm edge
    variable mim_plate_margin 0.2
    variable mim_contact_reach 1.66
    variable mim_top_inset 0.195
    variable mim_origin_shift 0.73
    variable mim_stub {1.16 1.64}

    # Metal resistor end length from its generator, and the gap between MIM plates
    variable resistor_end 0.285
    variable plate_gap 2.3

    # Cut arrays that Magic writes to GDS: border, cut and space in um
    variable cut_rule
    array set cut_rule {
        mcon  {0.0 0.17 0.17}
        via1  {0.055 0.15 0.17}
        via2  {0.04 0.2 0.2}
        via3  {0.06 0.2 0.2}
        mimcc {0.06 0.2 0.2}
    }

    # Extraction capacitance of metal4 over the substrate (Magic's sky130A tech)
    variable m4_area_af 8.42
    variable m4_perimeter_af 36.68
    variable m4_over_m3_af 84.03
    variable m5_area_af 6.32
    variable m5_perimeter_af 38.85
}

# Link the shared layout facts into the calling namespace
proc notch_layout::facts {} {
    foreach name {mim_plate_margin mim_contact_reach mim_top_inset mim_origin_shift
            mim_stub resistor_end plate_gap m4_area_af m4_perimeter_af m4_over_m3_af
            m5_area_af m5_perimeter_af} {
        uplevel 1 [list namespace upvar ::notch_layout $name $name]
    }
}

# Round a length to the 5 nm grid
proc notch_layout::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Paint one rectangle given in um
proc notch_layout::rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Paint a cut area with the metal below and above it grown around it
proc notch_layout::cut {kind x1 y1 x2 y2 {grow_x 0.06} {grow_y 0.06}} {
    set layers [dict get {
        mcon {locali metal1} via1 {metal1 metal2}
        via2 {metal2 metal3} via3 {metal3 metal4}
    } $kind]
    foreach layer $layers {
        rect $layer [expr {$x1 - $grow_x}] [expr {$y1 - $grow_y}] \
            [expr {$x2 + $grow_x}] [expr {$y2 + $grow_y}]
    }
    rect $kind $x1 $y1 $x2 $y2
}

# Number of cuts that fit in a cut area of the given size
proc notch_layout::cut_count {kind width height} {
    variable cut_rule
    lassign $cut_rule($kind) border size space
    set pitch [expr {$size + $space}]
    set across [expr {int(floor(($width - 2 * $border + $space) / $pitch + 1e-6))}]
    set along [expr {int(floor(($height - 2 * $border + $space) / $pitch + 1e-6))}]
    return [expr {max($across, 0) * max($along, 0)}]
}

# Place a kit device with its generator origin at x y
# Devices with contacts go on a 10 nm grid, because the generators draw on a
# half grid and an odd placement breaks their contact arrays.
proc notch_layout::device {name type orient x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    if {[string match *res_generic_m* $type]} {
        set x [snap $x]
        set y [snap $y]
    } else {
        set x [format %.2f [expr {round($x * 100) / 100.0}]]
        set y [format %.2f [expr {round($y * 100) / 100.0}]]
    }
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Place one MIM plate by its capm lower-left corner, contact to the right or left
proc notch_layout::mim {name width length left bottom side} {
    variable mim_origin_shift
    set centre_x [expr {$left + $width / 2.0}]
    set centre_y [expr {$bottom + $length / 2.0}]
    foreach value [list $centre_x $centre_y] {
        if {abs($value * 100 - round($value * 100)) > 1e-6} {
            error "MIM $name: sides must be multiples of 0.02 um to sit on the device grid"
        }
    }
    if {$side eq "right"} {
        device $name sky130_fd_pr__cap_mim_m3_1 0 \
            [expr {$centre_x + $mim_origin_shift}] $centre_y w $width l $length
    } else {
        device $name sky130_fd_pr__cap_mim_m3_1 h \
            [expr {$centre_x - $mim_origin_shift}] $centre_y w $width l $length
    }
}

# Substrate tap from p+ diffusion up to metal3, centred at x y
proc notch_layout::substrate_tap {x y} {
    rect psubdiff [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect locali [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect psubdiffcont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    cut mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    cut via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Label a port on the given metal rectangle
proc notch_layout::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Print one row of the strap table
proc notch_layout::strap {name layer width length first second} {
    if {$width > 0} {
        set squares [format %.3f [expr {$length / double($width)}]]
    } else {
        set squares -
    }
    puts [format "strap  %-22s %-9s %8.3f %8.3f %8s  %-24s %s" \
        $name $layer $width $length $squares $first $second]
}

proc notch_layout::strap_header {cell} {
    puts "$cell: notch path resistors and straps (um; cuts counted as Magic writes them)"
    puts [format "strap  %-22s %-9s %8s %8s %8s  %-24s %s" \
        name layer width length squares "first end" "second end"]
}

# Save the cell and its generated devices under build/layout, then write GDS
proc notch_layout::finish {cell} {
    set here [pwd]
    set folder [file join $here build layout]
    file mkdir $folder
    load $cell
    cd $folder
    writeall force $cell {*}[cellname list children $cell]
    gds write $cell.gds
    cd $here
    puts "$cell: wrote [file join build layout $cell.gds]"
}
