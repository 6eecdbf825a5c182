* Trim codes of the crossings
* Written by make crossings (crossings/crossings.py); edit by running it again.
.param code_ss_cold_typrc = 5
.param code_ss_hot_typrc = 5
.param code_ff_hot_1v62 = 2
.param code_ss_hot_lowrc = 2
.param code_ff_hot_highrc = 11
