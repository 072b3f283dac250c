* Maplead leak: summing-node shift from n-well leakage of the pseudo-resistor
* ------------------------------------------------------------------------------
* leak.sp : pseudo-resistor with its well junctions at the circuit's output CM
* ------------------------------------------------------------------------------
* The bench adds the n-well to substrate junction of each pair, which the
* netlist leaves out, and runs at gmin 1e-15 so that only junctions conduct.
* Each well is taken at twice the estimate of a two-device pair with its
* switch (9 um by 4 um), which the drawn well must not exceed.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include fixture.sp
.param vdd=1.8
.param well_area=72 well_perim=52
.options gmin=1e-15

* whole front end in normal mode, for its output common mode
vdd  vdd  0 {vdd}
vio  vio  0 {vdd}
vrst rstn 0 {vdd}
vtst tst  0 0
vfr  fr   0 0
vs1  s1   0 0
vs0  s0   0 0
vep  ep   0 0.9
ven  en   0 0.9
vtp  tp   0 0.9
vtn  tn   0 0.9
xf   ep en tp tn tst fr s1 s0 rstn outp outn atbp atbn 0 vio rld lod vdd vio 0 fixture

* chain under test, output end at that common mode, restore open
vout out  0 0.85
xpr  sum out vdd 0 0 vdd vdd 0 pseudo_resistor
csum sum 0 55.5p

* well junctions, which the netlist leaves out
xw1  0 xpr.w1 sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perim}
xw2  0 xpr.w2 sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perim}
xw3  0 xpr.w3 sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perim}
xw4  0 xpr.w4 sky130_fd_pr__model__parasitic__diode_pd2nw area={well_area} perim={well_perim}

.control
set num_threads=1
save v(outp) v(outn) v(out) v(sum) v(xf.xd.vcm)
op
let vocm_v = (v(outp) + v(outn))/2
let vcm_v = v(xf.xd.vcm)
print vocm_v vcm_v
alter vout dc = $&vocm_v
op

* A failed second operating point leaves the first one's plot in place, with
* the output end still at 0.85 V, so the shift is printed only from its own run.
let vout_v = v(out)
if abs(vout_v - op1.vocm_v) < 1e-6
  let shift_mv = 1000*(v(out) - v(sum))
  print shift_mv
else
  echo "leak: the operating point at the circuit's output common mode did not run"
end
.endc
.end
