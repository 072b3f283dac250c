* Maplead margin: least Vds - Vdsat of ota, cmfb and bias at the operating point
* ------------------------------------------------------------------------------
* margin.sp : DC headroom of the stacked blocks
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

* electrodes
vep  ep 0 0.9
ven  en 0 0.9
vtp  tp 0 0.9
vtn  tn 0 0.9

xf   ep en tp tn tst fr s1 s0 rstn outp outn atbp atbn 0 vio rld lod vdd vio 0 fixture

.control
set num_threads=1
op
let vcm_v = v(xf.xd.vcm)
print vcm_v
show m : vds vdsat id
.endc
.end
