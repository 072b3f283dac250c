* ------------------------------------------------------------------------------
* restore_ramp.sp : two-step soft release of the restore switches
* ------------------------------------------------------------------------------

.subckt restore_ramp RESTORE GATE VCM IREF VDD VSS

* ------------------------------------------------------------------------------
* Current reference from IREF
* ------------------------------------------------------------------------------

xpref  IREF   IREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=40   l=1  nf=4 ad=5.8    as=8.7    pd=41.16 ps=61.74  $ 0.25 uA, weak inversion
xpfast fast   IREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=1  nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ 80 nA step current
xpup   trip   IREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 1.1 nA comparator load
xpnref nref   IREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 0.45 nA into the NMOS reference
xnref  nref   nref  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ramp source
* Seven W 1 L 20 devices in series give 80 pA at tt, so GATE rises at 4 V/s
* on 20 pF. Narrow lvt devices carry far more current a square than the wide
* reference, so the ratio was set by simulation, not by W/L.
xpr1   ramp1  IREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpr2   ramp2  IREF  ramp1  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpr3   ramp3  IREF  ramp2  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpr4   ramp4  IREF  ramp3  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpr5   ramp5  IREF  ramp4  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpr6   ramp6  IREF  ramp5  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpr7   GATE   IREF  ramp6  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Edge of conduction
* ------------------------------------------------------------------------------

* Two copies of one restore switch, with source and n-well on VCM, hold edge
* high while they carry more than the 90 pA sink. The step stops about there,
* and the comparator delay carries GATE some way past it (far at ff 70 C).
xrepa  edge   GATE  VCM    VCM  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as a restore switch
xrepb  edge   GATE  VCM    VCM  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnedge edge   nref  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 90 pA, L 20 fails the ss 0 C operating point
xncomp trip   edge  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small gate on the slow edge node

* step switch
* A regular-threshold device keeps the off-state leakage into GATE far below
* the ramp current at ff 70 C.
xpstep GATE   trip  fast   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* GATE reset and ramp capacitor
* ------------------------------------------------------------------------------

xnrst  GATE   RESTORE VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=2  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 2 for low leakage, clears GATE within 4 us
xcramp GATE   VSS   sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF, 10000 um2

* wire load estimate
cwgate GATE   VSS   20f
cwiref IREF   VSS   5f
cwedge edge   VSS   2f
cwtrip trip   VSS   2f

.ends restore_ramp
