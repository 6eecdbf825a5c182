* RF tone at -30 dBm available from the 100 ohm differential source
* A deck moves the tone with alterparam frf.
.param prf = -30
.param arf = {sqrt(200*1e-3*pow(10, prf/10))}
.param frf = 2.025e9
vrfp rfsrc_p 0 dc 0 sin(0 {arf} {frf})
vrfn rfsrc_n 0 dc 0 sin(0 {-arf} {frf})
