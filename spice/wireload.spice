* Estimated wire loads of the core
* Each value is the routing of one net as planned, before the core is drawn.
.subckt wireload a_p a_n m_p m_n b_p b_n gate_p gate_n if_p if_n vss
* transconductor drain to coil pad and bank
cwap a_p vss 40f
cwan a_n vss 40f
* notch midpoint: C2's top plate and a short strap
cwmp m_p vss 5f
cwmn m_n vss 5f
* quad input, coil pad, bank and bleeder
cwbp b_p vss 40f
cwbn b_n vss 40f
* LO gate lines
cwgp gate_p vss 20f
cwgn gate_n vss 20f
* IF outputs to the pins
cwip if_p vss 30f
cwin if_n vss 30f
.ends wireload
