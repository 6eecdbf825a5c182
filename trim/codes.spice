* Trim codes of the three trim twins
* Written by make trim (benches/trim.py); edit by running it again.
.param code_tt = 4
.param code_ss = 9
.param code_ff = 2
