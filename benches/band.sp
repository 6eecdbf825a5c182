* band: conversion gain and image rejection at the band edges and centre
.include ../spice/chipnotchmixer.spice
.include fixture.spice
.include lo.spice
.include rf_tone.spice

.options reltol=1e-4 method=gear
.save v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)

.control
* run each RF tone, then its image at 3.5 GHz less the RF, as conversion.sp does
foreach mhz 1950 1550 2025 1475 2100 1400
let hz = $mhz * 1e6
alterparam frf = $&hz
reset
tran 4p 52n 0 4p
write tone_{$mhz}.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)
end
.endc
.end
