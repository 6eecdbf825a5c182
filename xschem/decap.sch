v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Supply decoupling} 0 -200 0 0 0.35 0.35 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vdd_if}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CDV1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 130 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CDV2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 200 130 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 100 0 0 {name=CDV3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 70 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 400 130 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CDV4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 600 130 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CDI1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l9 lab=vdd_if}
C {lab_pin.sym} 0 430 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CDI2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l11 lab=vdd_if}
C {lab_pin.sym} 200 430 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 400 0 0 {name=CDI3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l13 lab=vdd_if}
C {lab_pin.sym} 400 430 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=CDI4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l15 lab=vdd_if}
C {lab_pin.sym} 600 430 0 0 {name=l16 lab=vss}
T {Four 30 um MIMs, 7.2 pF, hold the 3.5 GHz ripple of the bleeders
and the bias, 0.2 mA peak, to about 1 mV} 0 30 0 0 0.25 0.25 {}
T {Four 30 um MIMs, 7.2 pF, hold the 3.5 GHz ripple of the loads,
0.34 mA peak, to about 2 mV} 0 330 0 0 0.25 0.25 {}
