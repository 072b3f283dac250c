* Maplead rld_rejection: mains common mode with the right-leg drive
* ------------------------------------------------------------------------------
* rld_rejection.sp : 50 Hz electrode common mode, loop closed against opened
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8
.param closed=1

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
xb   ep en rlbody 0 body rs=1meg imains=0.2u

* The body's RLD terminal goes to the pin, or to a source at VCM for the
* opened loop; the series resistor inside the body is the same in both.
rcl  rld    rlbody {1 + (1 - closed)*1e15}
rop  rlref  rlbody {1 + closed*1e15}
erf  rlref  0 xf.xd.vcm 0 1

.control
set num_threads=1
save v(ep) v(en) v(rld)

* 50 Hz fit over two whole periods after 20 ms of settling
tran 20u 60m
linearize v(ep) v(en)
let window = (time ge 20m) * (time lt 60m)
let electrode = (v(ep) + v(en))/2
let electrode = electrode - mean(electrode*window)/mean(window)
let cm_s = mean(electrode*sin(2*pi*50*time)*window)/mean(window)
let cm_c = mean(electrode*cos(2*pi*50*time)*window)/mean(window)
let closed_mv = 2000*sqrt(cm_s^2 + cm_c^2)
print closed_mv
set closed_mv = "$&closed_mv"

alterparam closed=0
reset
tran 20u 60m
linearize v(ep) v(en)
let window = (time ge 20m) * (time lt 60m)
let electrode = (v(ep) + v(en))/2
let electrode = electrode - mean(electrode*window)/mean(window)
let cm_s = mean(electrode*sin(2*pi*50*time)*window)/mean(window)
let cm_c = mean(electrode*cos(2*pi*50*time)*window)/mean(window)
let open_mv = 2000*sqrt(cm_s^2 + cm_c^2)
print open_mv
let rejection_db = 20*log10(open_mv/$closed_mv)
print rejection_db
.endc
.end
