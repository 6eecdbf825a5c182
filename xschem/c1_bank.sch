v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C1 bank, one a side between A and B} 0 -300 0 0 0.35 0.35 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=a}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=b}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=trim0}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=trim1}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=trim2}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=trim3}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_generic_m4.sym} -100 0 0 0 {name=R1 W=1 L=24.7 model=res_generic_m4 mult=1}
C {lab_pin.sym} -100 -30 0 0 {name=l1 lab=a}
C {lab_pin.sym} -100 30 0 0 {name=l2 lab=x}
T {A strap, 1.2 ohm of M4 beside CF1 over a metal3 shield on a.
Plain M3 and M4 carry a across the core's M channel. With R2
it sets the branch resistance of code 0, where C1 is near C2,
and it holds the balance against the M strap in series with C2} -60 -60 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_generic_m4.sym} -100 200 0 0 {name=R2 W=2 L=4.25 model=res_generic_m4 mult=1}
C {lab_pin.sym} -100 170 0 0 {name=l3 lab=y}
C {lab_pin.sym} -100 230 0 0 {name=l4 lab=b}
T {B strap, 0.1 ohm of M4} -60 240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CF1 model=cap_mim_m3_1 W=22.62 L=22.62 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l5 lab=x}
C {lab_pin.sym} 0 130 0 0 {name=l6 lab=y}
T {fixed part, 22.62 um, puts the low-capacitance twin on code 3
of the extracted core, clear of the steep end of the bank} 40 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CA00 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=x}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=na0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=CB00 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l9 lab=y}
C {lab_pin.sym} 300 430 0 0 {name=l10 lab=sb0}
C {sky130_fd_pr/res_high_po.sym} 300 120 0 0 {name=RU00 W=1.41 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 90 0 0 {name=l11 lab=na0}
C {lab_pin.sym} 300 150 0 0 {name=l12 lab=sa0}
C {lab_pin.sym} 280 120 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M0 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l14 lab=sa0}
C {lab_pin.sym} 280 260 0 0 {name=l15 lab=trim0}
C {lab_pin.sym} 320 290 0 0 {name=l16 lab=sb0}
C {lab_pin.sym} 320 260 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 450 260 0 0 {name=RA0 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 230 0 0 {name=l18 lab=sa0}
C {lab_pin.sym} 450 290 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 430 260 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 550 260 0 0 {name=RB0 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 550 230 0 0 {name=l21 lab=sb0}
C {lab_pin.sym} 550 290 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 530 260 0 0 {name=l23 lab=vss}
T {1 plate a side, switch 3 um} 300 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CA10 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l24 lab=x}
C {lab_pin.sym} 800 30 0 0 {name=l25 lab=na1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CB10 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l26 lab=y}
C {lab_pin.sym} 800 430 0 0 {name=l27 lab=sb1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CA11 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l28 lab=x}
C {lab_pin.sym} 840 30 0 0 {name=l29 lab=na1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 400 0 0 {name=CB11 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 370 0 0 {name=l30 lab=y}
C {lab_pin.sym} 840 430 0 0 {name=l31 lab=sb1}
C {sky130_fd_pr/res_high_po.sym} 800 120 0 0 {name=RU10 W=2.85 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 90 0 0 {name=l32 lab=na1}
C {lab_pin.sym} 800 150 0 0 {name=l33 lab=sa1}
C {lab_pin.sym} 780 120 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 260 0 0 {name=M1 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l35 lab=sa1}
C {lab_pin.sym} 780 260 0 0 {name=l36 lab=trim1}
C {lab_pin.sym} 820 290 0 0 {name=l37 lab=sb1}
C {lab_pin.sym} 820 260 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 950 260 0 0 {name=RA1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 950 230 0 0 {name=l39 lab=sa1}
C {lab_pin.sym} 950 290 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 930 260 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1050 260 0 0 {name=RB1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1050 230 0 0 {name=l42 lab=sb1}
C {lab_pin.sym} 1050 290 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1030 260 0 0 {name=l44 lab=vss}
T {2 plates a side, switch 6 um} 800 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 0 0 0 {name=CA20 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 0 {name=l45 lab=x}
C {lab_pin.sym} 1300 30 0 0 {name=l46 lab=na2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=CB20 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l47 lab=y}
C {lab_pin.sym} 1300 430 0 0 {name=l48 lab=sb2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 0 0 0 {name=CA21 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 0 {name=l49 lab=x}
C {lab_pin.sym} 1340 30 0 0 {name=l50 lab=na2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 400 0 0 {name=CB21 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1340 370 0 0 {name=l51 lab=y}
C {lab_pin.sym} 1340 430 0 0 {name=l52 lab=sb2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 0 0 0 {name=CA22 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l53 lab=x}
C {lab_pin.sym} 1380 30 0 0 {name=l54 lab=na2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 400 0 0 {name=CB22 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 370 0 0 {name=l55 lab=y}
C {lab_pin.sym} 1380 430 0 0 {name=l56 lab=sb2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 0 0 0 {name=CA23 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l57 lab=x}
C {lab_pin.sym} 1420 30 0 0 {name=l58 lab=na2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 400 0 0 {name=CB23 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l59 lab=y}
C {lab_pin.sym} 1420 430 0 0 {name=l60 lab=sb2}
C {sky130_fd_pr/res_high_po.sym} 1300 120 0 0 {name=RU20 W=5.73 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 90 0 0 {name=l61 lab=na2}
C {lab_pin.sym} 1300 150 0 0 {name=l62 lab=sa2}
C {lab_pin.sym} 1280 120 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=M2 L=0.15 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 230 0 0 {name=l64 lab=sa2}
C {lab_pin.sym} 1280 260 0 0 {name=l65 lab=trim2}
C {lab_pin.sym} 1320 290 0 0 {name=l66 lab=sb2}
C {lab_pin.sym} 1320 260 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1450 260 0 0 {name=RA2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1450 230 0 0 {name=l68 lab=sa2}
C {lab_pin.sym} 1450 290 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1430 260 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1550 260 0 0 {name=RB2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1550 230 0 0 {name=l71 lab=sb2}
C {lab_pin.sym} 1550 290 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1530 260 0 0 {name=l73 lab=vss}
T {4 plates a side, switch 12 um} 1300 480 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=CA30 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l74 lab=x}
C {lab_pin.sym} 1800 30 0 0 {name=l75 lab=na3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=CB30 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l76 lab=y}
C {lab_pin.sym} 1800 430 0 0 {name=l77 lab=sb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 0 0 0 {name=CA31 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 0 {name=l78 lab=x}
C {lab_pin.sym} 1840 30 0 0 {name=l79 lab=na3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1840 400 0 0 {name=CB31 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1840 370 0 0 {name=l80 lab=y}
C {lab_pin.sym} 1840 430 0 0 {name=l81 lab=sb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 0 0 0 {name=CA32 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 0 {name=l82 lab=x}
C {lab_pin.sym} 1880 30 0 0 {name=l83 lab=na3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 400 0 0 {name=CB32 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1880 370 0 0 {name=l84 lab=y}
C {lab_pin.sym} 1880 430 0 0 {name=l85 lab=sb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 0 0 0 {name=CA33 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l86 lab=x}
C {lab_pin.sym} 1920 30 0 0 {name=l87 lab=na3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 400 0 0 {name=CB33 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l88 lab=y}
C {lab_pin.sym} 1920 430 0 0 {name=l89 lab=sb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 0 0 0 {name=CA34 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 -30 0 0 {name=l90 lab=x}
C {lab_pin.sym} 1960 30 0 0 {name=l91 lab=na3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 400 0 0 {name=CB34 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1960 370 0 0 {name=l92 lab=y}
C {lab_pin.sym} 1960 430 0 0 {name=l93 lab=sb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CA35 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l94 lab=x}
C {lab_pin.sym} 2000 30 0 0 {name=l95 lab=na3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=CB35 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l96 lab=y}
C {lab_pin.sym} 2000 430 0 0 {name=l97 lab=sb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 0 0 0 {name=CA36 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2040 -30 0 0 {name=l98 lab=x}
C {lab_pin.sym} 2040 30 0 0 {name=l99 lab=na3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2040 400 0 0 {name=CB36 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2040 370 0 0 {name=l100 lab=y}
C {lab_pin.sym} 2040 430 0 0 {name=l101 lab=sb3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 0 0 0 {name=CA37 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l102 lab=x}
C {lab_pin.sym} 2080 30 0 0 {name=l103 lab=na3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 400 0 0 {name=CB37 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2080 370 0 0 {name=l104 lab=y}
C {lab_pin.sym} 2080 430 0 0 {name=l105 lab=sb3}
C {sky130_fd_pr/res_high_po.sym} 1800 120 0 0 {name=RU30 W=5.73 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 90 0 0 {name=l106 lab=na3}
C {lab_pin.sym} 1800 150 0 0 {name=l107 lab=sa3}
C {lab_pin.sym} 1780 120 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1840 120 0 0 {name=RU31 W=5.73 L=2.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1840 90 0 0 {name=l109 lab=na3}
C {lab_pin.sym} 1840 150 0 0 {name=l110 lab=sa3}
C {lab_pin.sym} 1820 120 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=M3 L=0.15 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 230 0 0 {name=l112 lab=sa3}
C {lab_pin.sym} 1780 260 0 0 {name=l113 lab=trim3}
C {lab_pin.sym} 1820 290 0 0 {name=l114 lab=sb3}
C {lab_pin.sym} 1820 260 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1950 260 0 0 {name=RA3 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1950 230 0 0 {name=l116 lab=sa3}
C {lab_pin.sym} 1950 290 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1930 260 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2050 260 0 0 {name=RB3 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2050 230 0 0 {name=l119 lab=sb3}
C {lab_pin.sym} 2050 290 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 2030 260 0 0 {name=l121 lab=vss}
T {8 plates a side, switch 24 um} 1800 480 0 0 0.25 0.25 {}
T {Each unit is 7.7 um MIM plates in series with its resistor and switch,
so every unit has the same RC. The branch resistance then rises with the code
as the exact null needs, 2 R_coil sqrt(1 - C2/C1).} 300 -120 0 0 0.25 0.25 {}
T {unit resistors share L = 2.1 um, so the RC holds across the res corners} 300 -60 0 0 0.25 0.25 {}
T {about 10 kohm: hold the switch at vss
and load the branch by under 1%} 450 320 0 0 0.25 0.25 {}
