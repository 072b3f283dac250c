* ------------------------------------------------------------------------------
* stab.sp : loop gain of the differential and common-mode loops
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/ota.sp
.include ../circuits/cmfb.sp

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Supply, VCM and reference currents
* ------------------------------------------------------------------------------

* VCM is the PTAT target, 0.70 V at 27 C, taken from the simulation temperature.
VDD    vdd    0      {vdd}
BVCM   vcm    0      v = 0.70*(temper+273.15)/300.15
IOTAP  ibp    0      0.5u
IOTAN  0      ibn    0.5u
ICMP   ibpc   0      0.5u

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------

XOTA   xp xn yp yn cmc ibp ibn vdd 0     ota
XCMFB  outp outn vcm cmc ibpc vdd 0      cmfb

* ------------------------------------------------------------------------------
* Loop break at the OTA outputs
* ------------------------------------------------------------------------------

* A series source and a shunt current source on each side give Middlebrook's
* double injection. Both are zero at DC.
VZP    outp   yp     dc 0 ac 0
VZN    outn   yn     dc 0 ac 0
IZP    0      outp   dc 0 ac 0
IZN    0      outn   dc 0 ac 0

* ------------------------------------------------------------------------------
* Feedback network and load
* ------------------------------------------------------------------------------

* The 1 TOhm resistors stand in for the pseudo-resistors and give the summing
* nodes their DC level, the output common mode.
RSP    inp    vcm    10k
RSN    inn    vcm    10k
RJP    injp   vcm    1k
RJN    injn   vcm    1k
XCIP   xp     inp    sky130_fd_pr__cap_mim_m3_1 w=157.96 l=157.96
XCIN   xn     inn    sky130_fd_pr__cap_mim_m3_1 w=157.96 l=157.96
XCJP   xp     injp   sky130_fd_pr__cap_mim_m3_1 w=49.85  l=49.85
XCJN   xn     injn   sky130_fd_pr__cap_mim_m3_1 w=49.85  l=49.85
XCFP   xp     outn   sky130_fd_pr__cap_mim_m3_1 w=15.66  l=15.66
XCFN   xn     outp   sky130_fd_pr__cap_mim_m3_1 w=15.66  l=15.66
RFP    xp     outn   1e12
RFN    xn     outp   1e12
CLP    outp   0      10p
CLN    outn   0      10p

.control
set num_threads=1
save outp outn yp yn vzp#branch vzn#branch
op

* differential: voltage, then current injection
alter vzp acmag=0.5
alter vzn acmag=-0.5
ac dec 40 1 100meg
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=0.5
alter izn acmag=-0.5
ac dec 40 1 100meg

* common mode: voltage, then current injection
alter izp acmag=0
alter izn acmag=0
alter vzp acmag=0.5
alter vzn acmag=0.5
ac dec 40 1 100meg
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
ac dec 40 1 100meg

* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -vy/vx, Ti = iy/ix
let tv_dm = -(ac1.yp - ac1.yn)/(ac1.outp - ac1.outn)
let iy_dm = ac2.vzp#branch - ac2.vzn#branch
let ti_dm = iy_dm/(1 - iy_dm)
let t_dm  = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tv_cm = -(ac3.yp + ac3.yn)/(ac3.outp + ac3.outn)
let iy_cm = vzp#branch + vzn#branch
let ti_cm = iy_cm/(1 - iy_cm)
let t_cm  = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)

let dm_db = db(t_dm)
let dm_ph = 180/pi*cph(t_dm)
let cm_db = db(t_cm)
let cm_ph = 180/pi*cph(t_cm)
meas ac dm_ugf_hz  when dm_db=0 fall=1
meas ac dm_ph_ugf  find dm_ph at=dm_ugf_hz
meas ac dm_loop_100hz_db find dm_db at=100
meas ac cm_ugf_hz  when cm_db=0 fall=1
meas ac cm_ph_ugf  find cm_ph at=cm_ugf_hz
let dm_pm_deg = 180 + dm_ph_ugf
let cm_pm_deg = 180 + cm_ph_ugf
print dm_pm_deg cm_pm_deg
.endc

.end
