* Trim codes in the decimal form of an earlier project version, which every reader must refuse
.param code_tt = 5
.param code_ss = 1011
.param code_ff = 2
