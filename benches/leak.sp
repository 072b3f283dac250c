* Maplead leak: summing-node shift from n-well leakage of the pseudo-resistor
* ------------------------------------------------------------------------------
* leak.sp : pseudo-resistor with its well junctions, A held by nothing else
* ------------------------------------------------------------------------------
* The bench adds the n-well to substrate junction of each pair, which the
* netlist leaves out, and runs at gmin 1e-15 so that only junctions conduct.
* Well estimate: two W 8 devices and the restore switch, 9 um by 4 um.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/pseudo_resistor.sp
.param vdd=1.8
.options gmin=1e-15

* output at VCM, restore open
bout out  0 v = 0.70*(temper + 273.15)/300.15
vrst rstb 0 {vdd}
xpr  sum out rstb 0 pseudo_resistor

* summing node: Cin, Cinj and Cf to AC ground
csum sum 0 55.5p

* well junctions, added by the bench
xw1  0 xpr.w1 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=26
xw2  0 xpr.w2 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=26
xw3  0 xpr.w3 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=26
xw4  0 xpr.w4 sky130_fd_pr__model__parasitic__diode_pd2nw area=36 perim=26

.control
set num_threads=1
op
let shift_mv = 1000*(v(out) - v(sum))
print shift_mv
.endc
.end
