* Maplead lod_false: false leads-off flags with 2 MOhm electrodes
* ------------------------------------------------------------------------------
* lod_false.sp : electrodes at VCM - 0.3 V, VCM and VCM + 0.3 V
* ------------------------------------------------------------------------------
* RLD holds the mean electrode at VCM, so opposite half-cell sources set the
* electrodes at VCM - 0.3 V and VCM + 0.3 V. Each case runs 500 ms from
* power-up, five times the 94 ms of an electrode, and counts as a flag if LOD
* is set at any time after FR is released.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8
.param halfcell=0

* supplies, ramped
vdd  vdd 0 pwl(0 0 100u {vdd})
vio  vio 0 pwl(0 0 100u {vdd})

* pins: reset held for 2.5 ms, FR for 2 ms after it, then normal mode with
* the modes on
vrst rstn 0 pwl(0 0 2.5m 0 2.501m {vdd})
vtst tst  0 0
vfr  fr   0 pwl(0 {vdd} 4.5m {vdd} 4.501m 0)
vs1  s1   0 0
vs0  s0   0 0
vtp  tp   0 0.9
vtn  tn   0 0.9

xf   ep en tp tn tst fr s1 s0 rstn outp outn atbp atbn 0 vio rld lod vdd vio 0 fixture

* body driven by RLD
xb   ep en rld 0 body rs=1meg rep=2meg ren=2meg hcp={halfcell} hcn={-halfcell}

.control
set num_threads=1
save v(lod) v(xf.inp) v(xf.inn) v(xf.xd.vcm)
let flags = 0
let cases = 0
let inp_high = 0
let inn_low = 10

* the half-cell source sits between body and electrode, so +0.3 puts INP
* 0.3 V below VCM and INN 0.3 V above it
foreach offset 0.3 0 -0.3
  alterparam halfcell=$offset
  reset
  tran 50u 500m 0 200u

  * preset to values that fail, since a failed meas keeps the last case's
  let vcm_v = -1
  let lod_max = 10
  let inp_v = -1
  let inn_v = 10
  meas tran vcm_v avg v(xf.xd.vcm) from=490m to=500m
  meas tran lod_max max v(lod) from=4.5m to=500m
  meas tran inp_v avg v(xf.inp) from=490m to=500m
  meas tran inn_v avg v(xf.inn) from=490m to=500m
  if vcm_v > 0.55
    let cases = cases + 1
  end
  if lod_max > 0.9
    let flags = flags + 1
  end
  if inp_v > inp_high
    let inp_high = inp_v
  end
  if inn_v < inn_low
    let inn_low = inn_v
  end
  echo "half-cell $offset V: LOD peak $&lod_max V, INP $&inp_v V, INN $&inn_v V"
end

if cases < 3
  echo "flags = failed"
else
  echo "flags = $&flags"
end
echo "inp_high_v = $&inp_high"
echo "inn_low_v = $&inn_low"
.endc
.end
