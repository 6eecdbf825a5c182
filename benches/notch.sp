* notch: null of the quad input with the LO stopped
.include ../spice/chipnotchmixer.spice
.include fixture.spice

* LO stopped at its mean, so all four switches are on at vlo
vlop losrc_p 0 dc 0
vlon losrc_n 0 dc 0
vrfp rfsrc_p 0 dc 0 ac 1
vrfn rfsrc_n 0 dc 0 ac 1 180

.control
op
let b_volts = v(xdut.b_p)
echo "b_stopped_v = $&b_volts"
ac lin 801 1.3e9 1.7e9
let bdiff = mag(v(xdut.b_p) - v(xdut.b_n))
meas ac fnull min_at bdiff from=1.3e9 to=1.7e9
let offset_mhz = abs(fnull - 1.475e9)/1e6
let fnull_mhz = fnull/1e6
echo "fnull_mhz = $&fnull_mhz"
echo "offset_mhz = $&offset_mhz"
.endc
.end
