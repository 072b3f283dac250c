* Maplead model: whole-circuit gain at 100 Hz, the model's reference
* ------------------------------------------------------------------------------
* gain.sp : as bench ac, one frequency
* ------------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include blocks.spice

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
save v(outp) v(outn)
ac lin 1 100 100
let gain_db = db(v(outp) - v(outn))
print gain_db
.endc
.end
