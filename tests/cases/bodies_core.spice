* chipnotchmixer_core, extracted by Magic
* A cut-down core with four kit metal resistors whose bodies float as Magic leaves them:
* RM (m_p to tp, body 13 fF to vss and 2 fF to R1's body), R1 (a_p to x, body 4 fF to vss),
* RRP (rp to vss) and RRN (rn to vss), whose bodies both reach vss alike and differ only in
* their 0.4 fF to the C2 top plate of their own side.
.subckt chipnotchmixer_core a_p m_p b_p vss
R1 a_p xbankp_x sky130_fd_pr__res_generic_m4 w=2 l=50
R2 m_p xnotch_tp sky130_fd_pr__res_generic_m5 w=10 l=91
R3 xnotch_rp vss sky130_fd_pr__res_generic_m3 w=23.2 l=1
R4 vss xnotch_rn sky130_fd_pr__res_generic_m3 w=23.2 l=1
X5 xnotch_tp xnotch_rp sky130_fd_pr__cap_mim_m3_1 l=23.2 w=23.2
X6 xnotch_tn xnotch_rn sky130_fd_pr__cap_mim_m3_1 l=23.2 w=23.2
X7 xbankp_x b_p sky130_fd_pr__cap_mim_m3_1 l=22.62 w=22.62
Cw0 a_p vss 5e-15
Cw1 net_10_0_5_0_m4 net_20_0_5_0_m5 2e-15
Cw2 net_10_0_5_0_m4 vss 4e-15
Cw3 net_10_0_5_0_m4 a_p 1.5e-16
Cw4 net_20_0_5_0_m5 vss 1.3e-14
Cw5 net_20_0_5_0_m5 xnotch_tp 3e-16
Cw6 net_30_0_0_5_m3 vss 2e-15
Cw7 net_30_0_0_5_m3 xnotch_tp 4e-16
Cw8 net_30_0_n1_5_m3 vss 2e-15
Cw9 net_30_0_n1_5_m3 xnotch_tn 4e-16
Rfloat0 net_10_0_5_0_m4 0 1e15
Rfloat1 net_20_0_5_0_m5 0 1e15
Rfloat2 net_30_0_0_5_m3 0 1e15
Rfloat3 net_30_0_n1_5_m3 0 1e15
.ends
