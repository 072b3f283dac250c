* Maplead rld_pm: right-leg drive loop gain and phase margin
* ------------------------------------------------------------------------------
* rld_pm.sp : RLD loop opened at the pin, four body cases
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8
.param rs=1meg cbody=400p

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
xb   ep en body 0 body rs={rs} cbody={cbody}

* The loop is opened at the pin. The drive's output impedance (about 40 kOhm
* at tt) is a tenth of the 441 kOhm load of the smallest series resistor and
* its electrode, so a voltage injection alone overstates the margin by up to
* 6 degrees there. The deck therefore injects a voltage and then a current at
* the same point and combines them (Middlebrook's method, in Tian's form).
.param vac=1 iac=0
vinj rld body dc 0 ac {vac}
iinj 0    body dc 0 ac {iac}

.control
set num_threads=1
save v(rld) v(body) i(vinj) v(xf.xd.vcm)
set wr_singlescale
set wr_vecnames

* four body cases: series resistor and body capacitance
let cases_rs = vector(4)
let cases_cb = vector(4)
let cases_rs[0] = 1e6
let cases_rs[1] = 1e6
let cases_rs[2] = 390e3
let cases_rs[3] = 390e3
let cases_cb[0] = 400e-12
let cases_cb[1] = 100e-12
let cases_cb[2] = 400e-12
let cases_cb[3] = 100e-12
let pm_all = vector(4)
let pmv_all = vector(4)
let g50_all = vector(4)
let fc_all = vector(4)
let failures = 0
let index = 0
while index < 4
  let rs_value = cases_rs[index]
  let cb_value = cases_cb[index]
  alterparam rs = $&rs_value
  alterparam cbody = $&cb_value
  reset
  op
  let vcm_v = v(xf.xd.vcm)
  print vcm_v
  alterparam vac = 1
  alterparam iac = 0
  reset
  ac dec 40 1 1meg
  let voltage_loop = -v(rld)/v(body)
  set voltage_plot = "$curplot"
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 40 1 1meg
  let current_loop = -i(vinj)/(i(vinj) + 1)
  let tv = {$voltage_plot}.voltage_loop
  let loop = (tv*current_loop - 1)/(tv + current_loop + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let tv_db = db(tv)
  let tv_deg = 180/pi*cph(tv)
  * preset to impossible values, since a failed meas keeps the last case's
  let fv_hz = -1
  let phase_v_deg = 999
  let fc_hz = -1
  let phase_deg = 999
  let g50_db = -999
  meas ac fv_hz when tv_db=0 fall=last
  meas ac phase_v_deg find tv_deg at=fv_hz
  let pmv_all[index] = 180 + phase_v_deg
  meas ac fc_hz when loop_db=0 fall=last
  meas ac phase_deg find loop_deg at=fc_hz
  meas ac g50_db find loop_db at=50
  if fv_hz < 0 | phase_v_deg > 180 | fc_hz < 0 | phase_deg > 180 | g50_db < -900
    let failures = failures + 1
  end
  let pm_all[index] = 180 + phase_deg
  let g50_all[index] = g50_db
  let fc_all[index] = fc_hz
  let case = index + 1
  set casename = "$&case"
  wrdata rld_loop_{$casename}.txt loop_db loop_deg
  let index = index + 1
end

* 1: 1 MOhm 400 pF, 2: 1 MOhm 100 pF, 3: 390 kOhm 400 pF, 4: 390 kOhm 100 pF
let pm_1 = pm_all[0]
let pm_2 = pm_all[1]
let pm_3 = pm_all[2]
let pm_4 = pm_all[3]
let fc_1_hz = fc_all[0]
let fc_2_hz = fc_all[1]
let fc_3_hz = fc_all[2]
let fc_4_hz = fc_all[3]
let gain50_1_db = g50_all[0]
let gain50_2_db = g50_all[1]
let gain50_3_db = g50_all[2]
let gain50_4_db = g50_all[3]
print pm_1 pm_2 pm_3 pm_4
print fc_1_hz fc_2_hz fc_3_hz fc_4_hz
print gain50_1_db gain50_2_db gain50_3_db gain50_4_db
if failures > 0
  echo "a crossing or the 50 Hz gain was not found in $&failures body cases"
  echo "pm_deg = failed"
  echo "gain50_db = failed"
else
  let pm_voltage_deg = vecmin(pmv_all)
  let pm_deg = vecmin(pm_all)
  let gain50_db = vecmin(g50_all)
  print pm_voltage_deg pm_deg gain50_db
end
.endc
.end
