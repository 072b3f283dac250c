Maplead bias start-up testbench
* ------------------------------------------------------------------------------
* startup.sp : bias power-up on a fast and a slow supply ramp
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.sp
.include ../circuits/ota.sp
.include ../circuits/cmfb.sp
.include ../circuits/restore_ramp.sp

.param vdd=1.8
.param tramp=10u

* Gear integration, because trapezoidal steps make the current in the 0 V
* source alternate by a few percent around the extracted capacitance.
.options method=gear

* supply ramp
vsupply  supply   0    pwl(0 0 {tramp} {vdd})
rsupply  supply   vdd  1

* device under test, enabled, its OTA current read in the IBN wire
xbias    vcm  ibp_ota  ibn_ota  ibp_cmfb  ibp_rel  ibp_rld  ibp_lo  vdd  0  vdd  0  bias
vibn     ibn_ota  ibn_load  0

* real load: the OTA and cmfb, summing nodes at VCM
xota     vcm  vcm  outp  outn  cmc  ibp_ota  ibn_load  vdd  0  ota
xcmfb    outp outn vcm   cmc   ibp_cmfb  vdd  0  cmfb
clp      outp 0  10p
cln      outn 0  10p

* rld and lead_off current references, as their cells present them
xrldref  ibp_rld  ibp_rld  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloref   ibp_lo   ibp_lo   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* restore release held in restore, as under reset at power-up
xrel     vdd  0  restore_gate  nbias_rel  vcm  ibp_rel  vdd  0  restore_ramp

* VCM load, test bus path
rbus     vcm  bus  10k
cbus     bus  0    20p
rprobe   bus  0    1g

* start-up branch current, read on a replica of its pull-down xms2 whose gate
* and drain follow the labelled nets ngate and start; the branch has no other
* DC path, and a drawn cell's devices carry no schematic names
erepg    repg   0  xbias.ngate  0  1
erepd    repd   0  xbias.start  0  1
vrep     repd   repm  0
xrep     repm   repg  0  0  sky130_fd_pr__nfet_01v8  w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.save v(supply) v(vcm) i(vibn) i(vrep)

.control
set num_threads=1
option noinit
let worst = -1
let failures = 0
let measured = 0
let istartup_na = -1

* The PTAT current is read as the OTA's bias current, which the VCM
* decoupling does not slow. The time at which VDD passes 1.62 V is taken
* 0.1 mV early, because at 1.62 V corners the ramp ends exactly there.
foreach ramp 10e-6 1e-3
  alterparam tramp = $ramp
  reset
  let stop = $ramp + 600e-6
  tran 0.1u $&stop 0 0.5u

  let ibranch = abs(i(vibn))
  let istart = abs(i(vrep))
  let last = length(ibranch) - 1
  let ifinal = ibranch[last]
  let deviation = abs(ibranch - ifinal) - 0.02 * ifinal
  let tpass = -1
  let tsettle = -1
  let tvcm = -1
  meas tran tpass WHEN v(supply)=1.6199 CROSS=1
  meas tran tsettle WHEN deviation=0 CROSS=LAST
  let vfinal = v(vcm)[last]
  let vcm_deviation = abs(v(vcm) - vfinal) - 0.02 * vfinal
  meas tran tvcm WHEN vcm_deviation=0 CROSS=LAST

  if tpass < 0 | tsettle < 0
    echo "ramp $ramp s: a settling measure failed"
    let failures = failures + 1
  end
  let settle = (tsettle - tpass) * 1e6
  if settle < 0
    let settle = 0
  end
  * A core left in its zero state settles too, so a low final current fails the row.
  if ifinal < 0.2e-6
    echo "ramp $ramp s: the core did not start"
    let failures = failures + 1
  end
  let vcm_settle = (tvcm - tpass) * 1e6
  if vcm_settle < 0
    let vcm_settle = 0
  end
  echo "ramp $ramp s: within 2% $&settle us after VDD passed 1.62 V, VCM $&vcm_settle us"
  if tvcm < 0
    echo "ramp $ramp s: VCM settling not measured"
  end
  if settle > worst
    let worst = settle
  end
  let measured = measured + 1
  let ibias_ua = ifinal * 1e6
  let vcm_v = vfinal
  if istart[last] * 1e9 > istartup_na
    let istartup_na = istart[last] * 1e9
  end
end

if failures > 0 | measured < 2
  echo "settle_us = failed"
else
  echo "settle_us = $&worst"
end
echo "ibias_ua = $&ibias_ua"
echo "vcm_v = $&vcm_v"
echo "istartup_na = $&istartup_na"
.endc

.end
