* Trim codes of the three trim twins
* Written by make trim (benches/trim.py); run it again rather than editing this file.
* Each code is four binary digits, trim3 first.
.param code_tt = 0110
.param code_ss = 1101
.param code_ff = 0011
