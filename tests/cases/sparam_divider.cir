* S-parameter post probe: resistive divider at half the usual EMF
* 300 ohm across rf_p and rf_n gives S11 = (300 - 100) / (300 + 100) = 0.5 against
* 100 ohm, -6.021 dB at every frequency. The EMF is 0.5 V a side, so a post that
* ignores --emf 0.5 reads a different figure.
.param emf=0.5
vp src_p 0 dc 0 ac {emf}
vn src_n 0 dc 0 ac {-emf}
rp src_p rf_p 50
rn src_n rf_n 50
rd rf_p rf_n 300

.control
ac dec 20 50meg 20g
write sparam_divider.raw v(rf_p) v(rf_n)
.endc
.end
