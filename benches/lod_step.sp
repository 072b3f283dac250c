* Maplead lod_step: input DC step from a 200 kOhm rise of one electrode
* ------------------------------------------------------------------------------
* lod_step.sp : operating points with each electrode at 51k and 251k
* ------------------------------------------------------------------------------
* The step is the change of INP - INN at the pins, which the AC coupling
* passes only at its lower corner.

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
vtp  tp   0 0.9
vtn  tn   0 0.9

xf   ep en tp tn tst fr s1 s0 rstn outp outn atbp atbn 0 vio rld lod vdd vio 0 fixture

* body driven by RLD
xb   bep ben rld 0 body rs=1meg

* added electrode resistance, 1 Ohm or 200 kOhm
rsp  bep ep 1
rsn  ben en 1

.control
set num_threads=1
save v(xf.inp) v(xf.inn) v(ep) v(bep) v(en) v(ben) v(xf.xd.vcm)
let failures = 0
let base = 0
let step_p = 0
let step_n = 0

* base
op
let vcm_v = v(xf.xd.vcm)
let base = v(xf.inp) - v(xf.inn)
let current_p_na = (v(ep) - v(bep)) * 1e9
let current_n_na = (v(ben) - v(en)) * 1e9
print vcm_v current_p_na current_n_na
if vcm_v < 0.55
  let failures = failures + 1
end

* INP electrode up by 200 kOhm
alter rsp = 200001
op
let drop = v(ep) - v(bep)
let step_p = 1000 * (v(xf.inp) - v(xf.inn) - base)
print step_p
if v(xf.xd.vcm) < 0.55 | drop < 1e-4
  echo "lod_step: the INP case did not run"
  let failures = failures + 1
end

* INN electrode up by 200 kOhm
alter rsp = 1
alter rsn = 200001
op
let drop = v(ben) - v(en)
let step_n = 1000 * (v(xf.inp) - v(xf.inn) - base)
print step_n
if v(xf.xd.vcm) < 0.55 | drop < 1e-4
  echo "lod_step: the INN case did not run"
  let failures = failures + 1
end

if failures > 0
  echo "step_mv = failed"
else
  let step_mv = max(abs(step_p), abs(step_n))
  echo "step_mv = $&step_mv"
end
.endc
.end
