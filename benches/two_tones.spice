* Tones at 2.000 and 2.050 GHz, each ptone dBm available from the 100 ohm differential source
* A deck steps the level with alterparam ptone.
.param ptone = -32
.param atone = {sqrt(200*1e-3*pow(10, ptone/10))}
vrfp tone_p 0 dc 0 sin(0 {atone} 2.000e9)
vrfn tone_n 0 dc 0 sin(0 {-atone} 2.000e9)
vrfp2 rfsrc_p tone_p dc 0 sin(0 {atone} 2.050e9)
vrfn2 rfsrc_n tone_n dc 0 sin(0 {-atone} 2.050e9)
