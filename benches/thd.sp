* Maplead thd: 10 mVpp differential at 100 Hz from a settled operating point
* ------------------------------------------------------------------------------
* thd.sp : transient for the product THD code
* ------------------------------------------------------------------------------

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

* electrodes, 10 mVpp differential
vep  ep 0 sin(0.9  2.5m 100 0)
ven  en 0 sin(0.9 -2.5m 100 0)
vtp  tp 0 0.9
vtn  tn 0 0.9

xf   ep en tp tn tst fr s1 s0 rstn outp outn atbp atbn 0 vio rld lod vdd vio 0 fixture

.control
set num_threads=1
save v(outp) v(outn)
tran 5u 30m 0 5u
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
meas tran vout_pp pp vout from=10m to=30m
meas tran vocm_pp pp vocm from=10m to=30m
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.txt vout
.endc
.end
