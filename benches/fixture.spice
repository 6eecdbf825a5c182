* Bench fixture around the macro
* The deck sets vdd, trim_set, the RF sources and the LO sources.

.include harness.spice

* macro
xdut rf_p rf_n lo_p lo_n if_p if_n trim0 trim1 trim2 trim3 iref vdd vdd_if 0 chipnotchmixer
