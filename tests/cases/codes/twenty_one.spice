* A code of 21, which is no 4-bit code in either form
.param code_tt = 0101
.param code_ss = 21
.param code_ff = 0010
