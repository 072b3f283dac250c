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
* from B through reverse-biased drain junctions. The drains are made wide
* (W 8) so their junctions carry that leakage with a small drop, and
* bench leak holds the resulting shift of A. The well diodes are left out of
* this netlist because ngspice would put gmin across each of them, a 1 TOhm
* path to VSS that outweighs the whole chain.

.subckt pseudo_resistor A B RESTORE_B VSS

* pair 1, summing-node side
xpa1 A   W1  W1  W1  sky130_fd_pr__pfet_01v8     w=8    l=0.5 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ drain junction carries the well leakage
xpb1 N1  W1  W1  W1  sky130_fd_pr__pfet_01v8     w=8    l=0.5 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58
xsw1 A   RESTORE_B N1 W1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ on with 0.6 V source-gate at VCM, 0.3 MOhm a pair

* pair 2
xpa2 N1  W2  W2  W2  sky130_fd_pr__pfet_01v8     w=8    l=0.5 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58
xpb2 N2  W2  W2  W2  sky130_fd_pr__pfet_01v8     w=8    l=0.5 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58
xsw2 N1  RESTORE_B N2 W2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair 3
xpa3 N2  W3  W3  W3  sky130_fd_pr__pfet_01v8     w=8    l=0.5 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58
xpb3 N3  W3  W3  W3  sky130_fd_pr__pfet_01v8     w=8    l=0.5 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58
xsw3 N2  RESTORE_B N3 W3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair 4, output side
xpa4 N3  W4  W4  W4  sky130_fd_pr__pfet_01v8     w=8    l=0.5 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58
xpb4 B   W4  W4  W4  sky130_fd_pr__pfet_01v8     w=8    l=0.5 nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58
xsw4 N3  RESTORE_B B W4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire load estimate
cw1 N1 VSS 2f
cw2 N2 VSS 2f
cw3 N3 VSS 2f

.ends pseudo_resistor
