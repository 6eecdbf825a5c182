* conversion: gain, image rejection, power and quad current
.include ../spice/chipnotchmixer.spice
.include fixture.spice
.include lo.spice

.include rf_tone.spice

.options reltol=1e-4 method=gear

* bank switch terminals, p side
.save v(xdut.xcore.xbankp_sa0) v(xdut.xcore.xbankp_sa1) v(xdut.xcore.xbankp_sa2) v(xdut.xcore.xbankp_sa3)
.save v(xdut.xcore.xbankp_sb0) v(xdut.xcore.xbankp_sb1) v(xdut.xcore.xbankp_sb2) v(xdut.xcore.xbankp_sb3)
.save v(vdd) v(vdd_if) v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n) i(vdd) i(vddif)

.control
* run the RF tone, then the image tone at the same level
tran 4p 52n 0 4p
let supply = -v(vdd)*i(vdd) - v(vdd_if)*i(vddif)
meas tran psupply avg supply from=12n to=52n
meas tran bp avg v(xdut.b_p) from=12n to=52n
let power_mw = psupply*1000
echo "power_mw = $&power_mw"

* quad current a side, half of what the loads draw from vdd_if
let quad = -i(vddif)
meas tran iquad avg quad from=12n to=52n
let quad_ma = iquad*1000/2
echo "quad_ma = $&quad_ma"
echo "b_running_v = $&bp"
write rf.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n) v(xdut.xcore.xbankp_sa0) v(xdut.xcore.xbankp_sa1) v(xdut.xcore.xbankp_sa2) v(xdut.xcore.xbankp_sa3) v(xdut.xcore.xbankp_sb0) v(xdut.xcore.xbankp_sb1) v(xdut.xcore.xbankp_sb2) v(xdut.xcore.xbankp_sb3)
alterparam frf = 1.475e9
reset
tran 4p 52n 0 4p
write image.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)
.endc
.end
