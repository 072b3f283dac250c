* Maplead model: OTA open loop with its bias, CMFB and load
* ------------------------------------------------------------------------------
* ota.sp : open-loop gain, input capacitance and noise; pseudo-resistor G
* ------------------------------------------------------------------------------
* The loop is closed for DC alone, through 1 GH from each output to the
* opposite input as the pseudo-resistors do, so the OTA sits at its own
* operating point while every AC figure is open loop.

.include header.spice
.include cells.spice
.include blocks.spice
.param c_feedback=0.5p

* supply and bias
vdd  vdd  0 {vdd}
xbias vcm ibp_ota ibn_ota ibp_cmfb ibp_rel ibp_rld ibp_lo vdd 0 vdd 0 bias

* amplifier under test
xota  xp xn outp outn cmc ibp_ota ibn_ota vdd 0 ota
xcmfb outp outn vcm cmc ibp_cmfb vdd 0 cmfb

* DC loop, open for AC
lfp  outn fbp 1g
lfn  outp fbn 1g
cfbp fbp  0   1
cfbn fbn  0   1
vip  xp   fbp dc 0 ac 0.5
vin  xn   fbn dc 0 ac 0.5 180

* load: ADC, top-level wire, Cf to the virtual ground, released test bus
clp  outp 0 10p
cln  outn 0 10p
cwp  outp 0 50f
cwn  outn 0 50f
cfp  outp 0 {c_feedback}
cfn  outn 0 {c_feedback}
xatb outp outn vcm atbp atbn 0 vdd 0 vdd vdd 0 atb_mux
cbp  atbp 0 20p
cbn  atbn 0 20p
rbp  atbp 0 1g
rbn  atbn 0 1g

* pseudo-resistor replicas, biased as in the circuit after the operating point
vrap rap 0 0.7 ac 1
vrbp rbp 0 0.7
vran ran 0 0.7 ac 1
vrbn rbn 0 0.7
xrpp rap rbp vdd 0 0 vdd vdd 0 pseudo_resistor
xrpn ran rbn vdd 0 0 vdd vdd 0 pseudo_resistor

.control
set num_threads=1
if $?feedback
  alterparam c_feedback = $feedback
  reset
end
op
let vcm_v  = v(vcm)
let xp_v   = v(xp)
let xn_v   = v(xn)
let outp_v = v(outp)
let outn_v = v(outn)
print vcm_v xp_v xn_v outp_v outn_v
alter vrap dc = $&xp_v
alter vrbp dc = $&outn_v
alter vran dc = $&xn_v
alter vrbn dc = $&outp_v

* replica conductance at 1 Hz
ac lin 1 1 1
let g_pseudo_p = real(-i(vrap))
let g_pseudo_n = real(-i(vran))
print g_pseudo_p g_pseudo_n
alter vrap acmag = 0
alter vran acmag = 0

* open-loop gain and input capacitance at 100 Hz
ac lin 1 100 100
let gain     = (v(outp) - v(outn))/(v(xp) - v(xn))
let gain_re  = real(gain)
let gain_im  = imag(gain)
let c_ota    = imag(-i(vip))/(2*pi*100*real(v(xp,fbp)))
print gain_re gain_im c_ota

* unity-gain frequency
ac dec 20 1k 100meg
let gain_db = db((v(outp) - v(outn))/(v(xp) - v(xn)))
meas ac f_unity_hz when gain_db=0 fall=1

* noise at the output, and the gain on the same grid
ac dec 20 1 1k
let gain_mag = mag((v(outp) - v(outn))/(v(xp) - v(xn)))
noise v(outp,outn) vip dec 20 1 1k 1
setplot previous
let onoise = onoise_spectrum
let gain_mag = ac4.gain_mag
set wr_singlescale
set wr_vecnames
wrdata ota_noise.txt onoise gain_mag

* Below about 50 C ngspice's gmin across the junctions carries most of the
* replica conductance. The same run at twice gmin gives the part that gmin
* adds. It runs last, so that the plots above keep their names.
option gmin=2e-12
alter vrap acmag = 1
alter vran acmag = 1
alter vip acmag = 0
alter vin acmag = 0
ac lin 1 1 1
let g_double_p = real(-i(vrap))
let g_double_n = real(-i(vran))
print g_double_p g_double_n
.endc
.end
