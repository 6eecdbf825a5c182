* Trim codes of the three trim twins
* Written by make trim (benches/trim.py); edit by running it again.
.param code_tt = 5
.param code_ss = 11
.param code_ff = 2
