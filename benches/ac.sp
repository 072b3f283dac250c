* Maplead ac: midband gain, lower and upper corners
* ------------------------------------------------------------------------------
* ac.sp : small-signal response from 1 mHz, normal mode
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8

* supplies and pins
vdd  vdd  0 {vdd}
vio  vio  0 {vdd}
vrst rstn 0 {vdd}
vtst tst  0 0
vfr  fr   0 0
vs1  s1   0 0
vs0  s0   0 0

* electrodes, 1 V differential
vep  ep 0 dc 0.9 ac 0.5
ven  en 0 dc 0.9 ac 0.5 180
vtp  tp 0 0.9
vtn  tn 0 0.9

xf   ep en tp tn tst fr s1 s0 rstn outp outn atbp atbn 0 vio rld lod vdd vio 0 fixture

.control
set num_threads=1
save v(outp) v(outn) v(xf.xd.vcm)
op
let vcm_v = v(xf.xd.vcm)
print vcm_v

* Default gmin only adds conductance beside the pseudo-resistors, so its lower
* corner is the higher one. The comparison with gmin 1e-15 is kept out of the
* bench, because that operating point does not converge when cold.
ac dec 20 1m 100k
let response = db(v(outp) - v(outn))
meas ac gain_db find response at=100
let edge = gain_db - 3
meas ac f_high_hz when response=$&edge fall=last
if response[0] lt edge
  meas ac f_low_hz when response=$&edge rise=1
else
  echo "note: no lower corner above 1 mHz, 1 mHz printed as its bound"
  let f_low_hz = 1e-3
  print f_low_hz
end

* response curve for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata ac_curve.txt response

.endc
.end
