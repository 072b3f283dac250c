* Maplead testmode: test-bus gain against normal gain at 100 Hz
* ------------------------------------------------------------------------------
* testmode.sp : normal gain at OUTP/OUTN, test gain at ATBP/ATBN
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8
.param testmode=0

* supplies and pins
vdd  vdd  0 {vdd}
vio  vio  0 {vdd}
vrst rstn 0 {vdd}
vtst tst  0 {vdd*testmode}
vfr  fr   0 0
vs1  s1   0 0
vs0  s0   0 {vdd*testmode}

* electrodes and tester, 1 V differential each
vep  ep 0 dc 0.9 ac {0.5*(1-testmode)}
ven  en 0 dc 0.9 ac {0.5*(1-testmode)} 180
vtp  tp 0 dc 0.9 ac {0.5*testmode}
vtn  tn 0 dc 0.9 ac {0.5*testmode} 180

xf   ep en tp tn tst fr s1 s0 rstn outp outn atbp atbn 0 vio rld lod vdd vio 0 fixture

.control
set num_threads=1
save v(outp) v(outn) v(atbp) v(atbn)

* normal mode, bus released
ac lin 1 100 100
let normal_db = db(v(outp) - v(outn))
print normal_db
set normal = "$&normal_db"

* test mode, outputs on the bus
alterparam testmode=1
reset
ac lin 1 100 100
let test_db = db(v(atbp) - v(atbn))
print test_db
let delta_db = test_db - $normal
print delta_db
.endc
.end
