* chipnotchmixer core

.subckt chipnotchmixer_core g_p g_n s_p s_n a_p a_n m_p m_n b_p b_n if_p if_n lo_p lo_n
+ gate_p gate_n trim0 trim1 trim2 trim3 iref vdd vdd_if vss
xgm g_p g_n s_p s_n a_p a_n vg vss transconductor
xnotch m_p m_n vss notch
xbankp a_p b_p trim0 trim1 trim2 trim3 vss c1_bank
xbankn a_n b_n trim0 trim1 trim2 trim3 vss c1_bank
xquad b_p b_n gate_p gate_n if_p if_n vbleed vdd vdd_if vss quad
xbias iref lo_p lo_n gate_p gate_n vg vbleed vdd vss bias
xdecap vdd vdd_if vss decap

.ends chipnotchmixer_core
