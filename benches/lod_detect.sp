* Maplead lod_detect: time from an electrode opening to LOD
* ------------------------------------------------------------------------------
* lod_detect.sp : each electrode opened in turn at 20 ms
* ------------------------------------------------------------------------------
* RLD drives the body, so an open electrode also pushes the loop towards a
* rail, as it will in use.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8
.param open_p=1 open_n=0 topen=20m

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
xb   bep ben rld 0 body rs=1meg

* leads, the chosen one cut at topen
rlp  bep ep r='1 + open_p * 1e12 * (time > topen)'
rln  ben en r='1 + open_n * 1e12 * (time > topen)'

.control
set num_threads=1
save v(lod) v(xf.inp) v(xf.inn) v(xf.xd.vcm)
let worst = -1
let cases = 0
let failures = 0

foreach side 1 0
  alterparam open_p=$side
  let other = 1 - $side
  alterparam open_n=$&other
  reset
  tran 20u 130m 0 50u

  * preset to values that fail, since a failed meas keeps the last case's
  let vcm_v = -1
  let lod_before = 10
  meas tran vcm_v avg v(xf.xd.vcm) from=15m to=19m
  meas tran lod_before max v(lod) from=4.5m to=20m
  let tlod = -1
  meas tran tlod when v(lod)=0.9 rise=1 from=20m
  if vcm_v < 0.55 | lod_before > 0.9 | tlod < 0
    echo "open_p $side: no detection, or VCM not started, or LOD set before the cut"
    let failures = failures + 1
  else
    let detect = (tlod - 20m) * 1000
    echo "open_p $side: LOD $&detect ms after the cut"
    if detect > worst
      let worst = detect
    end
    let cases = cases + 1
  end
  meas tran inp_v find v(xf.inp) at=130m
  meas tran inn_v find v(xf.inn) at=130m
  print inp_v inn_v
end

if failures > 0 | cases < 2
  echo "detect_ms = failed"
else
  echo "detect_ms = $&worst"
end
.endc
.end
