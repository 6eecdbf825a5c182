* iip3: two tones at 2.000 and 2.050 GHz, two levels
.include ../spice/chipnotchmixer.spice
.include fixture.spice
.include lo.spice

.include two_tones.spice

.options reltol=1e-4 method=gear
.save v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)

.control
* run the lower level, then the higher
tran 4p 32n 0 4p
write iip3_1.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)
alterparam ptone = -27
reset
tran 4p 32n 0 4p
write iip3_2.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)
.endc
.end
