* Maplead top: power-up, fast restore, 100 Hz gain and supply current
* ------------------------------------------------------------------------------
* top.sp : whole front end from power-up with its logic
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8

* supplies, ramped
vdd  vdd 0 pwl(0 0 100u {vdd})
vio  vio 0 pwl(0 0 100u {vdd})

* body with the right-leg drive in use, mains on, 1 mVpp ECG from 4 ms
xb   ep en rld 0 body rs=1meg cbody=200p imains=0.2u asig=1m fsig=100 tsig=4m
vtp  tp 0 0.9
vtn  tn 0 0.9

* pins: reset for 0.5 ms, fast restore until 2.5 ms, then normal mode with
* the modes on
vrst rstn 0 pwl(0 0 0.5m 0 0.501m {vdd})
vfr  fr   0 pwl(0 {vdd} 2.5m {vdd} 2.501m 0)
vtst tst  0 0
vs1  s1   0 0
vs0  s0   0 0

xf   ep en tp tn tst fr s1 s0 rstn outp outn atbp atbn 0 vio rld lod vdd vio 0 fixture

.control
set num_threads=1
save v(outp) v(outn) v(ep) v(en) i(vdd) v(xf.xd.vcm) v(xf.xd.cmc)
tran 10u 34m 0 20u

* start-up shown
meas tran vcm_v   avg v(xf.xd.vcm) from=12m to=14m
let vocm = (v(outp) + v(outn))/2
meas tran vocm_v  avg vocm from=12m to=14m
meas tran cmc_v   avg v(xf.xd.cmc) from=12m to=14m

* supply current over one mains period
meas tran idd     avg i(vdd) from=14m to=34m
let idd_ua = -idd*1e6
print idd_ua

* 100 Hz gain over the last two periods
linearize v(outp) v(outn) v(ep) v(en)
let window = (time ge 14m) * (time lt 34m)
let sine   = sin(2*pi*100*(time-4m))
let cosine = cos(2*pi*100*(time-4m))
let vout   = v(outp) - v(outn)
let vin    = v(ep) - v(en)
let vout   = vout - mean(vout*window)/mean(window)
let vin    = vin - mean(vin*window)/mean(window)
let out_s  = mean(vout*sine*window)/mean(window)
let out_c  = mean(vout*cosine*window)/mean(window)
let in_s   = mean(vin*sine*window)/mean(window)
let in_c   = mean(vin*cosine*window)/mean(window)
let gain_db = 10*log10((out_s^2 + out_c^2)/(in_s^2 + in_c^2))
print gain_db
.endc
.end
