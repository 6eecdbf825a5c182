* Conversion post probe: synthetic RF and IF tones of known gain
* The RF run converts 2.025 GHz at 14 dB and the image run 1.475 GHz at -11 dB,
* so the post must print gain_db 14, image_gain_db -11 and ir_db 25. One bank switch terminal
* decays from 230 mV to 30 mV with a 20 ns time constant, the rest hold still, and
* bank_switch_v must be the closed-form mean of that terminal over the last 4 ns of the window.
.param frf=2.025g gif=14
.param arf=10m aif={arf*10**(gif/20)}

* RF pins, antiphase, with a little LO leakage
vrfp rf_p lkp sin(0 {arf} {frf} 0 0 30)
vlkp lkp 0 sin(0 1m 1.75g 0 0 10)
vrfn rf_n lkn sin(0 {-arf} {frf} 0 0 30)
vlkn lkn 0 sin(0 0.5m 1.75g 0 0 10)

* IF outputs, differential tone on a 1.4 V common mode with LO and RF feedthrough
vifp if_p ffp sin(1.4 {aif} 275meg 0 0 70)
vffp ffp hfp sin(0 35m 1.75g 0 0 -20)
vhfp hfp 0 sin(0 2m {frf} 0 0 45)
vifn if_n ffn sin(1.4 {-aif} 275meg 0 0 70)
vffn ffn hfn sin(0 25m 1.75g 0 0 -20)
vhfn hfn 0 sin(0 -2m {frf} 0 0 45)

* Quad gates and inputs, settled, so the settling figures read near zero; a gate
* that drifts by 20 mV across the window is run apart as the unsettled case
.param drift=0
vgp xdut.gate_p gdp sin(1.3 0.5 1.75g)
vgdp gdp 0 pwl(0 0 52n {drift})
vgn xdut.gate_n 0 sin(1.3 -0.5 1.75g)
vbp xdut.b_p 0 sin(0.8 20m 2.025g)
vbn xdut.b_n 0 sin(0.8 -20m 2.025g)

* Bank switch terminals near vss, one of them still settling
vsa0 xdut.xcore.xbankp_sa0 0 dc 5m
vsa1 xdut.xcore.xbankp_sa1 0 dc 10m
vsa2 xdut.xcore.xbankp_sa2 0 dc 15m
vsa3 xdut.xcore.xbankp_sa3 0 dc 30m
vsb0 xdut.xcore.xbankp_sb0 0 dc 0
vsb1 xdut.xcore.xbankp_sb1 0 dc -5m
vsb2 xdut.xcore.xbankp_sb2 0 dc 20m
vsb3 xdut.xcore.xbankp_sb3 0 exp(230m 30m 0 20n 1 1)

* Edges on a spare RC node, so that the time steps are uneven as in a bench
vclk clk 0 pulse(0 1 0.3n 50p 50p 3n 7n)
rclk clk slow 100
cclk slow 0 1p

.control
set filetype=binary
tran 50p 52n
write conversion_rf.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n) v(xdut.xcore.xbankp_sa0) v(xdut.xcore.xbankp_sa1) v(xdut.xcore.xbankp_sa2) v(xdut.xcore.xbankp_sa3) v(xdut.xcore.xbankp_sb0) v(xdut.xcore.xbankp_sb1) v(xdut.xcore.xbankp_sb2) v(xdut.xcore.xbankp_sb3)

alterparam frf=1.475g
alterparam gif=-11
reset
tran 50p 52n
write conversion_image.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)

alterparam drift=20m
reset
tran 50p 52n
write conversion_unsettled.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)
.endc
.end
