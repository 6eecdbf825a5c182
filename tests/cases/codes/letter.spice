* A code with the letter O typed for a zero
.param code_tt = 0101
.param code_ss = 1O11
.param code_ff = 0010
