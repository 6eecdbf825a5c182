v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switching quad} 100 -600 0 0 0.6 0.6 {}
C {iopin.sym} 220 430 0 0 {name=p1 lab=b_p}
C {iopin.sym} 1020 430 0 0 {name=p2 lab=b_n}
C {iopin.sym} 180 400 0 0 {name=p3 lab=gate_p}
C {iopin.sym} 580 400 0 0 {name=p4 lab=gate_n}
C {iopin.sym} 220 370 0 0 {name=p5 lab=if_p}
C {iopin.sym} 620 370 0 0 {name=p6 lab=if_n}
C {iopin.sym} 180 100 0 0 {name=p7 lab=vbleed}
C {iopin.sym} 220 70 0 0 {name=p8 lab=vdd}
C {iopin.sym} 1020 70 0 0 {name=p10 lab=vdd_if}
C {iopin.sym} 220 400 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MS1
L=0.15
W=200
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {Switch, 200 um for moderate inversion, so the
quad input resistance is near 30 ohm at 2 mA} 240 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MS2
L=0.15
W=200
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {Switch, same as MS1} 640 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MS3
L=0.15
W=200
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {Switch, same as MS1} 1040 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MS4
L=0.15
W=200
nf=40
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {Switch, same as MS1} 1440 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MB1
L=0.5
W=200
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {Bleeder, 1.4 mA, L 0.5 so the current
holds as B moves} 240 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MB2
L=0.5
W=200
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {Bleeder, same as MB1} 640 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 100 0 0 {name=RL1A
W=5.73
L=5.48
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=RL1B
W=5.73
L=5.48
model=res_high_po
spiceprefix=X
mult=1}
T {Load, two halves in parallel for the common-centroid array,
192 ohm at tt, 224 ohm at ss_hot} 1040 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 100 0 0 {name=RL2A
W=5.73
L=5.48
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1600 100 0 0 {name=RL2B
W=5.73
L=5.48
model=res_high_po
spiceprefix=X
mult=1}
T {Load, same as RL1A and RL1B} 1440 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=CF1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {IF shunt, 0.4 pF, with the wide switches'
drains the IF node stays under 1.3 pF} 1040 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -200 0 0 {name=CF2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {IF shunt, same as CF1} 1440 -270 0 0 0.25 0.25 {}
C {lab_pin.sym} 620 430 0 1 {name=l1 lab=b_p}
C {lab_pin.sym} 620 400 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 1020 370 0 1 {name=l3 lab=if_n}
C {lab_pin.sym} 980 400 0 0 {name=l4 lab=gate_p}
C {lab_pin.sym} 1020 400 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 1420 370 0 1 {name=l6 lab=if_p}
C {lab_pin.sym} 1380 400 0 0 {name=l7 lab=gate_n}
C {lab_pin.sym} 1420 430 0 1 {name=l8 lab=b_n}
C {lab_pin.sym} 1420 400 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 220 130 0 1 {name=l10 lab=b_p}
C {lab_pin.sym} 220 100 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 70 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 580 100 0 0 {name=l13 lab=vbleed}
C {lab_pin.sym} 620 130 0 1 {name=l14 lab=b_n}
C {lab_pin.sym} 620 100 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1000 70 0 1 {name=l16 lab=vdd_if}
C {lab_pin.sym} 1000 130 0 1 {name=l17 lab=if_p}
C {lab_pin.sym} 980 100 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1400 70 0 1 {name=l19 lab=vdd_if}
C {lab_pin.sym} 1400 130 0 1 {name=l20 lab=if_n}
C {lab_pin.sym} 1380 100 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1000 -230 0 1 {name=l22 lab=if_p}
C {lab_pin.sym} 1000 -170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1400 -230 0 1 {name=l24 lab=if_n}
C {lab_pin.sym} 1400 -170 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1200 70 0 1 {name=l26 lab=vdd_if}
C {lab_pin.sym} 1200 130 0 1 {name=l27 lab=if_p}
C {lab_pin.sym} 1180 100 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1600 70 0 1 {name=l29 lab=vdd_if}
C {lab_pin.sym} 1600 130 0 1 {name=l30 lab=if_n}
C {lab_pin.sym} 1580 100 0 0 {name=l31 lab=vss}
