* ------------------------------------------------------------------------------
* lead_off.sp : DC leads-off currents and comparators
* ------------------------------------------------------------------------------

.subckt lead_off INP INN LO_P LO_N IBP EN EN_B VDD VSS

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* PMOS unit lvt W 1 L 8 at 15 nA, NMOS unit W 1 L 8 at 15 nA
xpr1   pref   pref   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 4 units, 60 nA from IBP
xpr2   pref   pref   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpr3   pref   pref   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpr4   pref   pref   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpsw   pref   EN_B   IBP    VDD  sky130_fd_pr__pfet_01v8     w=2    l=0.5 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ not lvt, which leaks 39 nA when off at ff 70 C
xpnb   nref   pref   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xnref  nref   nref   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58

* disable
xpoff  pref   EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnoff  nref   EN_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xioff  IBP    EN_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Leads-off currents
* ------------------------------------------------------------------------------

* One unit over six in series, 2.8 nA at tt: the least that lifts an open INP
* over its threshold against the S_CM switch leakage at ff 70 C, which grows
* tenfold for every 0.1 V that AP comes closer to VDD.
xup1   up1    pref   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xup2   up2    pref   up1    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xup3   up3    pref   up2    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xup4   up4    pref   up3    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xup5   up5    pref   up4    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xup6   INP    pref   up5    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58

* The NMOS side takes one unit more, since its mirror from pref gives 3% to
* 12% more current than the PMOS side.
xdn1   INN    nref   dn6    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xdn2   dn6    nref   dn5    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xdn3   dn5    nref   dn4    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xdn4   dn4    nref   dn3    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xdn5   dn3    nref   dn2    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xdn6   dn2    nref   dn1    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xdn7   dn1    nref   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* INP comparator
* ------------------------------------------------------------------------------

* The threshold is VDD less two PTAT terms: 60 nA over 57 resistor units and
* the pair's built-in offset nVt ln(64) from an 8:1 pair and an 8:1 load. Both
* track VCM, so the margin above VCM + 0.3 V holds over temperature.
xpt1   phigh  nref   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 4 units, 60 nA
xpt2   phigh  nref   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpt3   phigh  nref   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpt4   phigh  nref   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58

* pair and load
xptail psrc   nref   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 15 nA
xpi1   pdiode INP    psrc   VSS  sky130_fd_pr__nfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 8 units
xpi2   pdiode INP    psrc   VSS  sky130_fd_pr__nfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpi3   pdiode INP    psrc   VSS  sky130_fd_pr__nfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpi4   pdiode INP    psrc   VSS  sky130_fd_pr__nfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpi5   pdiode INP    psrc   VSS  sky130_fd_pr__nfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpi6   pdiode INP    psrc   VSS  sky130_fd_pr__nfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpi7   pdiode INP    psrc   VSS  sky130_fd_pr__nfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpi8   pdiode INP    psrc   VSS  sky130_fd_pr__nfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58
xprf   pout   phigh  psrc   VSS  sky130_fd_pr__nfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpld   pdiode pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpm1   pout   pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 8 units
xpm2   pout   pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpm3   pout   pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpm4   pout   pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpm5   pout   pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpm6   pout   pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpm7   pout   pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpm8   pout   pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58

* hysteresis, eight more load units while flagged
xph1   phys   pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xph2   phys   pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xph3   phys   pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xph4   phys   pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xph5   phys   pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xph6   phys   pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xph7   phys   pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xph8   phys   pdiode VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xphsw  pout   pdet   phys   VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gain stage, pdet low while flagged
* L 4 keeps the off current of the lvt device below 1 nA at ff 70 C.
xpgain pdet   pout   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xpsink pdet   nref   VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 15 nA

* disable
xpoutd pout   EN     VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdetd pdet   EN_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 57 units, 108 mV at tt
xrth1  VDD    rth1   VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth2  rth1   rth2   VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth3  rth2   rth3   VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth4  rth3   rth4   VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth5  rth4   rth5   VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth6  rth5   rth6   VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth7  rth6   rth7   VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth8  rth7   rth8   VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth9  rth8   rth9   VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth10 rth9   rth10  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth11 rth10  rth11  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth12 rth11  rth12  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth13 rth12  rth13  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth14 rth13  rth14  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth15 rth14  rth15  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth16 rth15  rth16  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth17 rth16  rth17  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth18 rth17  rth18  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth19 rth18  rth19  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth20 rth19  rth20  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth21 rth20  rth21  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth22 rth21  rth22  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth23 rth22  rth23  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth24 rth23  rth24  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth25 rth24  rth25  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth26 rth25  rth26  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth27 rth26  rth27  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth28 rth27  rth28  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth29 rth28  rth29  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth30 rth29  rth30  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth31 rth30  rth31  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth32 rth31  rth32  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth33 rth32  rth33  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth34 rth33  rth34  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth35 rth34  rth35  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth36 rth35  rth36  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth37 rth36  rth37  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth38 rth37  rth38  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth39 rth38  rth39  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth40 rth39  rth40  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth41 rth40  rth41  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth42 rth41  rth42  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth43 rth42  rth43  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth44 rth43  rth44  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth45 rth44  rth45  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth46 rth45  rth46  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth47 rth46  rth47  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth48 rth47  rth48  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth49 rth48  rth49  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth50 rth49  rth50  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth51 rth50  rth51  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth52 rth51  rth52  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth53 rth52  rth53  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth54 rth53  rth54  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth55 rth54  rth55  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth56 rth55  rth56  VSS  sky130_fd_pr__res_high_po w=0.69 l=56
xrth57 rth56  phigh  VSS  sky130_fd_pr__res_high_po w=0.69 l=56

* ------------------------------------------------------------------------------
* INN comparator
* ------------------------------------------------------------------------------

* The threshold is the pair's built-in offset above VSS, nVt ln(16) from an
* 8:1 pair and a 2:1 load, about 0.15 V at tt. The pair has its own n-well on
* its sources, so the slope factor carries no body effect.
xntail nsrc   pref   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 15 nA

* pair and load
xni1   ndiode INN    nsrc   nsrc sky130_fd_pr__pfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 8 units
xni2   ndiode INN    nsrc   nsrc sky130_fd_pr__pfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58
xni3   ndiode INN    nsrc   nsrc sky130_fd_pr__pfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58
xni4   ndiode INN    nsrc   nsrc sky130_fd_pr__pfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58
xni5   ndiode INN    nsrc   nsrc sky130_fd_pr__pfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58
xni6   ndiode INN    nsrc   nsrc sky130_fd_pr__pfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58
xni7   ndiode INN    nsrc   nsrc sky130_fd_pr__pfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58
xni8   ndiode INN    nsrc   nsrc sky130_fd_pr__pfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58
xnref  nout   VSS    nsrc   nsrc sky130_fd_pr__pfet_01v8     w=1    l=2   ad=0.29   as=0.29   pd=2.58 ps=2.58
xnld   ndiode ndiode VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xnm1   nout   ndiode VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 2 units
xnm2   nout   ndiode VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58

* hysteresis, two more load units while flagged
xnh1   nhys   ndiode VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xnh2   nhys   ndiode VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=4   ad=0.29   as=0.29   pd=2.58 ps=2.58
xnhsw  nout   ndet   nhys   VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gain stage, ndet high while flagged
xngain ndet   nout   VSS    VSS  sky130_fd_pr__nfet_01v8_lvt w=1    l=1   ad=0.29   as=0.29   pd=2.58 ps=2.58
xnload ndet   pref   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 15 nA

* disable
xnoutd nout   EN_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndetd ndet   EN_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

* The outputs wait for ready, which a half unit charges on 0.3 pF once the
* reference runs. The comparators start from their parked states, so without
* it LOD could pulse for a few microseconds at every enable.
xrdy1  rdy1   pref   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xrdy2  ready  pref   rdy1   VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29   as=0.29   pd=2.58 ps=2.58
xrdyd  ready  EN_B   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrdy  ready  VSS    sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ 0.3 pF, about 30 us

* ready inverter
xwp    wait   ready  VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwn    wait   ready  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LO_P, NOR of pdet and wait
xopp1  opm    pdet   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xopp2  LO_P   wait   opm    VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xopn1  LO_P   pdet   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xopn2  LO_P   wait   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ndet inverter
xcp    nclear ndet   VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn    nclear ndet   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LO_N, NOR of nclear and wait
xonp1  omn    nclear VDD    VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xonp2  LO_N   wait   omn    VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xonn1  LO_N   nclear VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xonn2  LO_N   wait   VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimate
cwinp  INP    VSS 20f
cwinn  INN    VSS 20f
cwpref pref   VSS 10f
cwnref nref   VSS 10f
cwlop  LO_P   VSS 5f
cwlon  LO_N   VSS 5f

.ends lead_off
