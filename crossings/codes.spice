* Trim codes of the crossings
* Written by make crossings (crossings/crossings.py); run it again rather than editing this file.
* Each code is four binary digits, trim3 first.
.param code_ss_cold_typrc = 0110
.param code_ss_hot_typrc = 0110
.param code_ff_hot_1v62 = 0011
.param code_ss_hot_lowrc = 0011
.param code_ff_hot_highrc = 1100
