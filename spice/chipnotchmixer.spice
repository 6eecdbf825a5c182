* chipnotchmixer macro
.include coil.spice
.include core.spice

.subckt chipnotchmixer rf_p rf_n lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 iref vdd vdd_if vss
xcore g_p g_n s_p s_n a_p a_n m_p m_n b_p b_n if_p if_n lo_p lo_n
+ gate_p gate_n trim0 trim1 trim2 trim3 iref vdd vdd_if vss chipnotchmixer_core

* input match
xlgp rf_p g_p coil l=10.6n
xlgn rf_n g_n coil l=10.6n
xlsp s_p vss coil l=1.08n
xlsn s_n vss coil l=1.08n

* notch coils
xl1p a_p m_p coil l=14n
xl2p m_p b_p coil l=14n
xl1n a_n m_n coil l=14n
xl2n m_n b_n coil l=14n
.ends chipnotchmixer
