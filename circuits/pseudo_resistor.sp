* ------------------------------------------------------------------------------
* pseudo_resistor.sp : feedback pseudo-resistor with fast-restore switches
* ------------------------------------------------------------------------------
* Four back-to-back pfet_01v8 pairs in series from A (summing node) to B
* (output). Gate, bulk and shared source of each pair sit on the pair's middle
* node, its own n-well, so the pair conducts through its two drain junctions.
* Each restore switch shares its pair's n-well, so no junction on A sees more
* than an eighth of the output swing.
*
* Each floating n-well also leaks to the substrate, and that current must come
* from B through the drain junctions. The drains are made wide (W 18) so that
* they carry the leakage of a well of 72 um2 and 52 um with a small drop, and
* bench leak holds the resulting shift of A. The well diodes are left out of
* this netlist because ngspice would put gmin across each of them, a 1 TOhm
* path to VSS that outweighs the whole chain.
*
* After release, each switch gate follows its own n-well. An lvt follower in
* its own p-well holds the gate one gate-source voltage below the well, at the
* current that restore_ramp sets in a replica at VCM, so the switch
* conductance no longer moves with the signal on the well. A second follower
* from GATE keeps the gate from falling below GATE, which takes over where the
* follower current is too small to follow the well (ff 70 C) and holds the
* switch off once GATE has reached VDD.
*
* The well is a floating node, so every follower is small and stays in weak
* inversion. A pass device separates it from the switch gate, which is held at
* VSS during restore. The gate-to-body capacitance of a large follower (W 10)
* moved each well by up to 0.7 V at release.

.subckt pseudo_resistor A B GATE NBIAS RESTORE RESTORE_B VDD VSS

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------

* pair 1, summing-node side
xpa1 A   W1  W1  W1  sky130_fd_pr__pfet_01v8     w=18   l=0.5 nf=1 ad=5.22   as=5.22   pd=36.58 ps=36.58  $ drains carry a 72 um2 well's leakage
xpb1 N1  W1  W1  W1  sky130_fd_pr__pfet_01v8     w=18   l=0.5 nf=1 ad=5.22   as=5.22   pd=36.58 ps=36.58
xsw1 A   G1  N1  W1  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 1.9 MOhm on at ss 0 C; L 2 eases the follower current

* pair 2
xpa2 N1  W2  W2  W2  sky130_fd_pr__pfet_01v8     w=18   l=0.5 nf=1 ad=5.22   as=5.22   pd=36.58 ps=36.58
xpb2 N2  W2  W2  W2  sky130_fd_pr__pfet_01v8     w=18   l=0.5 nf=1 ad=5.22   as=5.22   pd=36.58 ps=36.58
xsw2 N1  G2  N2  W2  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* pair 3
xpa3 N2  W3  W3  W3  sky130_fd_pr__pfet_01v8     w=18   l=0.5 nf=1 ad=5.22   as=5.22   pd=36.58 ps=36.58
xpb3 N3  W3  W3  W3  sky130_fd_pr__pfet_01v8     w=18   l=0.5 nf=1 ad=5.22   as=5.22   pd=36.58 ps=36.58
xsw3 N2  G3  N3  W3  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* pair 4, output side
xpa4 N3  W4  W4  W4  sky130_fd_pr__pfet_01v8     w=18   l=0.5 nf=1 ad=5.22   as=5.22   pd=36.58 ps=36.58
xpb4 B   W4  W4  W4  sky130_fd_pr__pfet_01v8     w=18   l=0.5 nf=1 ad=5.22   as=5.22   pd=36.58 ps=36.58
xsw4 N3  G4  B   W4  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Switch gate drive, one a pair
* ------------------------------------------------------------------------------

* pair 1
xfo1 VDD W1  F1  F1  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=1   nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ as the replica in restore_ramp; L 1 keeps DIBL low
xfg1 VDD GATE F1 F1 sky130_fd_pr__nfet_01v8_lvt w=1.5  l=1   nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
xsk1 F1  NBIAS VSS VSS sky130_fd_pr__nfet_01v8   w=1    l=2   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ copy of the replica current
xps1 F1  RESTORE_B G1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ open during restore
xpd1 G1  RESTORE VSS VSS sky130_fd_pr__nfet_01v8    w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ switch on during restore

* pair 2
xfo2 VDD W2  F2  F2  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=1   nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
xfg2 VDD GATE F2 F2 sky130_fd_pr__nfet_01v8_lvt w=1.5  l=1   nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
xsk2 F2  NBIAS VSS VSS sky130_fd_pr__nfet_01v8   w=1    l=2   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xps2 F2  RESTORE_B G2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2 G2  RESTORE VSS VSS sky130_fd_pr__nfet_01v8    w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* pair 3
xfo3 VDD W3  F3  F3  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=1   nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
xfg3 VDD GATE F3 F3 sky130_fd_pr__nfet_01v8_lvt w=1.5  l=1   nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
xsk3 F3  NBIAS VSS VSS sky130_fd_pr__nfet_01v8   w=1    l=2   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xps3 F3  RESTORE_B G3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd3 G3  RESTORE VSS VSS sky130_fd_pr__nfet_01v8    w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* pair 4
xfo4 VDD W4  F4  F4  sky130_fd_pr__nfet_01v8_lvt w=1.5  l=1   nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
xfg4 VDD GATE F4 F4 sky130_fd_pr__nfet_01v8_lvt w=1.5  l=1   nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
xsk4 F4  NBIAS VSS VSS sky130_fd_pr__nfet_01v8   w=1    l=2   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xps4 F4  RESTORE_B G4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd4 G4  RESTORE VSS VSS sky130_fd_pr__nfet_01v8    w=0.42 l=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Wire load estimate
* ------------------------------------------------------------------------------

cw1  N1  VSS 2f
cw2  N2  VSS 2f
cw3  N3  VSS 2f
cg1  G1  VSS 2f
cg2  G2  VSS 2f
cg3  G3  VSS 2f
cg4  G4  VSS 2f

.ends pseudo_resistor
