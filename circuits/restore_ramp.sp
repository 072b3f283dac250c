* ------------------------------------------------------------------------------
* restore_ramp.sp : two-step soft release of the restore switches
* ------------------------------------------------------------------------------

* GATE sets how far past the edge of conduction the restore switches are,
* measured from VCM. A replica of the gate followers of pseudo_resistor, with
* its gate on VCM and its source on GATE, turns that into the follower current
* on NBIAS, so each switch gate sits the same distance from its own n-well.

.subckt restore_ramp RESTORE RESTORE_B GATE NBIAS VCM IREF VDD VSS

* ------------------------------------------------------------------------------
* Current reference from IREF
* ------------------------------------------------------------------------------

xpref  IREF   IREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=40   l=1  nf=4 ad=5.8    as=8.7    pd=41.16 ps=61.74  $ 0.25 uA, weak inversion
xpfast fast   IREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=8    l=1  nf=1 ad=2.32   as=2.32   pd=16.58 ps=16.58  $ 80 nA step current
xpup   trip   IREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=8  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 1.1 nA comparator load
xpnref nref   IREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ 0.45 nA into the NMOS reference
xnref  nref   nref  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ramp source
* Three W 1 L 20 devices in series give about 0.2 nA at tt, so GATE rises at
* some 10 V/s on 20 pF. Narrow lvt devices carry far more current a square than
* the wide reference, so the ratio was set by simulation, not by W/L.
xpr1   ramp1  IREF  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpr2   ramp2  IREF  ramp1  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
xpr3   GATE   IREF  ramp2  VDD  sky130_fd_pr__pfet_01v8_lvt w=1    l=20 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Edge of conduction
* ------------------------------------------------------------------------------

* A quarter of a restore switch, with source and n-well on VCM, holds edge
* high while it carries more than the 90 pA sink. The step therefore stops
* where each switch still carries some four times that, and the ramp takes
* the switches off from there.
xrep   edge   GATE  VCM    VCM  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8   nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnedge edge   nref  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 90 pA, L 20 fails the ss 0 C operating point
xncomp trip   edge  VSS    VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1  nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ small gate on the slow edge node

* step switch
* A regular-threshold device keeps the off-state leakage into GATE far below
* the ramp current at ff 70 C.
xpstep GATE   trip  fast   VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.5 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ------------------------------------------------------------------------------
* Follower current
* ------------------------------------------------------------------------------

* The replica draws its current from RESTORE_B, so the mirror is dead during
* restore. Its current also charges GATE. That adds most to the ramp at ss 0 C,
* where the followers need the most current, and helps the release there.
xnrep  fmir   VCM   GATE   GATE sky130_fd_pr__nfet_01v8_lvt w=1.5  l=1  nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58   $ same as a gate follower, own p-well
xpmd   fmir   fmir  RESTORE_B VDD sky130_fd_pr__pfet_01v8     w=0.42 l=4  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ regular Vt, no leakage floor at 70 C
xpmc   NBIAS  fmir  RESTORE_B VDD sky130_fd_pr__pfet_01v8     w=0.42 l=4  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xnmd   NBIAS  NBIAS VSS    VSS  sky130_fd_pr__nfet_01v8     w=1    l=2  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ same as the follower sinks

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
cwnb   NBIAS  VSS   10f

.ends restore_ramp
