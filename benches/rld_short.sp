* Maplead rld_short: right-leg drive current into a short
* ------------------------------------------------------------------------------
* rld_short.sp : RLD shorted to VSS and to VDD, loop pushing it the other way
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8
.param rail=0 hc=0.15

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

* The body is held at VCM through its own series resistor, and both half-cell
* sources put the electrodes 150 mV on the far side of VCM from the shorted
* rail, so the integrator drives RLD hard into the short.
xb   ep en rlbody 0 body hcp={hc} hcn={hc}
erl  rlbody 0 xf.xd.vcm 0 1

* short, a 0 V source into the rail
vsh  rld  shrail 0
vrl  shrail 0 {rail*vdd}

.control
set num_threads=1
save v(rld) i(vsh) v(ep) v(en) v(xf.xd.vcm)

* short to VSS, electrodes below VCM
tran 10u 5m
meas tran vcm_v avg v(xf.xd.vcm) from=4m to=5m
let electrode = (v(ep) + v(en))/2
meas tran electrode_v avg electrode from=4m to=5m
meas tran i_low avg i(vsh) from=4m to=5m
let source_ua = i_low*1e6
print source_ua
set source = "$&source_ua"

* short to VDD, electrodes above VCM
alterparam rail=1
alterparam hc=-0.15
reset
tran 10u 5m
meas tran i_high avg i(vsh) from=4m to=5m
let sink_ua = -i_high*1e6
print sink_ua

let current_ua = $source
if sink_ua gt current_ua
  let current_ua = sink_ua
end
print current_ua
.endc
.end
