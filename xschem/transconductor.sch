v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Match coils outside the core: Lg 10.6 nH, Ls 1.08 nH} -520 300 0 0 0.3 0.3 {}
T {168 um, L 0.18, 3.5 mA a side. The longer channel
holds the current when A moves with the LO swing} -170 60 0 0 0.25 0.25 {}
T {DC block, 1.8 pF, small loss at 2 GHz} -520 -60 0 0 0.25 0.25 {}
T {10 kohm from vg. It adds under 2 ohm to the input's real
part at 2 GHz and still damps the input near 0.5 GHz, where
20 kohm leaves too little margin. Gate time constant near
25 ns, which the benches' operating point absorbs.} -520 -350 0 0 0.25 0.25 {}
T {Cex 0.46 pF. With a large Rb, Cgd against the inductive
load at A below the notch's resonance pulls the input
resistance negative near 0.5 GHz, so Cex is large and Lg
small enough to keep it positive. Sets Q_in with Lg.} -520 180 0 0 0.25 0.25 {}
N -370 0 -340 0 {lab=gate_p}
N -340 0 -300 0 {lab=gate_p}
N -300 0 -260 0 {lab=gate_p}
N -260 0 -220 0 {lab=gate_p}
N -300 -60 -300 0 {lab=gate_p}
N -260 0 -260 30 {lab=gate_p}
N -520 0 -430 0 {lab=g_p}
N -180 30 -180 90 {lab=s_p}
N -260 90 -180 90 {lab=s_p}
N -180 90 -180 160 {lab=s_p}
N -180 -180 -180 -30 {lab=a_p}
N -300 -150 -300 -120 {lab=vg}
N -180 0 -140 0 {lab=vss}
N -340 -90 -320 -90 {lab=vss}
N 340 0 370 0 {lab=gate_n}
N 300 0 340 0 {lab=gate_n}
N 260 0 300 0 {lab=gate_n}
N 220 0 260 0 {lab=gate_n}
N 300 -60 300 0 {lab=gate_n}
N 260 0 260 30 {lab=gate_n}
N 430 0 520 0 {lab=g_n}
N 180 30 180 90 {lab=s_n}
N 180 90 260 90 {lab=s_n}
N 180 90 180 160 {lab=s_n}
N 180 -180 180 -30 {lab=a_n}
N 300 -150 300 -120 {lab=vg}
N 140 0 180 0 {lab=vss}
N 320 -90 340 -90 {lab=vss}
N -40 -240 0 -240 {lab=vg}
N -40 200 0 200 {lab=vss}
C {devices/ipin.sym} -520 0 0 0 {name=pgp lab=g_p}
C {devices/ipin.sym} 520 0 0 1 {name=pgn lab=g_n}
C {devices/iopin.sym} -180 160 1 0 {name=psp lab=s_p}
C {devices/iopin.sym} 180 160 1 0 {name=psn lab=s_n}
C {devices/iopin.sym} -180 -180 3 0 {name=pap lab=a_p}
C {devices/iopin.sym} 180 -180 3 0 {name=pan lab=a_n}
C {devices/ipin.sym} -40 -240 0 0 {name=pvg lab=vg}
C {devices/iopin.sym} -40 200 0 1 {name=pvss lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MP
L=0.18
W=168
nf=28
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
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 0 1 0 {name=CdcP model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -300 -90 0 0 {name=RbP
W=0.35
L=9.3
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 60 0 0 {name=CexP model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -340 0 3 0 {name=lgp sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} -300 -150 1 0 {name=lvgp sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} -140 0 0 1 {name=lbmp sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -340 -90 0 0 {name=lbrp sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 1 {name=MN
L=0.18
W=168
nf=28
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 3 0 {name=CdcN model=cap_mim_m3_1 W=29.8 L=29.8 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 300 -90 0 1 {name=RbN
W=0.35
L=9.3
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 60 0 0 {name=CexN model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 0 3 1 {name=lgn sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 300 -150 1 0 {name=lvgn sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 140 0 0 0 {name=lbmn sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 -90 0 1 {name=lbrn sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -240 0 1 {name=lvg sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 0 200 0 1 {name=lvss sig_type=std_logic lab=vss}
