* pair capacitance test netlist, in the form Magic writes
* lo: 10 and 10.15 fF to vss (1.5% apart), 30 and 30.15 fF in all
* gate: 40 fF to vss on both sides, 60 fF and 72 fF in all (17% apart)
* a: 0.5 and 1.2 fF to vss (0.7 fF apart, inside the 1 fF floor)
* b, if, g, s: 5 fF to vss on both sides, the n side's split over a continuation line
.subckt chipnotchmixer_core g_p g_n s_p s_n a_p a_n m_p m_n b_p b_n if_p if_n lo_p lo_n
+ gate_p gate_n trim0 trim1 trim2 trim3 iref vdd vdd_if vss
X0 if_p gate_p b_p vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
Cw0 lo_p vss 1e-14
Cw1 lo_n vss 1.015e-14
Cw2 lo_p gate_p 2e-14
Cw3 lo_n gate_n 2e-14
Cw4 gate_p vss 4e-14
Cw5 gate_n vss 4e-14
Cw6 gate_n if_n 1.2e-14
Cw7 a_p vss 5e-16
Cw8 a_n vss 1.2e-15
Cw9 b_p vss 5f
Cw10 b_n
+ vss 5f
Cw11 if_p vss 5e-15
Cw12 if_n vss 5e-15
Cw13 g_p vss 5e-15
Cw14 g_n vss 5e-15
Cw15 s_p vss 5e-15
Cw16 s_n vss 5e-15
.ends
