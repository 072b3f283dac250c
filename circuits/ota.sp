* ------------------------------------------------------------------------------
* ota.sp : folded-cascode OTA, lvt PMOS input pair
* ------------------------------------------------------------------------------

.subckt ota XP XN OUTP OUTN CMC IBP IBN VDD VSS

* ------------------------------------------------------------------------------
* PMOS bias from IBP
* ------------------------------------------------------------------------------

* IBP is the PMOS cascode gate. XRBP lifts vbp above it, so that one 0.5 uA
* current sets both gates. Its length splits the headroom between XPB2, which
* has least at 70 C with the fast lvt threshold and low resistors, and XPB1
* with the top sources, which have least at 0 C. Both keep 65 mV or more at
* 1.62 V.
XPB1   nbp    vbp   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=7.5  l=10 nf=1  ad=2.175 as=2.175 pd=15.58 ps=15.58  $ unit source, 0.5 uA
XPB2   vbp    IBP   nbp    VDD    sky130_fd_pr__pfet_01v8_lvt w=12   l=2  nf=1  ad=3.48  as=3.48  pd=24.58 ps=24.58  $ unit cascode, wide for a low Vdsat
XRBP1  vbp    bp1   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30                                            $ ten segments, 0.14 V at tt
XRBP2  bp1    bp2   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBP3  bp2    bp3   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBP4  bp3    bp4   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBP5  bp4    bp5   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBP6  bp5    bp6   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBP7  bp6    bp7   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBP8  bp7    bp8   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBP9  bp8    bp9   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBP10 bp9    IBP   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30

* ------------------------------------------------------------------------------
* NMOS bias
* ------------------------------------------------------------------------------

* The sink reference takes its 0.5 uA from a PMOS unit beside XPB1, not from
* IBN. The two bias pins differ by up to 5% at the skewed corners, and the trim
* would have to absorb seven times that difference as a common-mode error.
XPB3   nbr    vbp   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=7.5  l=10 nf=1  ad=2.175 as=2.175 pd=15.58 ps=15.58  $ unit source, 0.5 uA
XPB4   vbn    IBP   nbr    VDD    sky130_fd_pr__pfet_01v8_lvt w=12   l=2  nf=1  ad=3.48  as=3.48  pd=24.58 ps=24.58  $ as XPB2

* XRDB1 to XRDB7 are seven segments equal to XRDP, heads included, so the sink
* ratio is exact.
XNB1   nbn    vbn   dbn    VSS    sky130_fd_pr__nfet_01v8     w=33   l=20 nf=1  ad=9.57  as=9.57  pd=66.58 ps=66.58  $ unit sink, 0.5 uA
XNB2   vbn    IBN   nbn    VSS    sky130_fd_pr__nfet_01v8     w=8    l=4  nf=1  ad=2.32  as=2.32  pd=16.58 ps=16.58  $ unit cascode, density of XNCP
XRDB1  dbn    db1   VSS           sky130_fd_pr__res_high_po   w=0.35 l=20
XRDB2  db1    db2   VSS           sky130_fd_pr__res_high_po   w=0.35 l=20
XRDB3  db2    db3   VSS           sky130_fd_pr__res_high_po   w=0.35 l=20
XRDB4  db3    db4   VSS           sky130_fd_pr__res_high_po   w=0.35 l=20
XRDB5  db4    db5   VSS           sky130_fd_pr__res_high_po   w=0.35 l=20
XRDB6  db5    db6   VSS           sky130_fd_pr__res_high_po   w=0.35 l=20
XRDB7  db6    VSS   VSS           sky130_fd_pr__res_high_po   w=0.35 l=20

* NMOS cascode gate
* IBN only sets the cascode gates, about 0.2 V above vbn, so an error in its
* current moves the folding nodes by a few millivolts and sets no current.
XRBN1  IBN    bn1   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30                                            $ twenty segments, 0.3 V, the XRDB drop plus 0.2 V
XRBN2  bn1    bn2   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN3  bn2    bn3   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN4  bn3    bn4   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN5  bn4    bn5   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN6  bn5    bn6   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN7  bn6    bn7   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN8  bn7    bn8   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN9  bn8    bn9   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN10 bn9    bn10  VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN11 bn10   bn11  VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN12 bn11   bn12  VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN13 bn12   bn13  VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN14 bn13   bn14  VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN15 bn14   bn15  VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN16 bn15   bn16  VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN17 bn16   bn17  VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN18 bn17   bn18  VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN19 bn18   bn19  VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XRBN20 bn19   gbn   VSS           sky130_fd_pr__res_high_po   w=0.35 l=30
XNB3   gbn    gbn   VSS    VSS    sky130_fd_pr__nfet_01v8     w=33   l=20 nf=1  ad=9.57  as=9.57  pd=66.58 ps=66.58  $ as XNB1

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------

* XP folds into the OUTN branch, so XP rising pulls OUTN down. The pair has its
* own n-well on the tail, which keeps the body effect out of the input stack.
XT     tail   vbp   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=90   l=10 nf=12 ad=13.05 as=15.22 pd=93.48 ps=109.1  $ 12 units, 6 uA
XIP    foldn  XP    tail   tail   sky130_fd_pr__pfet_01v8_lvt w=200  l=4  nf=10 ad=34.8  as=29    pd=243.5 ps=202.9  $ 800 um2, gm/Id 17, both end drains of the ABBA row
XIN    foldp  XN    tail   tail   sky130_fd_pr__pfet_01v8_lvt w=200  l=4  nf=10 ad=29    as=29    pd=202.9 ps=202.9  $ 800 um2, gm/Id 17, tail strips shared with XIP

* ------------------------------------------------------------------------------
* Folding sinks
* ------------------------------------------------------------------------------

* Each side is nine units of W 33 L 20 (6000 um2). Seven carry the fixed 3.5 uA
* over a 70 mV res_high_po degeneration, which cuts their flicker noise about
* six times. The cascode gate leaves the sink itself about 0.17 V, so the
* folding node stays near 0.24 V and the low output swing keeps its margin.
* The other two units are the 1 uA trim, driven by CMC.
XSP    foldp  vbn   degp   VSS    sky130_fd_pr__nfet_01v8     w=231  l=20 nf=7  ad=38.28 as=38.28 pd=266.3 ps=266.3  $ 7 units, 3.5 uA
XSN    foldn  vbn   degn   VSS    sky130_fd_pr__nfet_01v8     w=231  l=20 nf=7  ad=38.28 as=38.28 pd=266.3 ps=266.3  $ 7 units, 3.5 uA
XRDP   degp   VSS   VSS           sky130_fd_pr__res_high_po   w=0.35 l=20
XRDN   degn   VSS   VSS           sky130_fd_pr__res_high_po   w=0.35 l=20
XTP    foldp  CMC   VSS    VSS    sky130_fd_pr__nfet_01v8     w=66   l=20 nf=2  ad=9.57  as=19.14 pd=66.58 ps=133.2  $ 2 units, 1 uA trim
XTN    foldn  CMC   VSS    VSS    sky130_fd_pr__nfet_01v8     w=66   l=20 nf=2  ad=9.57  as=19.14 pd=66.58 ps=133.2  $ 2 units, 1 uA trim

* XDC is the reference of the trim sinks, one of the same units in their row,
* so the mirror that sets the output common mode is drawn interleaved. The wide
* lvt device above it holds its drain near the 0.2 V that the trim sinks see,
* to avoid a mirror error that would offset the output common mode.
XDCC   CMC    CMC   dcm    VSS    sky130_fd_pr__nfet_01v8_lvt w=100  l=2  nf=2  ad=14.5  as=29    pd=100.6 ps=201.2  $ self-cascode, 15 times XDC
XDC    dcm    CMC   VSS    VSS    sky130_fd_pr__nfet_01v8     w=66   l=20 nf=2  ad=9.57  as=19.14 pd=66.58 ps=133.2  $ 1 uA at balance

* ------------------------------------------------------------------------------
* Output branches
* ------------------------------------------------------------------------------

XNCP   OUTP   IBN   foldp  VSS    sky130_fd_pr__nfet_01v8     w=24   l=4  nf=3  ad=4.64  as=4.64  pd=33.16 ps=33.16  $ 3 units, 1.5 uA
XNCN   OUTN   IBN   foldn  VSS    sky130_fd_pr__nfet_01v8     w=24   l=4  nf=3  ad=4.64  as=4.64  pd=33.16 ps=33.16  $ 3 units, 1.5 uA
XPCP   OUTP   IBP   srcp   VDD    sky130_fd_pr__pfet_01v8_lvt w=36   l=2  nf=3  ad=6.96  as=6.96  pd=49.16 ps=49.16  $ 3 units of XPB2, 1.5 uA
XPCN   OUTN   IBP   srcn   VDD    sky130_fd_pr__pfet_01v8_lvt w=36   l=2  nf=3  ad=6.96  as=6.96  pd=49.16 ps=49.16  $ 3 units of XPB2, 1.5 uA
XPSP   srcp   vbp   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=22.5 l=10 nf=3  ad=4.35  as=4.35  pd=31.16 ps=31.16  $ 3 units, 1.5 uA
XPSN   srcn   vbp   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=22.5 l=10 nf=3  ad=4.35  as=4.35  pd=31.16 ps=31.16  $ 3 units, 1.5 uA

.ends ota
