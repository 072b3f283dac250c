* Maplead rld_dc: mean electrode DC with the right-leg drive in use
* ------------------------------------------------------------------------------
* rld_dc.sp : half-cell cases, mean electrode against VCM, cell supply current
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8
.param hcp=0.15 hcn=0.05 hcr=0 rlden=1

* supplies and pins
vdd  vdd  0 {vdd}
vio  vio  0 {vdd}
vrst rstn 0 {vdd}
vtst tst  0 0
vfr  fr   0 0
vs1  s1   0 0
vs0  s0   0 0
vren rlden 0 {rlden*vdd}
vtp  tp   0 0.9
vtn  tn   0 0.9

xf   ep en tp tn tst fr s1 s0 rstn outp outn atbp atbn 0 rlden rld lod vdd vio 0 fixture
xb   ep en rld 0 body rs=1meg hcp={hcp} hcn={hcn} hcr={hcr}

.control
set num_threads=1
save v(ep) v(en) v(rld) i(vdd) v(xf.xd.vcm)
let electrode_all = vector(3)

* case 1: electrodes 100 mV apart, mean half-cell +100 mV
tran 10u 10m
meas tran vcm_v avg v(xf.xd.vcm) from=8m to=10m
let electrode = (v(ep) + v(en))/2 - v(xf.xd.vcm)
meas tran error_1 avg electrode from=8m to=10m
meas tran idd_on avg i(vdd) from=8m to=10m
set error_1 = "$&error_1"
set idd_on = "$&idd_on"

* case 2: 200 mV apart, mean -50 mV, right leg +100 mV
alterparam hcp=-0.15
alterparam hcn=0.05
alterparam hcr=0.1
reset
tran 10u 10m
let electrode = (v(ep) + v(en))/2 - v(xf.xd.vcm)
meas tran error_2 avg electrode from=8m to=10m
set error_2 = "$&error_2"

* case 3: 300 mV apart, mean zero, right leg -150 mV
alterparam hcp=0.15
alterparam hcn=-0.15
alterparam hcr=-0.15
reset
tran 10u 10m
let electrode = (v(ep) + v(en))/2 - v(xf.xd.vcm)
meas tran error_3 avg electrode from=8m to=10m
set error_3 = "$&error_3"

* RLD_EN low for the supply current of the modes
alterparam rlden=0
reset
tran 10u 10m
meas tran idd_off avg i(vdd) from=8m to=10m

let error_1_mv = 1000*$error_1
let error_2_mv = 1000*$error_2
let error_3_mv = 1000*$error_3
print error_1_mv error_2_mv error_3_mv
let error_all = vector(3)
let error_all[0] = abs(error_1_mv)
let error_all[1] = abs(error_2_mv)
let error_all[2] = abs(error_3_mv)
let error_mv = vecmax(error_all)
print error_mv

* RLD_EN also switches the leads-off currents, whose share is included here
let idd_modes_ua = ($idd_on - idd_off)*(-1e6)
print idd_modes_ua
.endc
.end
