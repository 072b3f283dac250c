* Maplead cmrr: rejection of electrode common mode at 50 Hz
* ------------------------------------------------------------------------------
* cmrr.sp : differential and common-mode gain at 50 Hz, one mismatch sample
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8
.param common=0

* supplies and pins
vdd  vdd  0 {vdd}
vio  vio  0 {vdd}
vrst rstn 0 {vdd}
vtst tst  0 0
vfr  fr   0 0
vs1  s1   0 0
vs0  s0   0 0

* electrodes: 1 V differential, or 1 V common mode
vep  ep 0 dc 0.9 ac {0.5 + 0.5*common}
ven  en 0 dc 0.9 ac {1.5*common - 0.5}
vtp  tp 0 0.9
vtn  tn 0 0.9

xf   ep en tp tn tst fr s1 s0 rstn outp outn atbp atbn 0 vio rld lod vdd vio 0 fixture

.control
set num_threads=1
save v(outp) v(outn)
ac lin 1 50 50
let dm_db = db(v(outp) - v(outn))
print dm_db
set differential = "$&dm_db"

alterparam common=1
reset
ac lin 1 50 50
let cm_db = db(v(outp) - v(outn))
print cm_db
let cmrr_db = $differential - cm_db
print cmrr_db
.endc
.end
