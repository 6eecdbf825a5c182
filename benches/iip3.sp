* iip3: two tones at 2.000 and 2.050 GHz, two levels
.include ../spice/chipnotchmixer.spice
.include fixture.spice
.include lo.spice

.include two_tones.spice

.options reltol=1e-4 method=gear
.save v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)

.control
* run each level, echo the level that the sources took, and keep one raw file a run
let run = 0
foreach level -32 -27
  let run = run + 1
  alterparam ptone = $level
  reset
  tran 4p 32n 0 4p
  let lower = @vrfp[sin]
  let upper = @vrfp2[sin]
  let tone_lower_dbm = 10*log10(lower[1]^2/200/1e-3)
  let tone_upper_dbm = 10*log10(upper[1]^2/200/1e-3)
  echo "tone_lower_dbm_$&run = $&tone_lower_dbm"
  echo "tone_upper_dbm_$&run = $&tone_upper_dbm"
  write iip3_{$&run}.raw v(rf_p) v(rf_n) v(if_p) v(if_n) v(xdut.b_p) v(xdut.b_n) v(xdut.gate_p) v(xdut.gate_n)
end
.endc
.end
