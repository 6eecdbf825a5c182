v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quad bias} 100 -600 0 0 0.6 0.6 {}
C {iopin.sym} 220 70 0 0 {name=p1 lab=iref}
C {iopin.sym} 1800 -270 0 0 {name=p2 lab=lo_p}
C {iopin.sym} 2600 -270 0 0 {name=p3 lab=lo_n}
C {iopin.sym} 1800 -330 0 0 {name=p4 lab=gate_p}
C {iopin.sym} 2600 -330 0 0 {name=p5 lab=gate_n}
C {iopin.sym} 620 -270 0 0 {name=p6 lab=vg}
C {iopin.sym} 1020 70 0 0 {name=p7 lab=vbleed}
C {iopin.sym} 220 -330 0 0 {name=p8 lab=vdd}
C {iopin.sym} 220 130 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MREF
L=2
W=32
nf=16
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
T {iref diode, L 2 so the mirrors hold at
low drain voltage} 240 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNP
L=2
W=16
nf=8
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
T {50 uA into the PMOS master} 640 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNB
L=2
W=22
nf=11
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
T {69 uA through the bleeder replica, 1.4 mA a side} 1040 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPM
L=1
W=80
nf=4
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
T {PMOS master, wide so MPL keeps headroom
at ss_cold} 240 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MPG
L=1
W=200
nf=10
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
T {125 uA into the vg replica, 3.5 mA a side} 640 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MPL
L=1
W=80
nf=4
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
T {50 uA into the vlo replica} 1040 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 -100 0 0 {name=RN
W=1.41
L=4.0
model=res_high_po
spiceprefix=X
mult=1}
T {Drops 0.21 V so the replica drain sits
near A} 640 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MR
L=0.18
W=6
nf=1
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
T {One 6 um finger of the transconductor
(1/28). Narrower fingers lose tracking
at ff_cold.} 640 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MD
L=0.15
W=5
nf=1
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
T {One 5 um finger of a switch} 1040 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=R0
W=1.41
L=36
model=res_high_po
spiceprefix=X
mult=1}
T {8.6 kohm, B near 0.45 V with the LO stopped.
Lower costs S11 in the AC benches, higher costs
switch Vds and IIP3 at ss_hot} 1040 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MPR
L=0.5
W=10
nf=1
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
T {One 10 um finger of a bleeder, 1/20} 1440 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -100 0 0 {name=RP
W=1.41
L=5.3
model=res_high_po
spiceprefix=X
mult=1}
T {1.5 kohm lifts the replica drain toward
B} 1440 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -300 0 0 {name=CCP1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
T {LO coupling, 2.1 pF with CCP2, about 35
times the gate load} 1840 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -300 0 0 {name=CCP2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
T {Same as CCP1} 2240 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -300 0 0 {name=CCN1 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
T {Same as CCP1} 2640 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -300 0 0 {name=CCN2 model=cap_mim_m3_1 W=23 L=23 MF=1 spiceprefix=X}
T {Same as CCP1} 3040 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1800 100 0 0 {name=RGP
W=0.35
L=2.9
model=res_high_po
spiceprefix=X
mult=1}
T {3.8 kohm. Against the 50 ohm source, CCP1 and CCP2 it
costs 0.06 dB of gate swing at 1.75 GHz (950 ohm cost 0.27),
puts the high-pass corner near 15 MHz, far below the LO, and
lowers the gate noise at the IF from 1.54 to 1.19 nV/rtHz.
A longer one would not fit between the gate lines.} 1840 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2200 100 0 0 {name=RGN
W=0.35
L=2.9
model=res_high_po
spiceprefix=X
mult=1}
T {Same as RGP} 2240 30 0 0 0.25 0.25 {}
C {lab_pin.sym} 180 100 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 220 100 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 620 70 0 1 {name=l3 lab=pref}
C {lab_pin.sym} 580 100 0 0 {name=l4 lab=iref}
C {lab_pin.sym} 620 130 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 980 100 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 1020 130 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 180 -300 0 0 {name=l10 lab=pref}
C {lab_pin.sym} 220 -270 0 1 {name=l11 lab=pref}
C {lab_pin.sym} 220 -300 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 620 -330 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l14 lab=pref}
C {lab_pin.sym} 620 -300 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1020 -330 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l17 lab=pref}
C {lab_pin.sym} 1020 -270 0 1 {name=l18 lab=vlo}
C {lab_pin.sym} 1020 -300 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 600 -130 0 1 {name=l20 lab=vg}
C {lab_pin.sym} 600 -70 0 1 {name=l21 lab=dr}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 620 370 0 1 {name=l23 lab=dr}
C {lab_pin.sym} 580 400 0 0 {name=l24 lab=vg}
C {lab_pin.sym} 620 430 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1020 -130 0 1 {name=l27 lab=vlo}
C {lab_pin.sym} 980 -100 0 0 {name=l28 lab=vlo}
C {lab_pin.sym} 1020 -70 0 1 {name=l29 lab=v0}
C {lab_pin.sym} 1020 -100 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1000 370 0 1 {name=l31 lab=v0}
C {lab_pin.sym} 1000 430 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 980 400 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1420 -330 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l35 lab=vbleed}
C {lab_pin.sym} 1420 -270 0 1 {name=l36 lab=dp}
C {lab_pin.sym} 1420 -300 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1400 -130 0 1 {name=l38 lab=dp}
C {lab_pin.sym} 1400 -70 0 1 {name=l39 lab=vbleed}
C {lab_pin.sym} 1380 -100 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 2200 -330 0 1 {name=l41 lab=gate_p}
C {lab_pin.sym} 2200 -270 0 1 {name=l42 lab=lo_p}
C {lab_pin.sym} 3000 -330 0 1 {name=l43 lab=gate_n}
C {lab_pin.sym} 3000 -270 0 1 {name=l44 lab=lo_n}
C {lab_pin.sym} 1800 70 0 1 {name=l45 lab=vlo}
C {lab_pin.sym} 1800 130 0 1 {name=l46 lab=gate_p}
C {lab_pin.sym} 1780 100 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2200 70 0 1 {name=l48 lab=vlo}
C {lab_pin.sym} 2200 130 0 1 {name=l49 lab=gate_n}
C {lab_pin.sym} 2180 100 0 0 {name=l50 lab=vss}
