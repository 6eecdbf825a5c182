* iip3: two tones at 2.000 and 2.050 GHz, two levels
.include ../spice/chipnotchmixer.spice
.include fixture.spice
.include lo.spice

* each tone's available power from the 100 ohm differential source
.param ptone = -32
.param atone = {sqrt(200*1e-3*pow(10, ptone/10))}
vrfp tone_p 0 dc 0 sin(0 {atone} 2.000e9)
vrfn tone_n 0 dc 0 sin(0 {-atone} 2.000e9)
vrfp2 rfsrc_p tone_p dc 0 sin(0 {atone} 2.050e9)
vrfn2 rfsrc_n tone_n dc 0 sin(0 {-atone} 2.050e9)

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
