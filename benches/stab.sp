* Maplead stab: loop gain of the differential and common-mode loops
* ------------------------------------------------------------------------------
* stab.sp : loop gain of the differential and common-mode loops
* ------------------------------------------------------------------------------
* The loops are broken inside the top level, maplead_loop of maplead.sp, at the
* OTA outputs. The deck runs twice, with the test bus released and with the
* outputs on it (20 pF more on each).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/maplead.sp

.param vdd = 1.8
.param bus = 0

* ------------------------------------------------------------------------------
* Supply, electrodes and tester, normal mode
* ------------------------------------------------------------------------------

VDD    vdd    0      {vdd}
VIO    vio    0      {vdd}
VEL    ecm    0      0.9
VTS    tcm    0      0.9
VHI    hi     0      {vdd}
VLO    lo     0      0
VBUS   bus    0      {vdd*bus}
RSP    ecm    inp    10k
RSN    ecm    inn    10k
RTP    tcm    tstp   1k
RTN    tcm    tstn   1k

* digital pins through kit buffers: RST_N 1, FR 0, TEST 0, ATB_SEL 0 and bus,
* SDN 0, RLD_EN 1
XBT    lo     0 0 vio vio test     sky130_fd_sc_hd__buf_2
XBF    lo     0 0 vio vio fr       sky130_fd_sc_hd__buf_2
XBS1   lo     0 0 vio vio sel1     sky130_fd_sc_hd__buf_2
XBS0   bus    0 0 vio vio sel0     sky130_fd_sc_hd__buf_2
XBR    hi     0 0 vio vio rstn     sky130_fd_sc_hd__buf_2
XBSD   lo     0 0 vio vio sdn      sky130_fd_sc_hd__buf_2
XBRE   hi     0 0 vio vio rlden    sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Front end, loops open at the OTA outputs
* ------------------------------------------------------------------------------

XD     inp inn outp outn otap otan test tstp tstn fr sel1 sel0 atbp atbn rstn sdn rlden rld lod vdd 0
+      maplead_loop

* A series source and a shunt current source on each side give Middlebrook's
* double injection. Both are zero at DC.
VZP    outp   otap   dc 0 ac 0
VZN    outn   otan   dc 0 ac 0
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
save outp outn otap otan vzp#branch vzn#branch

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
let tv_dm = -(ac1.otap - ac1.otan)/(ac1.outp - ac1.outn)
let iy_dm = ac2.vzp#branch - ac2.vzn#branch
let ti_dm = iy_dm/(1 - iy_dm)
let t_dm  = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tv_cm = -(ac3.otap + ac3.otan)/(ac3.outp + ac3.outn)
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
let tv_dm = -(ac5.otap - ac5.otan)/(ac5.outp - ac5.outn)
let iy_dm = ac6.vzp#branch - ac6.vzn#branch
let ti_dm = iy_dm/(1 - iy_dm)
let t_dm  = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tv_cm = -(ac7.otap + ac7.otan)/(ac7.outp + ac7.outn)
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
