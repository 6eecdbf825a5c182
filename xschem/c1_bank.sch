v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C1 bank, one a side between A and B} 0 -260 0 0 0.35 0.35 {}
T {R1, 8 ohm (0.6 R_coil of a 14 nH coil). With the switch resistance it
cancels the coil loss near the typical code, so the notch is a true null} -60 -200 0 0 0.25 0.25 {}
T {fixed part, 1.16 pF, sets code 0 below the
low-capacitance corner's need} 80 -130 0 0 0.25 0.25 {}
T {Each unit is two MIMs in series with the switch between them.
Both switch terminals sit at vss through res_high_po, so a closed
switch gets the whole supply as gate drive at every corner.} 200 -200 0 0 0.25 0.25 {}
T {LSB 34 fF, switch 3 um} 200 380 0 0 0.25 0.25 {}
T {68 fF, 6 um} 400 380 0 0 0.25 0.25 {}
T {137 fF, 12 um} 600 380 0 0 0.25 0.25 {}
T {MSB 272 fF, 24 um} 800 380 0 0 0.25 0.25 {}
T {switch width follows the unit, so each unit
adds the same share of resistance to the branch} 200 430 0 0 0.25 0.25 {}
T {about 10 kohm: holds the node at vss
and loads the branch by under 1%} 200 500 0 0 0.25 0.25 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -270 0 0 {name=p2 lab=b}
C {iopin.sym} -200 -240 0 0 {name=p3 lab=trim0}
C {iopin.sym} -200 -210 0 0 {name=p4 lab=trim1}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=trim2}
C {iopin.sym} -200 -150 0 0 {name=p6 lab=trim3}
C {iopin.sym} -200 -120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=R1 W=12 L=2 model=res_generic_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 0 0 0 {name=CF1 model=cap_mim_m3_1 W=23.9 L=23.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 80 -30 0 0 {name=l3 lab=x}
C {lab_pin.sym} 80 30 0 0 {name=l4 lab=b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CA0 model=cap_mim_m3_1 W=5.65 L=5.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l10 lab=x}
C {lab_pin.sym} 200 30 0 0 {name=l11 lab=sa0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=CB0 model=cap_mim_m3_1 W=5.65 L=5.65 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l12 lab=b}
C {lab_pin.sym} 200 230 0 0 {name=l13 lab=sb0}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M0 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l14 lab=sa0}
C {lab_pin.sym} 280 100 0 0 {name=l15 lab=trim0}
C {lab_pin.sym} 320 130 0 0 {name=l16 lab=sb0}
C {lab_pin.sym} 320 100 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 250 300 0 0 {name=RA0 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 270 0 0 {name=l18 lab=sa0}
C {lab_pin.sym} 250 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 230 300 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 350 300 0 0 {name=RB0 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 350 270 0 0 {name=l21 lab=sb0}
C {lab_pin.sym} 350 330 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 330 300 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CA1 model=cap_mim_m3_1 W=8.1 L=8.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l30 lab=x}
C {lab_pin.sym} 400 30 0 0 {name=l31 lab=sa1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CB1 model=cap_mim_m3_1 W=8.1 L=8.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l32 lab=b}
C {lab_pin.sym} 400 230 0 0 {name=l33 lab=sb1}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=M1 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 70 0 0 {name=l34 lab=sa1}
C {lab_pin.sym} 480 100 0 0 {name=l35 lab=trim1}
C {lab_pin.sym} 520 130 0 0 {name=l36 lab=sb1}
C {lab_pin.sym} 520 100 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 300 0 0 {name=RA1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 270 0 0 {name=l38 lab=sa1}
C {lab_pin.sym} 450 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 430 300 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 300 0 0 {name=RB1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 270 0 0 {name=l41 lab=sb1}
C {lab_pin.sym} 550 330 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 530 300 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CA2 model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l50 lab=x}
C {lab_pin.sym} 600 30 0 0 {name=l51 lab=sa2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CB2 model=cap_mim_m3_1 W=11.5 L=11.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l52 lab=b}
C {lab_pin.sym} 600 230 0 0 {name=l53 lab=sb2}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M2 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l54 lab=sa2}
C {lab_pin.sym} 680 100 0 0 {name=l55 lab=trim2}
C {lab_pin.sym} 720 130 0 0 {name=l56 lab=sb2}
C {lab_pin.sym} 720 100 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 650 300 0 0 {name=RA2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 650 270 0 0 {name=l58 lab=sa2}
C {lab_pin.sym} 650 330 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 630 300 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 750 300 0 0 {name=RB2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 270 0 0 {name=l61 lab=sb2}
C {lab_pin.sym} 750 330 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 730 300 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CA3 model=cap_mim_m3_1 W=16.3 L=16.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l70 lab=x}
C {lab_pin.sym} 800 30 0 0 {name=l71 lab=sa3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CB3 model=cap_mim_m3_1 W=16.3 L=16.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l72 lab=b}
C {lab_pin.sym} 800 230 0 0 {name=l73 lab=sb3}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M3 L=0.15 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l74 lab=sa3}
C {lab_pin.sym} 880 100 0 0 {name=l75 lab=trim3}
C {lab_pin.sym} 920 130 0 0 {name=l76 lab=sb3}
C {lab_pin.sym} 920 100 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 850 300 0 0 {name=RA3 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 850 270 0 0 {name=l78 lab=sa3}
C {lab_pin.sym} 850 330 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 830 300 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 950 300 0 0 {name=RB3 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 950 270 0 0 {name=l81 lab=sb3}
C {lab_pin.sym} 950 330 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 930 300 0 0 {name=l83 lab=vss}
