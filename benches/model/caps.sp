* Maplead model: cap array capacitances at 100 Hz
* ------------------------------------------------------------------------------
* caps.sp : one summing node driven, every other port held at 0 V
* ------------------------------------------------------------------------------

.include header.spice
.include cells.spice

* ports, XP or XN driven
vap  ap   0 0
van  an   0 0
vbp  bp   0 0
vbn  bn   0 0
vxp  xp   0 dc 0 ac 1
vxn  xn   0 dc 0 ac 0
vop  outp 0 0
von  outn 0 0
vss  vss  0 0

xcap ap an bp bn xp xn outp outn vss cap_array

.control
set num_threads=1
let omega = 2*pi*100

* XP row
ac lin 1 100 100
let xp_ap   = imag(i(vap))/omega
let xp_an   = imag(i(van))/omega
let xp_bp   = imag(i(vbp))/omega
let xp_bn   = imag(i(vbn))/omega
let xp_xn   = imag(i(vxn))/omega
let xp_outp = imag(i(vop))/omega
let xp_outn = imag(i(von))/omega
let xp_vss  = imag(i(vss))/omega
let xp_self = -imag(i(vxp))/omega
print xp_ap xp_an xp_bp xp_bn xp_xn xp_outp xp_outn xp_vss xp_self

* XN row
alter vxp acmag = 0
alter vxn acmag = 1
ac lin 1 100 100
let xn_an   = imag(i(van))/omega
let xn_ap   = imag(i(vap))/omega
let xn_bn   = imag(i(vbn))/omega
let xn_bp   = imag(i(vbp))/omega
let xn_xp   = imag(i(vxp))/omega
let xn_outn = imag(i(von))/omega
let xn_outp = imag(i(vop))/omega
let xn_vss  = imag(i(vss))/omega
let xn_self = -imag(i(vxn))/omega
print xn_an xn_ap xn_bn xn_bp xn_xp xn_outn xn_outp xn_vss xn_self
.endc
.end
