# Supply decoupling layout

source [file join [file dirname [info script]] common.tcl]

# Sizes from xschem/decap.sch. The core places this pair four times, once
# for each supply on each side of the centre line.
array set size {
    plate   30
}

cellname create decap
load decap
puts "decap: placing devices"

# Place two MIMs with their bottom plates' contact strips facing each other
set def [layout::cell sky130_fd_pr__cap_mim_m3_1 w $size(plate) l $size(plate)]
lassign [layout::bounds [layout::shapes $def metal3]] cm_x1 cm_y1 cm_x2 cm_y2
lassign [layout::bounds [layout::shapes $def mimcapcontact]] ct_x1 ct_y1 ct_x2 ct_y2
lassign [layout::bounds [layout::shapes $def mimcap]] ca_x1 ca_y1 ca_x2 ca_y2
set left_x [expr {-$cm_x1}]
set right_x [expr {$left_x + $cm_x2 - $cm_x1 + 1.0}]
layout::device cd_0 sky130_fd_pr__cap_mim_m3_1 $left_x 0 0 w $size(plate) l $size(plate)
layout::device cd_1 sky130_fd_pr__cap_mim_m3_1 $right_x 0 h w $size(plate) l $size(plate)
set width [expr {$right_x - $cm_x1}]

# Join the bottom plates across the gap between their strips, and the top
# plates on metal4 above the caps, clear of the strips' metal4 stubs
layout::rect m3 [expr {$left_x + $cm_x2 - 0.2}] $cm_y1 [expr {$right_x - $cm_x2 + 0.2}] $cm_y2
set join_y [list [expr {$cm_y2 + 0.4}] [expr {$cm_y2 + 2.4}]]
foreach x [list [expr {$left_x + $ct_x1 + 1.0}] [expr {$right_x - $ct_x1 - 4.0}]] {
    layout::rect m4 $x [expr {$ct_y2 - 3.0}] [expr {$x + 3.0}] [lindex $join_y 1]
}
layout::rect m4 [expr {$left_x + $ct_x1 + 1.0}] [lindex $join_y 0] [expr {$right_x - $ct_x1 - 1.0}] [lindex $join_y 1]

# Label the plates: the top plates on metal4, the bottom plates on metal3
layout::pin plate m4 [expr {$left_x - 2.0}] -2.0 [expr {$left_x + 2.0}] 2.0
layout::pin return m3 [expr {$left_x + $cm_x2 - 0.2}] -2.0 [expr {$right_x - $cm_x2 + 0.2}] 2.0

layout::write decap
puts [format "decap: %.3f x %.3f um" $width [expr {$cm_y2 - $cm_y1}]]
set ::leaf(decap) [dict create width $width top [lindex $join_y 1] middle [list [expr {$left_x + $ca_x2 + 0.2}] [expr {$right_x - $ca_x2 - 0.2}]] plate [list [expr {$left_x + $ct_x1}] $ct_y1 [expr {$right_x - $ct_x1}] $ct_y2]]
if {[file tail [lindex $::argv end]] eq [file tail [info script]]} {quit -noprompt}
