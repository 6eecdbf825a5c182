* Trim codes in the written form, as make trim writes them
.param code_tt = 0101
.param code_ss = 1011
.param code_ff = 0010
