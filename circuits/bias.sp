* ------------------------------------------------------------------------------
* bias.sp : PTAT current reference, start-up and VCM
* ------------------------------------------------------------------------------

.subckt bias VCM IBP_OTA IBN_OTA IBP_CMFB IBP_REL IBP_RLD IBP_LO EN EN_B VDD VSS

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
xmn1   ngate ngate emitter1 VSS  sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ wide, 0.20 V branch margin at ss 1.62 V 0 C
xmn2   pgate ngate rtop     VSS  sky130_fd_pr__nfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ L 8 halves the supply drift of VCM against L 4

* PMOS mirror, unit finger W 7 L 8 carries 0.25 uA
xmp1   ngate pgate VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ 1 finger, 0.25 uA branch
xmp2   pgate pgate VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ 1 finger, 0.25 uA branch

* PTAT resistor, eight units
xrp1   rtop     rp1      VSS  sky130_fd_pr__res_high_po w=0.69 l=56     $ unit of both strings, 27 kOhm
xrp2   rp1      rp2      VSS  sky130_fd_pr__res_high_po w=0.69 l=56     $ 8 units set 0.25 uA from 55 mV at tt
xrp3   rp2      rp3      VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrp4   rp3      rp4      VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrp5   rp4      rp5      VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrp6   rp5      rp6      VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrp7   rp6      rp7      VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrp8   rp7      emitter8 VSS  sky130_fd_pr__res_high_po w=0.69 l=56

* VCM string, 52 units
xrv1   VCM       vstring1  VSS  sky130_fd_pr__res_high_po w=0.69 l=56  $ 6.5 times the PTAT resistor at twice its current, 0.72 V at tt
xrv2   vstring1  vstring2  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv3   vstring2  vstring3  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv4   vstring3  vstring4  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv5   vstring4  vstring5  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv6   vstring5  vstring6  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv7   vstring6  vstring7  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv8   vstring7  vstring8  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv9   vstring8  vstring9  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv10  vstring9  vstring10 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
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
xrv26  vstring25 vstring26 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv27  vstring26 vstring27 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv28  vstring27 vstring28 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv29  vstring28 vstring29 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv30  vstring29 vstring30 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv31  vstring30 vstring31 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv32  vstring31 vstring32 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv33  vstring32 vstring33 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv34  vstring33 vstring34 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv35  vstring34 vstring35 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv36  vstring35 vstring36 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv37  vstring36 vstring37 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv38  vstring37 vstring38 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv39  vstring38 vstring39 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv40  vstring39 vstring40 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv41  vstring40 vstring41 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv42  vstring41 vstring42 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv43  vstring42 vstring43 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv44  vstring43 vstring44 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv45  vstring44 vstring45 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv46  vstring45 vstring46 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv47  vstring46 vstring47 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv48  vstring47 vstring48 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv49  vstring48 vstring49 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv50  vstring49 vstring50 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv51  vstring50 vstring51 VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrv52  vstring51 VSS       VSS  sky130_fd_pr__res_high_po w=0.69 l=56

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* VCM current and decoupling
* The string leaves VCM at 1.4 MOhm, so 5 pF keeps the 7 us time constant of
* 0.7 MOhm and 10 pF. With the 20 pF bus on VCM it settles within 170 us of
* power-up. The 100 pF test-mode step is beyond any practical size.
xmp3   VCM   pgate VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=14 l=8 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16  $ 2 fingers, 0.5 uA into the string
xcv1   VCM   VSS  sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF

* IBN_OTA source
xmp4   IBN_OTA pgate VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=14 l=8 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16  $ 2 fingers, 0.5 uA

* sink reference, 0.25 uA
xmp5   sinkgate pgate VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ 1 finger, 0.25 uA
xmn3   sinkgate sinkgate VSS VSS  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long, since the output pins sit 0.5 V to 1 V higher

* IBP sinks
xmn4   IBP_OTA  sinkgate VSS VSS  sky130_fd_pr__nfet_01v8 w=4 l=8 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 2 fingers, 0.5 uA
xmn5   IBP_CMFB sinkgate VSS VSS  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 finger, 0.25 uA
xmn6   IBP_REL  sinkgate VSS VSS  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 finger, 0.25 uA
xmn7   IBP_RLD  sinkgate VSS VSS  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 1 finger, 0.25 uA
xmn8a  IBP_LO   sinkgate lo1 VSS  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 fingers in series, 60 nA
xmn8b  lo1      sinkgate lo2 VSS  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn8c  lo2      sinkgate lo3 VSS  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn8d  lo3      sinkgate VSS VSS  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------

xms1   start ngate sup VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, 25 nA at most once ngate is up
xms2   start ngate VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ overpowers xms1 once the core runs
xms3   pgate start VSS VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls pgate down while start is high

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

* EN low turns every PMOS mirror off through pgate and holds start and
* sinkgate low. The start-up pull-up gets a series switch, because with ngate
* low it would otherwise pull start up against xmen3 for the whole shutdown.
* xmen1 is drawn as a mirror finger, which fits its row and widens no column.
xmen1  pgate    EN   VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58  $ off leakage 1e-4 of the branch
xmen2  sup      EN_B VDD VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ in the start-up row
xmen3  start    EN_B VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ beside xms2
xmen4  sinkgate EN_B VSS VSS  sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ in the sink row

.ends bias
