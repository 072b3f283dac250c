* ------------------------------------------------------------------------------
* dda_sweep.sp : cmfb sense gain against output common mode
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/ota.sp
.include ../circuits/cmfb.sp

.param vdd = 1.8

* ------------------------------------------------------------------------------
* Supply, VCM and reference currents
* ------------------------------------------------------------------------------

VDD    vdd    0      {vdd}
BVCM   vcm    0      v = 0.70*(temper+273.15)/300.15
IOTAP  ibp    0      0.5u
IOTAN  0      ibn    0.5u
ICMP   ibpc   0      0.25u

* ------------------------------------------------------------------------------
* Forced outputs
* ------------------------------------------------------------------------------

* VOCM offsets the output common mode from VCM, and VDIF sets the difference of
* each output from that common mode. The OTA is the real load on CMC, and the
* output sources take the current that CMC steers through its trim sinks.
VOCM   ocm    vcm    dc 0
VDIFP  outp   ocm    dc 0
VDIFN  ocm    outn   dc 0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

XOTA   vcm vcm outp outn cmc ibp ibn vdd 0   ota
XCMFB  outp outn vcm cmc ibpc vdd 0          cmfb

.control
set num_threads=1
save cmc vdifp#branch vdifn#branch

* sweeps at 0, +0.25 V and -0.25 V on each output
dc vocm -0.1 0.1 2m
alter vdifp dc=0.25
alter vdifn dc=0.25
dc vocm -0.1 0.1 2m
alter vdifp dc=-0.25
alter vdifn dc=-0.25
dc vocm -0.1 0.1 2m

* sense gain is the slope of the steered current at VCM
let steer0 = 1e6*deriv(-dc1.vdifp#branch + dc1.vdifn#branch)
let steerp = 1e6*deriv(-dc2.vdifp#branch + dc2.vdifn#branch)
let steern = 1e6*deriv(-dc3.vdifp#branch + dc3.vdifn#branch)
let cmc0   = deriv(dc1.cmc)
let cmcp   = deriv(dc2.cmc)
let cmcn   = deriv(dc3.cmc)
meas dc steer0_us find steer0 at=0
meas dc steerp_us find steerp at=0
meas dc steern_us find steern at=0
meas dc cmc0_gain find cmc0 at=0
meas dc cmcp_gain find cmcp at=0
meas dc cmcn_gain find cmcn at=0
let sense_ratio = (cmcp_gain + cmcn_gain - abs(cmcp_gain - cmcn_gain))/(2*cmc0_gain)
print sense_ratio
.endc

.end
