* Maplead restore: gain back after leaving test mode, offset stored at release
* ------------------------------------------------------------------------------
* restore.sp : test-mode exit with fast restore, three electrode cases
* ------------------------------------------------------------------------------
* Every case leaves test mode at 6 ms, asserts FR for 2.5 ms and reads the
* 100 Hz gain from 20 ms after FR rises. Cases 1 and 2 put the electrodes at
* 0.3 V and at 1.5 V with a 300 mV offset under a 1 mVpp tone. Case 3 carries
* a 10 mVpp tone whose peak falls on the release, and writes the output for
* the THD code, which reads it from 20 ms after FR, 0.2 s after the release
* and once the ramp is over.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8
.param ep_dc=0.6 en_dc=0.3 amplitude=0.25m phase=0 release=8.5m

* supplies, ramped
vdd  vdd 0 pwl(0 0 100u {vdd})
vio  vio 0 pwl(0 0 100u {vdd})

* electrodes, 100 Hz from t = 0
vep  ep 0 sin({ep_dc}  {amplitude} 100 0 0 {phase})
ven  en 0 sin({en_dc} {-amplitude} 100 0 0 {phase})
vtp  tp 0 0.9
vtn  tn 0 0.9

* pins: reset to 2.5 ms, test mode to 6 ms, FR after each change of TEST
vrst rstn 0 pwl(0 0 2.5m 0 2.501m {vdd})
vtst tst  0 pwl(0 0 2.5m 0 2.501m {vdd} 6m {vdd} 6.001m 0)
vfr  fr   0 pwl(0 0 2.5m 0 2.501m {vdd} 5m {vdd} 5.001m 0 6m 0 6.001m {vdd} {release} {vdd} {release + 1u} 0)
vs1  s1   0 0
vs0  s0   0 0

* Electrodes held by sources are a body that the user biases, so RLD_EN is 0
* and the electrodes may sit anywhere in 0.3 V to 1.5 V.
xf   ep en tp tn tst fr s1 s0 rstn outp outn atbp atbn 0 0   rld lod vdd vio 0 fixture

.control
set num_threads=1
save v(outp) v(outn) v(ep) v(en) v(xf.xd.vcm) v(xf.xd.restore_gate)

* case 1, electrodes at 0.3 V and 0.6 V
tran 10u 46m 0 20u
linearize v(outp) v(outn) v(ep) v(en)
let window = (time ge 26m) * (time lt 46m)
let sine   = sin(2*pi*100*time)
let cosine = cos(2*pi*100*time)
let vout   = v(outp) - v(outn)
let vin    = v(ep) - v(en)
let vout   = vout - mean(vout*window)/mean(window)
let vin    = vin - mean(vin*window)/mean(window)
let gain_db = 10*log10((mean(vout*sine*window)^2 + mean(vout*cosine*window)^2)/(mean(vin*sine*window)^2 + mean(vin*cosine*window)^2))
print gain_db

* case 2, electrodes at 1.2 V and 1.5 V
alterparam ep_dc=1.5
alterparam en_dc=1.2
reset
tran 10u 46m 0 20u
meas tran vcm_v avg v(xf.xd.vcm) from=40m to=46m
linearize v(outp) v(outn) v(ep) v(en)
let window = (time ge 26m) * (time lt 46m)
let sine   = sin(2*pi*100*time)
let cosine = cos(2*pi*100*time)
let vout   = v(outp) - v(outn)
let vin    = v(ep) - v(en)
let vout   = vout - mean(vout*window)/mean(window)
let vin    = vin - mean(vin*window)/mean(window)
let gain_db = 10*log10((mean(vout*sine*window)^2 + mean(vout*cosine*window)^2)/(mean(vin*sine*window)^2 + mean(vin*cosine*window)^2))
print gain_db

* case 3, 10 mVpp, FR released at the tone's peak
* The run lasts until the restore switch gate has reached VDD at ss_cold. The
* step of the gate after release is decided within a few us, so the maximum
* time step is 5 us throughout.
alterparam ep_dc=0.9
alterparam en_dc=0.9
alterparam amplitude=2.5m
alterparam phase=144
reset
tran 5u 600m 0 5u
let vout = v(outp) - v(outn)
meas tran vout_max max vout from=580m to=600m
meas tran vout_min min vout from=580m to=600m
meas tran gate_v find v(xf.xd.restore_gate) at=580m
linearize v(outp) v(outn) v(ep) v(en)
let window = (time ge 26m) * (time lt 46m)
let sine   = sin(2*pi*100*time)
let cosine = cos(2*pi*100*time)
let vout   = v(outp) - v(outn)
let vin    = v(ep) - v(en)
let vout   = vout - mean(vout*window)/mean(window)
let vin    = vin - mean(vin*window)/mean(window)
let full_gain_db = 10*log10((mean(vout*sine*window)^2 + mean(vout*cosine*window)^2)/(mean(vin*sine*window)^2 + mean(vin*cosine*window)^2))
print full_gain_db
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.txt vout
.endc
.end
