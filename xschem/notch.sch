v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C2, one a side at the notch midpoint} 0 -200 0 0 0.35 0.35 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=m_p}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=m_n}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_generic_m5.sym} 0 0 0 0 {name=RMP W=10 L=69 model=res_generic_m5 mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=m_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=tp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C2P model=cap_mim_m3_1 W=23.2 L=23.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l3 lab=tp}
C {lab_pin.sym} 0 130 0 0 {name=l4 lab=rp}
C {sky130_fd_pr/res_generic_m3.sym} 0 200 0 0 {name=RRP W=23.2 L=1 model=res_generic_m3 mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l5 lab=rp}
C {lab_pin.sym} 0 230 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_generic_m5.sym} 400 0 0 0 {name=RMN W=10 L=69 model=res_generic_m5 mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l7 lab=m_n}
C {lab_pin.sym} 400 30 0 0 {name=l8 lab=tn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=C2N model=cap_mim_m3_1 W=23.2 L=23.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l9 lab=tn}
C {lab_pin.sym} 400 130 0 0 {name=l10 lab=rn}
C {sky130_fd_pr/res_generic_m3.sym} 400 200 0 0 {name=RRN W=23.2 L=1 model=res_generic_m3 mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l11 lab=rn}
C {lab_pin.sym} 400 230 0 0 {name=l12 lab=vss}
T {M strap, 69 um of M5 over a metal4 shield tied to the top
plate, 0.2 ohm. Plain M5 carries it on to the coil pin.} 60 -40 0 0 0.25 0.25 {}
T {23.2 um, sets the zero with the 14 nH coils and the
strap capacitance at M} 60 60 0 0 0.25 0.25 {}
T {C2 return to the strip between C2P and C2N, 23.2 um of M3.
Each 0.1 ohm in the return raises the balance resistance by
about 0.26 ohm} 60 170 0 0 0.25 0.25 {}
