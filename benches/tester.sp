* Maplead tester: production test sequence from power-up
* ------------------------------------------------------------------------------
* tester.sp : test-bus gain and THD against the normal gain
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8

* sequence
* Each reading ends 150 ms after the restore switches are released. Until the
* ramp has taken their gate past VCM plus the output swing, the switches
* conduct at the peaks of the 1 Vpp differential swing, which costs nearly
* 4 dB of gain 20 ms after release and keeps THD above -60 dB for 130 ms at
* ss_cold. The extra 20 ms is margin on that corner.
.param t_reset=2.5m t_fr=2.5m settle=150m
.param t_test={t_reset + settle}
.param t_bus={t_test + t_fr}
.csparam t_test={t_test}
.csparam t_stop={t_bus + settle}

* supplies, ramped
vdd  vdd  0 pwl(0 0 100u {vdd})
vio  vio  0 pwl(0 0 100u {vdd})

* electrodes, 10 mVpp differential from the release of reset, left on in test mode
vep  ep   0 sin(0.9  2.5m 100 {t_reset})
ven  en   0 sin(0.9 -2.5m 100 {t_reset})

* tester tone, 100 mVpp differential once the bus is connected
vtp  tp   0 sin(0.9  25m  100 {t_bus + 2u})
vtn  tn   0 sin(0.9 -25m  100 {t_bus + 2u})

* pins: reset, normal mode, then TEST with FR, bus on OUTP/OUTN
vrst rstn 0 pwl(0 0 {t_reset} 0 {t_reset + 1u} {vdd})
vtst tst  0 pwl(0 0 {t_test} 0 {t_test + 1u} {vdd})
vfr  fr   0 pwl(0 0 {t_test + 1u} 0 {t_test + 2u} {vdd} {t_bus} {vdd} {t_bus + 1u} 0)
vs1  s1   0 0
vs0  s0   0 pwl(0 0 {t_bus + 1u} 0 {t_bus + 2u} {vdd})

* A tester holds no body, so RLD_EN is 0.
xf   ep en tp tn tst fr s1 s0 rstn outp outn atbp atbn 0 0   rld lod vdd vio 0 fixture

.control
set num_threads=1
save v(outp) v(outn) v(atbp) v(atbn) v(ep) v(en) v(tp) v(tn)

* The step of the restore gate after each release is decided within a few
* us, so the maximum time step is 5 us throughout.
tran 5u $&t_stop 0 5u
linearize v(outp) v(outn) v(atbp) v(atbn) v(ep) v(en) v(tp) v(tn)

* windows, the two periods before TEST rises and the last two of the run
let normal_window = (time ge t_test - 20m) * (time lt t_test)
let bus_window    = (time gt t_stop - 20m)
let normal_points = mean(normal_window) * length(time)
let bus_points    = mean(bus_window) * length(time)
let sine          = sin(2*pi*100*time)
let cosine        = cos(2*pi*100*time)

if normal_points < 3999 | bus_points < 3999
  echo "tester: the record ends before its windows, $&normal_points and $&bus_points points"
  echo "delta_db = failed"
else
  * normal gain, electrodes to OUTP/OUTN
  let vout = v(outp) - v(outn)
  let vin  = v(ep) - v(en)
  let vout = vout - mean(vout*normal_window)/mean(normal_window)
  let vin  = vin - mean(vin*normal_window)/mean(normal_window)
  let out_power = mean(vout*sine*normal_window)^2 + mean(vout*cosine*normal_window)^2
  let in_power  = mean(vin*sine*normal_window)^2 + mean(vin*cosine*normal_window)^2
  let normal_db = 10*log10(out_power/in_power)

  * bus gain, tester to ATBP/ATBN
  let vbus = v(atbp) - v(atbn)
  let vtone = v(tp) - v(tn)
  let vbus = vbus - mean(vbus*bus_window)/mean(bus_window)
  let vtone = vtone - mean(vtone*bus_window)/mean(bus_window)
  let out_power = mean(vbus*sine*bus_window)^2 + mean(vbus*cosine*bus_window)^2
  let in_power  = mean(vtone*sine*bus_window)^2 + mean(vtone*cosine*bus_window)^2
  let bus_db    = 10*log10(out_power/in_power)

  let delta_db = bus_db - normal_db
  print normal_db bus_db delta_db
end

* bus record for the THD code, whose last two periods are the bus window
let vbus = v(atbp) - v(atbn)
set wr_singlescale
set wr_vecnames
wrdata bus.txt vbus
.endc
.end
