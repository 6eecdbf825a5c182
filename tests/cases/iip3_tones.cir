* IIP3 post probe: synthetic two-tone IF of known intercept
* Tones of p dBm each at 2.000 and 2.050 GHz give IF fundamentals at 250 and 300 MHz
* and products at 200 and 350 MHz, as dBm across 100 ohm differential. The lower side
* has 10 dB of gain and an IIP3 of -10 dBm. The upper side has 1 dB less gain and a
* product 2 dB higher, so its IIP3 is -11.5 dBm, and the post must print iip3_dbm -11.5,
* slope_fund 1 and slope_im3 3.
.param p=-30 g=10 iip3=-10
.param f1={sqrt(0.2*10**((g+p)/10))}
.param f2={sqrt(0.2*10**((g-1+p)/10))}
.param m1={sqrt(0.2*10**((g+3*p-2*iip3)/10))}
.param m2={sqrt(0.2*10**((g+3*p-2*iip3+2)/10))}

* Each side carries half of the differential IF on a 1.4 V common mode
vf1p if_p n1p sin(1.4 {f1/2} 250meg 0 0 15)
vf2p n1p n2p sin(0 {f2/2} 300meg 0 0 -40)
vm1p n2p n3p sin(0 {m1/2} 200meg 0 0 100)
vm2p n3p n4p sin(0 {m2/2} 350meg 0 0 -130)
vlop n4p 0 sin(0 10m 1.75g 0 0 0)
vf1n if_n n1n sin(1.4 {-f1/2} 250meg 0 0 15)
vf2n n1n n2n sin(0 {-f2/2} 300meg 0 0 -40)
vm1n n2n n3n sin(0 {-m1/2} 200meg 0 0 100)
vm2n n3n n4n sin(0 {-m2/2} 350meg 0 0 -130)
vlon n4n 0 sin(0 -10m 1.75g 0 0 0)

* Quad gates and inputs, settled
vgp xdut.gate_p 0 sin(1.3 0.5 1.75g)
vgn xdut.gate_n 0 sin(1.3 -0.5 1.75g)
vbp xdut.b_p 0 sin(0.8 20m 2g)
vbn xdut.b_n 0 sin(0.8 -20m 2g)

* Edges on a spare RC node, so that the time steps are uneven as in a bench
vclk clk 0 pulse(0 1 0.3n 50p 50p 3n 7n)
rclk clk slow 100
cclk slow 0 1p

.control
set filetype=binary
tran 50p 32n
write iip3_level1.raw v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)

alterparam p=-20
reset
tran 50p 32n
write iip3_level2.raw v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)

alterparam p=-25
reset
tran 50p 32n
write iip3_level3.raw v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)
.endc
.end
