* Band post probe: synthetic RF and IF tones of known gain at three RF frequencies
* RF at 1950, 2025 and 2100 MHz converts at 14, 13 and 12 dB, and each image (1550,
* 1475 and 1400 MHz) at -11, -16 and -21 dB, onto the IF of its RF tone. The post must
* print gain 14, 13, 12 dB and image rejection 25, 29, 33 dB.
.param frf=1950meg fif=200meg gif=14
.param arf=10m aif={arf*10**(gif/20)}

* RF pins, antiphase, with a little LO leakage
vrfp rf_p lkp sin(0 {arf} {frf} 0 0 30)
vlkp lkp 0 sin(0 1m 1.75g 0 0 10)
vrfn rf_n lkn sin(0 {-arf} {frf} 0 0 30)
vlkn lkn 0 sin(0 0.5m 1.75g 0 0 10)

* IF outputs, differential tone on a 1.4 V common mode with LO feedthrough
vifp if_p ffp sin(1.4 {aif} {fif} 0 0 70)
vffp ffp 0 sin(0 35m 1.75g 0 0 -20)
vifn if_n ffn sin(1.4 {-aif} {fif} 0 0 70)
vffn ffn 0 sin(0 25m 1.75g 0 0 -20)

* Quad gates and inputs, settled
vgp xdut.gate_p 0 sin(1.3 0.5 1.75g)
vgn xdut.gate_n 0 sin(1.3 -0.5 1.75g)
vbp xdut.b_p 0 sin(0.8 20m 2.025g)
vbn xdut.b_n 0 sin(0.8 -20m 2.025g)

* Edges on a spare RC node, so that the time steps are uneven as in a bench
vclk clk 0 pulse(0 1 0.3n 50p 50p 3n 7n)
rclk clk slow 100
cclk slow 0 1p

.control
set filetype=binary

alterparam frf=1950meg
alterparam fif=200meg
alterparam gif=14
reset
tran 50p 52n
write tone_1950.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)

alterparam frf=1550meg
alterparam fif=200meg
alterparam gif=-11
reset
tran 50p 52n
write tone_1550.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)

alterparam frf=2025meg
alterparam fif=275meg
alterparam gif=13
reset
tran 50p 52n
write tone_2025.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)

alterparam frf=1475meg
alterparam fif=275meg
alterparam gif=-16
reset
tran 50p 52n
write tone_1475.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)

alterparam frf=2100meg
alterparam fif=350meg
alterparam gif=12
reset
tran 50p 52n
write tone_2100.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)

alterparam frf=1400meg
alterparam fif=350meg
alterparam gif=-21
reset
tran 50p 52n
write tone_1400.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)
.endc
.end
