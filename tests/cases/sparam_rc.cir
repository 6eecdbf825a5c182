* S-parameter post probe: series RC across the RF pins
* 100 ohm and 1 pF in series across rf_p and rf_n give S11 = 1 / (1 + j w 200 ohm 1 pF)
* against 100 ohm. Its largest magnitude over a band is at the band's lower edge,
* -8.454 dB at 1.95 GHz and -0.068 dB at 0.1 GHz.
.param emf=1
vp src_p 0 dc 0 ac {emf}
vn src_n 0 dc 0 ac {-emf}
rp src_p rf_p 50
rn src_n rf_n 50
rs rf_p mid 100
cs mid rf_n 1p

.control
ac dec 100 100meg 10g
write sparam_rc.raw v(rf_p) v(rf_n)

* Write a sweep that stops short of 0.1 to 10 GHz
ac dec 100 1g 3g
write sparam_narrow.raw v(rf_p) v(rf_n)
.endc
.end
