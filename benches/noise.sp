* Maplead noise: input-referred noise 1 Hz to 1 kHz by device group
* ------------------------------------------------------------------------------
* noise.sp : .noise of the whole front end, normal mode
* ------------------------------------------------------------------------------
* ngspice's BSIM4 junctions are silent in .noise, so the pseudo-resistors make
* no noise here. The deck measures their conductance on replicas at the same
* bias and the transimpedance from each summing node, and the post adds 4kTG.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8
.options sparse

* supplies and pins
vdd  vdd  0 {vdd}
vio  vio  0 {vdd}
vrst rstn 0 {vdd}
vtst tst  0 0
vfr  fr   0 0
vs1  s1   0 0
vs0  s0   0 0

* electrodes, the signal on EP alone
vcmi cmi 0 0.9
vip  ep  cmi dc 0 ac 1
vtp  tp  0 0.9
vtn  tn  0 0.9

xf   ep cmi tp tn tst fr s1 s0 rstn outp outn atbp atbn 0 vio rld lod vdd vio 0 fixture

* current probe into the summing node XP, off during .noise
iinj 0 xf.xd.xp dc 0 ac 0

* pseudo-resistor replicas, biased as in the circuit
vrap rap 0 0.7 ac 1
vrbp rbp 0 0.7
vran ran 0 0.7 ac 1
vrbn rbn 0 0.7
xrpp rap rbp vdd 0 0 vdd vdd 0 pseudo_resistor
xrpn ran rbn vdd 0 0 vdd vdd 0 pseudo_resistor

.control
set num_threads=1
op
let vcm_v = v(xf.xd.vcm)
print vcm_v
let bias_xp   = v(xf.xd.xp)
let bias_xn   = v(xf.xd.xn)
let bias_outp = v(outp)
let bias_outn = v(outn)
alter vrap dc = $&bias_xp
alter vrbp dc = $&bias_outn
alter vran dc = $&bias_xn
alter vrbn dc = $&bias_outp

* gain from the electrode (plot ac1)
ac dec 20 1 1k
let gain = mag(v(outp) - v(outn))

* transimpedance from XP (plot ac2)
alter vip acmag = 0
alter iinj acmag = 1
ac dec 20 1 1k
let zt = mag(v(outp) - v(outn))

* replica conductance at 1 Hz (plot ac3)
alter iinj acmag = 0
ac lin 1 1 1
let g_pseudo_p = real(-i(vrap))
let g_pseudo_n = real(-i(vran))
print g_pseudo_p g_pseudo_n

* noise, with per-device totals in its summary plot
alter vip acmag = 1
noise v(outp,outn) vip dec 20 1 1k 1
print all

* spectrum plot, the one before the summary
setplot previous
let inoise = inoise_spectrum
let gain = ac1.gain
let zt = ac2.zt
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise zt gain
.endc
.end
