* sparam: input reflection with the LO stopped
.include ../spice/chipnotchmixer.spice
.include fixture.spice

vlop losrc_p 0 dc 0
vlon losrc_n 0 dc 0
vrfp rfsrc_p 0 dc 0 ac 1
vrfn rfsrc_n 0 dc 0 ac 1 180

.control
ac dec 100 1e8 1e10
write sparam.raw v(rf_p) v(rf_n)
.endc
.end
