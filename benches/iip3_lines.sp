* iip3_lines: two tones at 2.000 and 2.050 GHz over a range of levels
.include ../spice/chipnotchmixer.spice
.include fixture.spice
.include lo.spice
.include two_tones.spice

.options reltol=1e-4 method=gear
.save v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)

.control
* run every level as iip3.sp runs its two, one raw file each
foreach level -40 -37.5 -35 -32.5 -30 -27.5 -25
alterparam ptone = $level
reset
tran 4p 32n 0 4p
write iip3_{$level}.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)
end
.endc
.end
