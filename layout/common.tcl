# Layout helpers

namespace eval layout {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable metals {li m1 m2 m3 m4 m5}
    variable cuts {mcon via1 via2 via3 via4}
    # Enclosure of each cut by the metal below and above it
    variable below {0 0.03 0.045 0.03 0}
    variable above {0.06 0.03 0.025 0.005 0.12}
}

# Round to the 5 nm grid
proc layout::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc layout::rect {layer x1 y1 x2 y2} {
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Paint the cuts from one metal up to another over a rectangle, each metal
# grown by the larger enclosure of the cuts that it meets
proc layout::via {from to x1 y1 x2 y2} {
    variable metals
    variable cuts
    variable below
    variable above
    lassign [lsort -real [list $x1 $x2]] x1 x2
    lassign [lsort -real [list $y1 $y2]] y1 y2
    set bottom [lsearch $metals $from]
    set top [lsearch $metals $to]
    for {set level $bottom} {$level <= $top} {incr level} {
        set grow 0
        if {$level < $top} {set grow [lindex $below $level]}
        if {$level > $bottom} {set grow [expr {max($grow, [lindex $above [expr {$level - 1}]])}]}
        rect [lindex $metals $level] [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
            [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set level $bottom} {$level < $top} {incr level} {
        rect [lindex $cuts $level] $x1 $y1 $x2 $y2
    }
}

# Paint the metal of a port and label it there
proc layout::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Make a kit device cell once for each set of parameters and return its name
proc layout::cell {generator args} {
    variable made
    set key [list $generator {*}$args]
    if {![info exists made($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$generator layout_scratch {*}$args
        set made($key) [instance list celldef layout_scratch]
        select cell layout_scratch
        delete
    }
    return $made($key)
}

# Place a kit device with its centre at x y, turned as getcell takes it
# (0, 90, 180, 270, h, v)
proc layout::device {name generator x y {orient 0} args} {
    set def [cell $generator {*}$args]
    getcell $def $orient child 0 0 parent [snap $x]um [snap $y]um
    identify $name
    select clear
    return $def
}

# Read the rectangles of one layer of a device cell, in microns about its
# centre. The cell is saved first, and its Magic file is read back.
proc layout::shapes {def layer} {
    variable root
    set path [file join $root build layout $def.mag]
    if {![file exists $path]} {
        file mkdir [file dirname $path]
        set here [pwd]
        cd [file dirname $path]
        writeall force $def
        cd $here
    }
    set found {}
    set current {}
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} {continue}
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $file
    return $found
}

# Rectangle of a cell's first label of the given name, in microns, read
# from the cell's Magic file (findlabel does not always move the box when
# several cells are loaded)
proc layout::label_box {cell name} {
    variable root
    set path [file join $root build layout $cell.mag]
    set file [open $path]
    set text [read $file]
    close $file
    foreach line [split $text \n] {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> x1 y1 x2 y2 label]
                && $label eq $name} {
            return [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    error "layout: $cell has no label $name"
}

# Bounding box of a list of rectangles
proc layout::bounds {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach one $rects {
        lassign $one a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Geometry of a kit MOS cell: strip centres, half the finger height, and the
# bounds of its gate contacts and guard ring contacts
proc layout::mos {def} {
    set contacts [shapes $def viali]
    set tallest 0
    foreach one $contacts {
        set tallest [expr {max($tallest, [lindex $one 3] - [lindex $one 1])}]
    }
    set strips {}
    foreach one $contacts {
        lassign $one x1 y1 x2 y2
        if {$y2 - $y1 > $tallest / 2} {
            lappend strips [expr {($x1 + $x2) / 2}]
            set half [expr {$y2 + 0.06}]
        }
    }
    set ring [concat [shapes $def psubdiffcont] [shapes $def nsubdiffcont]]
    return [dict create strips [lsort -real $strips] half $half \
        pads [bounds [shapes $def polycont]] ring [bounds $ring]]
}

# Join every other strip of a MOS centred at cx cy (parity 0 takes the outer
# strips) with via1 over the half of the finger toward sign (1 up, -1 down),
# and paint an m2 plate over them from the centre out to y reach.
# Returns the plate's x1 x2.
proc layout::strips {mos cx cy parity sign reach} {
    set half [dict get $mos half]
    set chosen {}
    set index 0
    foreach x [dict get $mos strips] {
        if {$index % 2 == $parity} {
            lappend chosen [expr {$cx + $x}]
            via m1 m2 [expr {$cx + $x - 0.13}] [expr {$cy + $sign * 0.25}] \
                [expr {$cx + $x + 0.13}] [expr {$cy + $sign * ($half - 0.2)}]
        }
        incr index
    }
    set x1 [expr {[lindex $chosen 0] - 0.16}]
    set x2 [expr {[lindex $chosen end] + 0.16}]
    rect m2 $x1 [expr {$cy + $sign * 0.22}] $x2 $reach
    return [list $x1 $x2]
}

# Join the gate contacts of a MOS centred at cx cy by m1 bars at both ends,
# tied over the left side of its guard ring, and bring them out to a via
# stack up to metal top in the gap at the ring's left, at height gy.
# Returns the stack's centre x.
proc layout::gates {mos cx cy gy top} {
    lassign [dict get $mos pads] p1 p2 p3 p4
    set j1 [expr {$cx + [lindex [dict get $mos ring] 0] - 0.045}]
    set j2 [expr {$j1 + 0.26}]
    set bar [expr {$cx + $p3 + 0.06}]
    rect m1 $j1 [expr {$cy + $p2 - 0.03}] $j2 [expr {$cy + $p4 + 0.03}]
    rect m1 $j1 [expr {$cy + $p4 - 0.2}] $bar [expr {$cy + $p4 + 0.03}]
    rect m1 $j1 [expr {$cy + $p2 - 0.03}] $bar [expr {$cy + $p2 + 0.2}]
    set gx [expr {$j1 - 0.655}]
    via m1 $top [expr {$gx - 0.25}] [expr {$gy - 0.25}] [expr {$gx + 0.25}] [expr {$gy + 0.25}]
    rect m1 $gx [expr {$gy - 0.25}] $j2 [expr {$gy + 0.25}]
    return $gx
}

# Count the cuts that Magic writes over a painted cut area of w by h
proc layout::cut_count {kind w h} {
    set rule [dict get {
        mcon {0 0.17 0.19} via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2}
        via3 {0.06 0.2 0.2} via4 {0.19 0.8 0.8} mimcc {0.06 0.2 0.2}
    } $kind]
    lassign $rule border size space
    set pitch [expr {$size + $space}]
    set across [expr {int(floor((abs($w) - 2 * $border + $space) / $pitch + 1e-6))}]
    set along [expr {int(floor((abs($h) - 2 * $border + $space) / $pitch + 1e-6))}]
    return [expr {max($across, 0) * max($along, 0)}]
}

# Print one segment of a ground or supply network between two named points.
# Cuts are groups in series, each written KIND*COUNT, joined by +.
proc layout::path {net from to layer width length {cuts -} {name {}}} {
    puts [format "path %-7s %-16s %-16s %-7s %8.3f %9.3f %-24s %s" \
        $net $from $to $layer $width $length $cuts $name]
}

# Print the point where the devices on the given nets tie to a network
proc layout::tie {net point args} {
    puts "tie $net $point [join $args]"
}

# Write the cell as GDS, and as Magic files beside its device cells
proc layout::write {cell} {
    variable root
    set folder [file join $root build layout]
    file mkdir $folder
    load $cell
    gds write [file join $folder $cell.gds]
    set here [pwd]
    cd $folder
    writeall force $cell {*}[cellname list children $cell]
    cd $here
    puts "$cell: wrote [file join build layout $cell.gds]"
}
