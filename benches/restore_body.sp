* Maplead restore_body: test-mode exit with the body driven by RLD
* ------------------------------------------------------------------------------
* restore_body.sp : test-mode exit with the body model and mains
* ------------------------------------------------------------------------------
* In test mode RLD follows VCM, so the body must be near VCM when TEST falls
* and the gain back 20 ms after FR, as with electrodes held by sources.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8

* supplies, ramped
vdd  vdd 0 pwl(0 0 100u {vdd})
vio  vio 0 pwl(0 0 100u {vdd})

* body with the right-leg drive in use, mains on, 1 mVpp ECG from the start
xb   ep en rld 0 body rs=1meg cbody=200p imains=0.2u asig=1m fsig=100 hcp=0.15 hcn=-0.15
vtp  tp 0 0.9
vtn  tn 0 0.9

* pins: reset to 0.5 ms, test mode to 26 ms, FR after each change of TEST
vrst rstn 0 pwl(0 0 0.5m 0 0.501m {vdd})
vtst tst  0 pwl(0 0 0.5m 0 0.501m {vdd} 26m {vdd} 26.001m 0)
vfr  fr   0 pwl(0 {vdd} 2.5m {vdd} 2.501m 0 26m 0 26.001m {vdd} 28.5m {vdd} 28.501m 0)
vs1  s1   0 0
vs0  s0   0 0

xf   ep en tp tn tst fr s1 s0 rstn outp outn atbp atbn 0 vio rld lod vdd vio 0 fixture

.control
set num_threads=1
save v(outp) v(outn) v(ep) v(en) v(rld) v(xf.xd.vcm)
tran 10u 68.5m 0 20u

* electrode mean against VCM over the last mains period of test mode
let mean_electrode = (v(ep) + v(en))/2 - v(xf.xd.vcm)
meas tran exit_offset avg mean_electrode from=6m to=26m
let exit_offset_mv = exit_offset*1e3
print exit_offset_mv

* 100 Hz gain over the two periods from 20 ms after FR
linearize v(outp) v(outn) v(ep) v(en)
let window = (time ge 48.5m) * (time lt 68.5m)
let sine   = sin(2*pi*100*time)
let cosine = cos(2*pi*100*time)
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
