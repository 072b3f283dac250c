* Maplead stab: loop gain of the differential and common-mode loops
* ------------------------------------------------------------------------------
* stab.sp : loop gain of the differential and common-mode loops
* ------------------------------------------------------------------------------
* The blocks are wired as in maplead.sp, with the loop broken at the OTA
* outputs. The deck runs twice, with the test bus released and with the
* outputs on it (20 pF more on each).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/input_switches.sp
.include ../circuits/cap_array.sp
.include ../circuits/ota.sp
.include ../circuits/cmfb.sp
.include ../circuits/pseudo_resistor.sp
.include ../circuits/restore_ramp.sp
.include ../circuits/bias.sp
.include ../circuits/atb_mux.sp

.param vdd = 1.8
.param bus = 0

* ------------------------------------------------------------------------------
* Supply, electrodes and switch levels, normal mode
* ------------------------------------------------------------------------------

VDD    vdd    0      {vdd}
VEL    ecm    0      0.9
VTS    tcm    0      0.9
VHI    hi     0      {vdd}
VLO    lo     0      0
VBUS   bus    0      {vdd*bus}
VBUSB  busb   0      {vdd*(1 - bus)}
RSP    ecm    inp    10k
RSN    ecm    inn    10k
RTP    tcm    tstp   1k
RTN    tcm    tstn   1k

* ------------------------------------------------------------------------------
* Amplifier, bias and feedback network
* ------------------------------------------------------------------------------

XSWP   inp tstp vcm ap bp hi lo lo hi lo hi hi lo vdd 0   input_switches
XSWN   inn tstn vcm an bn hi lo lo hi lo hi hi lo vdd 0   input_switches
XCAP   ap an bp bn xp xn outp outn 0                      cap_array
XOTA   xp xn yp yn cmc ibp ibn vdd 0                      ota
XCMFB  outp outn vcm cmc ibpc vdd 0                       cmfb
XPRP   xp outn gate 0                                     pseudo_resistor
XPRN   xn outp gate 0                                     pseudo_resistor
XREL   lo gate vcm ibpr vdd 0                             restore_ramp
XBIAS  vcm ibp ibn ibpc ibpr vdd 0                        bias
XATB   outp outn vcm atbp atbn bus busb lo hi vdd 0       atb_mux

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
* Loads
* ------------------------------------------------------------------------------

CLP    outp   0      10p
CLN    outn   0      10p
CBP    atbp   0      20p
CBN    atbn   0      20p
RBP    atbp   0      1G
RBN    atbn   0      1G

.control
set num_threads=1
save outp outn yp yn vzp#branch vzn#branch

* bus released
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
alter izp acmag=0
alter izn acmag=0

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

* outputs on the test bus
alterparam bus=1
reset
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
alter izp acmag=0
alter izn acmag=0

* T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -vy/vx, Ti = iy/ix
let tv_dm = -(ac5.yp - ac5.yn)/(ac5.outp - ac5.outn)
let iy_dm = ac6.vzp#branch - ac6.vzn#branch
let ti_dm = iy_dm/(1 - iy_dm)
let t_dm  = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tv_cm = -(ac7.yp + ac7.yn)/(ac7.outp + ac7.outn)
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
