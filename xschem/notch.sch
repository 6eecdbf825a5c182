v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C2, one a side at the notch midpoint} 0 -120 0 0 0.35 0.35 {}
T {1.10 pF with about 50 fF of wiring at M, for 14 nH coils,
so C1 near 1.15 C2 puts the balanced null on 1.475 GHz at tt} 0 -90 0 0 0.25 0.25 {}
T {one 23.3 um square a side, top plate on M} 0 120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C2P1 model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2N1 model=cap_mim_m3_1 W=23.3 L=23.3 MF=1 spiceprefix=X}
C {iopin.sym} -150 -200 0 0 {name=p1 lab=m_p}
C {iopin.sym} -150 -170 0 0 {name=p2 lab=m_n}
C {iopin.sym} -150 -140 0 0 {name=p3 lab=vss}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=m_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=m_n}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vss}
