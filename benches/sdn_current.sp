* Maplead sdn_current: supply current in shutdown after a normal power-up
* ------------------------------------------------------------------------------
* sdn_current.sp : supply and pin currents with SDN asserted
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8
.param electrode=0.3 rld_en=1

* supplies, ramped
vdd  vdd 0 pwl(0 0 100u {vdd})
vio  vio 0 pwl(0 0 100u {vdd})

* electrodes, tester and right-leg electrode, all at DC
vep  ep 0 {electrode}
ven  en 0 {electrode}
vtp  tp 0 0.9
vtn  tn 0 0.9
vrl  rl 0 {electrode}
rrl  rld rl 1meg

* pins: reset to 1 ms, running to 2 ms, then shutdown
vrst rstn 0 pwl(0 0 1m 0 1.001m {vdd})
vsdn sdn  0 pwl(0 0 2m 0 2.001m {vdd})
vrle rlden 0 {rld_en*vdd}
vtst tst  0 0
vfr  fr   0 0
vs1  s1   0 0
vs0  s0   0 0

xf   ep en tp tn tst fr s1 s0 rstn outp outn atbp atbn sdn rlden rld lod vdd vio 0 fixture

.control
set num_threads=1
save i(vdd) i(vep) i(ven) i(vtp) i(vtn) i(vrl) v(xf.xd.vcm)

let idd_worst = -1
let pin_worst = -1
let failures = 0
let cases = 0

* Each case reads the current over the last 5 ms, and the 5 ms before, to
* show that it has settled.
foreach rld 1 0
  foreach level 0.3 1.5
    alterparam electrode = $level
    alterparam rld_en = $rld
    reset
    tran 10u 22m 0 10u

    * preset to impossible values, so that a failed measure shows
    let vcm_on = -1
    let idd_early = 1
    let idd_late = 1
    let iep = 1
    let ien = 1
    let itp = 1
    let itn = 1
    let irl = 1
    meas tran vcm_on avg v(xf.xd.vcm) from=1.8m to=2m
    meas tran idd_early avg i(vdd) from=12m to=17m
    meas tran idd_late avg i(vdd) from=17m to=22m
    meas tran iep avg i(vep) from=17m to=22m
    meas tran ien avg i(ven) from=17m to=22m
    meas tran itp avg i(vtp) from=17m to=22m
    meas tran itn avg i(vtn) from=17m to=22m
    meas tran irl avg i(vrl) from=17m to=22m

    let idd_late_na = -idd_late * 1e9
    let idd_early_na = -idd_early * 1e9
    let pins = abs(vector(5))
    let pins[0] = abs(iep)
    let pins[1] = abs(ien)
    let pins[2] = abs(itp)
    let pins[3] = abs(itn)
    let pins[4] = abs(irl)
    let pin_na = vecmax(pins) * 1e9

    * a bias that never started would make shutdown look good
    if vcm_on < 0.55 | idd_late >= 0
      echo "RLD_EN $rld, electrodes $level V: the bias did not start or a measure failed"
      let failures = failures + 1
    end
    echo "RLD_EN $rld, electrodes $level V: VCM before SDN $&vcm_on V, IDD $&idd_early_na nA then $&idd_late_na nA, largest pin current $&pin_na nA"
    if idd_late_na > idd_worst
      let idd_worst = idd_late_na
    end
    if pin_na > pin_worst
      let pin_worst = pin_na
    end
    let cases = cases + 1
  end
end

if failures > 0 | cases < 4
  echo "idd_na = failed"
  echo "pin_na = failed"
else
  echo "idd_na = $&idd_worst"
  echo "pin_na = $&pin_worst"
end
.endc
.end
