* Maplead model: whole-circuit THD at one amplitude, for the model's clip
* ------------------------------------------------------------------------------
* thd.sp : 100 Hz differential tone of amplitude vpp, as in bench thd
* ------------------------------------------------------------------------------

.include header.spice
.include cells.spice
.include blocks.spice
.param vpp=10m

* supplies and pins
vdd  vdd  0 {vdd}
vio  vio  0 {vdd}
vrst rstn 0 {vdd}
vtst tst  0 0
vfr  fr   0 0
vs1  s1   0 0
vs0  s0   0 0

* electrodes
vep  ep 0 sin(0.9 {vpp/4}  100 0)
ven  en 0 sin(0.9 {-vpp/4} 100 0)
vtp  tp 0 0.9
vtn  tn 0 0.9

xf   ep en tp tn tst fr s1 s0 rstn outp outn atbp atbn 0 vio rld lod vdd vio 0 fixture

.control
set num_threads=1
if $?amplitude
  alterparam vpp = $amplitude
  reset
end
save v(outp) v(outn)
tran 5u 30m 0 5u
linearize v(outp) v(outn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd.txt vout
.endc
.end
