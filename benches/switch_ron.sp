* Maplead switch_ron: electrode switch on-resistance over the input range
* ------------------------------------------------------------------------------
* switch_ron.sp : S_EL resistance from 0.3 V to 1.5 V
* ------------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/input_switches.sp
.param vdd=1.8

* supply and gate drive, normal mode
vdd  vdd 0 {vdd}
vel  el  0 {vdd}
velb elb 0 0
voff off 0 0
vofb offb 0 {vdd}

* electrode swept, Cin side 1 mV above it
vin  in  0 0.9
vcap a   in 1m
vcm  vcm 0 0.7
xsw  in in vcm a b el elb off offb off offb off offb vdd 0 input_switches

.control
set num_threads=1
dc vin 0.3 1.5 0.01
let ron = 1m/abs(i(vcap))
meas dc ron_max_ohm max ron
meas dc ron_min_ohm min ron
.endc
.end
