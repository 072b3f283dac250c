* Maplead offset: DC output offset and common mode, one mismatch sample
* ------------------------------------------------------------------------------
* offset.sp : operating point with both electrodes at the same level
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

* electrodes shorted together at mid-range
vep  ep 0 0.9
vtp  tp 0 0.9
vtn  tn 0 0.9

xf   ep ep tp tn tst fr s1 s0 rstn outp outn atbp atbn 0 vio rld lod vdd vio 0 fixture

.control
set num_threads=1
save v(outp) v(outn) v(xf.xd.vcm)
op
let offset_mv = 1000 * (v(outp) - v(outn))
let vocm_v = (v(outp) + v(outn)) / 2
let vcm_v = v(xf.xd.vcm)
print offset_mv vocm_v vcm_v
.endc
.end
