* ------------------------------------------------------------------------------
* input_switches.sp : electrode, common-mode and injection switches, one side
* ------------------------------------------------------------------------------
* A is the bottom plate of Cin, B the bottom plate of Cinj. Each switch is an
* lvt transmission gate, since a standard-Vt pair leaves a dead band near
* mid-rail at 1.62 V and 0 C.

.subckt input_switches IN TST VCM A B EL EL_B CM CM_B INJ INJ_B INJCM INJCM_B VDD VSS

* S_EL, electrode to Cin
xeln IN  EL   A VSS sky130_fd_pr__nfet_01v8_lvt w=5  l=0.35 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ under 1.5 kOhm with xelp, 0.3 V to 1.5 V at ss 1.62 V 0 C
xelp IN  EL_B A VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16  $ carries the upper half of the input range

* S_CM, VCM to Cin in test mode
xcmn VCM CM   A VSS sky130_fd_pr__nfet_01v8_lvt w=1  l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ only holds a DC level
xcmp VCM CM_B A VDD sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* S_INJ, test tone to Cinj
xinn TST INJ   B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 5 pF load, kOhms are enough at 100 Hz
xinp TST INJ_B B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* S_INJCM, VCM to Cinj in normal mode
xicn VCM INJCM   B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xicp VCM INJCM_B B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimate
cwa A VSS 20f
cwb B VSS 10f

.ends input_switches
