* Maplead wake_gain: 100 Hz gain 10 ms after SDN falls
* ------------------------------------------------------------------------------
* wake_gain.sp : wake from shutdown with fast restore
* ------------------------------------------------------------------------------
* Reset is released with SDN already high, so the front end powers up into
* shutdown after the short run of the bias that reset forces.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8

* supplies, ramped
vdd  vdd 0 pwl(0 0 100u {vdd})
vio  vio 0 pwl(0 0 100u {vdd})

* body with RLD in use, 1 mVpp ECG from t = 0; the body floats in shutdown
* and RLD brings it back after the wake. Mains is left off, because nothing
* holds the body in shutdown, and 0.2 uA rms into 200 pF would swing the
* electrodes past the rails onto the input junctions.
xb   ep en rld 0 body rs=1meg cbody=200p asig=1m fsig=100
vtp  tp 0 0.9
vtn  tn 0 0.9

* pins: reset to 0.15 ms, shutdown to the wake at 3 ms, FR for 2 ms after it
vrst rstn 0 pwl(0 0 150u 0 151u {vdd})
vsdn sdn  0 pwl(0 {vdd} 3m {vdd} 3.001m 0)
vfr  fr   0 pwl(0 0 2.9m 0 2.901m {vdd} 5m {vdd} 5.001m 0)
vtst tst  0 0
vs1  s1   0 0
vs0  s0   0 0

xf   ep en tp tn tst fr s1 s0 rstn outp outn atbp atbn sdn vio rld lod vdd vio 0 fixture

.control
set num_threads=1
save v(outp) v(outn) v(ep) v(en) i(vdd) v(xf.xd.vcm)
let woke = 0
tran 10u 33m 0 10u

* shutdown reached before the wake, bias back after it
meas tran vcm_sdn_v avg v(xf.xd.vcm) from=2.5m to=3m
meas tran vcm_v avg v(xf.xd.vcm) from=13m to=33m
meas tran idd_sdn avg i(vdd) from=2.5m to=3m
meas tran idd avg i(vdd) from=13m to=33m
let idd_sdn_na = -idd_sdn * 1e9
let idd_ua = -idd * 1e6
echo "before the wake: VCM $&vcm_sdn_v V, IDD $&idd_sdn_na nA; after it: VCM $&vcm_v V, IDD $&idd_ua uA"
if vcm_sdn_v < 0.1 & vcm_v > 0.55
  let woke = 1
end

* VCM within 2% of its final value after the wake
let vcm_error = abs(v(xf.xd.vcm) - vcm_v) - 0.02 * vcm_v
meas tran vcm_settled WHEN vcm_error=0 CROSS=LAST
let vcm_wake_us = (vcm_settled - 3m) * 1e6
echo "vcm_wake_us = $&vcm_wake_us"

* gain over the two periods from 10 ms after the wake
linearize v(outp) v(outn) v(ep) v(en)
let window = (time ge 13m) * (time lt 33m)
let sine   = sin(2*pi*100*time)
let cosine = cos(2*pi*100*time)
let vout   = v(outp) - v(outn)
let vin    = v(ep) - v(en)
let vout   = vout - mean(vout*window)/mean(window)
let vin    = vin - mean(vin*window)/mean(window)
let gain   = 10*log10((mean(vout*sine*window)^2 + mean(vout*cosine*window)^2)/(mean(vin*sine*window)^2 + mean(vin*cosine*window)^2))

if woke > 0
  echo "gain_db = $&gain"
else
  echo "the front end was not in shutdown before the wake, or its bias did not start after it"
  echo "gain_db = failed"
end
.endc
.end
