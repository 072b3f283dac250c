* ------------------------------------------------------------------------------
* bias.sp : PTAT current reference, start-up and VCM
* ------------------------------------------------------------------------------

.subckt bias VCM IBP_OTA IBN_OTA IBP_CMFB IBP_REL VDD VSS

* ------------------------------------------------------------------------------
* PTAT core
* ------------------------------------------------------------------------------

* pnp pair, 1:8
xq1    VSS VSS emitter1  sky130_fd_pr__pnp_05v5_W3p40L3p40  $ centre of the 3 x 3 array
xq8a   VSS VSS emitter8  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8b   VSS VSS emitter8  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8c   VSS VSS emitter8  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8d   VSS VSS emitter8  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8e   VSS VSS emitter8  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8f   VSS VSS emitter8  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8g   VSS VSS emitter8  sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8h   VSS VSS emitter8  sky130_fd_pr__pnp_05v5_W3p40L3p40

* NMOS pair, weak inversion for a low gate-source voltage
xmn1   ngate ngate emitter1 VSS  sky130_fd_pr__nfet_01v8_lvt w=28 l=8 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74  $ wide, 0.17 V branch margin at ss 1.62 V 0 C
xmn2   pgate ngate rtop     VSS  sky130_fd_pr__nfet_01v8_lvt w=28 l=8 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74  $ L 8 halves the supply drift of VCM against L 4

* PMOS mirror, unit finger W 7 L 8 carries 0.25 uA
xmp1   ngate pgate VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=28 l=8 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74  $ 4 fingers, 1 uA branch
xmp2   pgate pgate VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=28 l=8 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74  $ 4 fingers, 1 uA branch

* PTAT resistor, two units
xrp1   rtop     rmid     VSS  sky130_fd_pr__res_high_po w=0.69 l=56     $ unit of both strings, 27 kOhm
xrp2   rmid     emitter8 VSS  sky130_fd_pr__res_high_po w=0.69 l=56     $ 2 units set 1 uA from 55 mV at tt

* VCM string, 26 units
xrv1   VCM      vstring1 VSS  sky130_fd_pr__res_high_po w=0.69 l=56  $ 13 times the PTAT resistor, 0.72 V at tt
xrv2   vstring1 vstring2 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv3   vstring2 vstring3 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv4   vstring3 vstring4 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv5   vstring4 vstring5 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv6   vstring5 vstring6 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv7   vstring6 vstring7 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv8   vstring7 vstring8 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv9   vstring8 vstring9 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv10  vstring9 vstring10 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv11  vstring10 vstring11 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv12  vstring11 vstring12 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv13  vstring12 vstring13 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv14  vstring13 vstring14 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv15  vstring14 vstring15 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv16  vstring15 vstring16 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv17  vstring16 vstring17 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv18  vstring17 vstring18 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv19  vstring18 vstring19 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv20  vstring19 vstring20 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv21  vstring20 vstring21 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv22  vstring21 vstring22 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv23  vstring22 vstring23 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv24  vstring23 vstring24 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv25  vstring24 vstring25 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv26  vstring25 VSS      VSS  sky130_fd_pr__res_high_po w=0.69 l=56

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* VCM current and decoupling
* The string leaves VCM at 0.7 MOhm. 10 pF damps charge kicks from the bus
* switch and the cmfb gates, and with the 20 pF bus on VCM still settles within
* 100 us of power-up. The 100 pF test-mode step is beyond any practical size.
xmp3   VCM   pgate VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=28 l=8 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74  $ 4 fingers, 1 uA into the string
xcv1   VCM   VSS  sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF
xcv2   VCM   VSS  sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF

* IBN_OTA source
xmp4   IBN_OTA pgate VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=14 l=8 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16  $ 2 fingers, 0.5 uA

* sink reference, 0.25 uA
xmp5   sinkgate pgate VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ 1 finger, 0.25 uA
xmn3   sinkgate sinkgate VSS VSS  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long, since the output pins sit 0.5 V to 1 V higher

* IBP sinks
xmn4   IBP_OTA  sinkgate VSS VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 2 fingers, 0.5 uA
xmn5   IBP_CMFB sinkgate VSS VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 2 fingers, 0.5 uA
xmn6   IBP_REL  sinkgate VSS VSS  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 finger, 0.25 uA

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

xms1   start ngate VDD VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, 16 nA at most once ngate is up
xms2   start ngate VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ overpowers xms1 once the core runs
xms3   pgate start VSS VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls pgate down while start is high

.ends bias
