* ------------------------------------------------------------------------------
* rld.sp : right-leg drive, integrator with a zero
* ------------------------------------------------------------------------------

.subckt rld AP AN VCM RLD IBP EN EN_B FOLLOW FOLLOW_B VDD VSS

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------

* PMOS unit W 2 L 2 carries 50 nA
XR1    pref   pref   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ five units take IBP, 0.25 uA
XR2    pref   pref   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XR3    pref   pref   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XR4    pref   pref   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58
XR5    pref   pref   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58

* NMOS reference
XSNR   nref   pref   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 50 nA
XNR    nref   nref   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 50 nA diode, L 8 for matching

* ------------------------------------------------------------------------------
* Common-mode transconductor
* ------------------------------------------------------------------------------

* One pair for each electrode against VCM, each in its own n-well on its tail.
* The summed output is zero exactly when the mean of AP and AN equals VCM,
* whatever their difference, because each pair is odd about its balance.
XTA    taila  pref   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 50 nA
XTB    tailb  pref   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 50 nA
XSA    dsa    AP     taila  taila  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   ad=0.122 as=0.122 pd=1.42  ps=1.42   $ long, for a wider linear range
XSAR   dsr    VCM    taila  taila  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   ad=0.122 as=0.122 pd=1.42  ps=1.42
XSB    dsa    AN     tailb  tailb  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   ad=0.122 as=0.122 pd=1.42  ps=1.42
XSBR   dsr    VCM    tailb  tailb  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4   ad=0.122 as=0.122 pd=1.42  ps=1.42

* Both mirrors divide by about 11, so the integrator needs only 2 pF. Their
* outputs are cascoded, with gates on VCM and vbp, so that each output runs at
* its diode's drain voltage. Without the cascodes the drain voltages differed
* by 0.75 V and the mean electrode sat 15 mV below VCM.
XDA    dsa    dsa    VSS    VSS    sky130_fd_pr__nfet_01v8     w=11   l=8   ad=3.19  as=3.19  pd=22.58 ps=22.58  $ mirror input, 11 units of W 1
XDR    dsr    dsr    VSS    VSS    sky130_fd_pr__nfet_01v8     w=11   l=8   ad=3.19  as=3.19  pd=22.58 ps=22.58  $ as XDA
XOA    csa    dsa    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ one unit, 1/11 of the pair current
XOR    csr    dsr    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ as XOA
XOAC   sum    VCM    csa    VSS    sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ cascode, L 1 for headroom
XORC   turn   VCM    csr    VSS    sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ as XOAC
XTD    turn   turn   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ turns the reference side round
XTO    cto    turn   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ 1:1 with XTD
XTOC   sum    vbp    cto    VDD    sky130_fd_pr__pfet_01v8_lvt w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ cascode from vbp

* ------------------------------------------------------------------------------
* Integrator capacitors
* ------------------------------------------------------------------------------

* Cf of 2 pF integrates the transconductor's current. Ci of 4 pF from each
* electrode plate adds a flat gain Ci/Cf above the zero.
XCF1   sum    RLD    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.49 pF unit
XCF2   sum    RLD    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCF3   sum    RLD    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCF4   sum    RLD    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIA1  sum    AP     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.49 pF unit, bottom plate on AP
XCIA2  sum    AP     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIA3  sum    AP     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIA4  sum    AP     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIA5  sum    AP     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIA6  sum    AP     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIA7  sum    AP     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIA8  sum    AP     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIB1  sum    AN     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ bottom plate on AN
XCIB2  sum    AN     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIB3  sum    AN     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIB4  sum    AN     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIB5  sum    AN     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIB6  sum    AN     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIB7  sum    AN     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCIB8  sum    AN     sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* ------------------------------------------------------------------------------
* Amplifier input stage
* ------------------------------------------------------------------------------

XTI    taili  pref   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 50 nA
XIN    mir    sum    taili  taili  sky130_fd_pr__pfet_01v8_lvt w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58   $ weak inversion, most gm
XIP    gn     VCM    taili  taili  sky130_fd_pr__pfet_01v8_lvt w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58  $ as XIN
XML    mir    mir    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ mirror load, L 8 for low offset
XMR    gn     mir    VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ as XML

* ------------------------------------------------------------------------------
* Class-AB output
* ------------------------------------------------------------------------------

* floating control between gp and gn
XCT    gp     pref   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 50 nA
XCB    gn     nref   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 50 nA
XFP    gn     vbp    gp     VDD    sky130_fd_pr__pfet_01v8_lvt w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ floating class-AB pair
XFN    gp     vbn    gn     VSS    sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58  $ floating class-AB pair

* translinear stacks, each at 50 nA with two floating-device replicas
XBP1   rp     rp     VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ half of XOP
XBP2   vbp    vbp    rp     VDD    sky130_fd_pr__pfet_01v8_lvt w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
XBP3   vbp    vbp    rp     VDD    sky130_fd_pr__pfet_01v8_lvt w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
XBPS   vbp    nref   VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=8   ad=0.29  as=0.29  pd=2.58  ps=2.58   $ 50 nA
XBNS   vbn    pref   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=2    l=2   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 50 nA
XBN2   vbn    vbn    rn     VSS    sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
XBN3   vbn    vbn    rn     VSS    sky130_fd_pr__nfet_01v8     w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58
XBN1   rn     rn     VSS    VSS    sky130_fd_pr__nfet_01v8     w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ half of XON

* output pair, 100 nA quiescent
XOP    RLD    gp     lp     VDD    sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ W 2 L 0.5 for the mains current
XON    RLD    gn     ln     VSS    sky130_fd_pr__nfet_01v8     w=2    l=0.5 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ as XOP

* Current limits. Each limiter sits in deep triode while the output carries
* mains current and saturates at a few microamps into a short, so RLD stays
* within the patient auxiliary current with the loop pushing it to a rail.
XLP1   lp     pref   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=40   l=1   ad=11.6  as=11.6  pd=80.58 ps=80.58  $ two halves, 4 uA at tt
XLP2   lp     pref   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=40   l=1   ad=11.6  as=11.6  pd=80.58 ps=80.58  $ second half of the PMOS limit
XLN    ln     nref   VSS    VSS    sky130_fd_pr__nfet_01v8     w=20   l=2   ad=5.8   as=5.8   pd=40.58 ps=40.58  $ 5 uA at tt

* Miller compensation
XCCN   gn     RLD    sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ 0.13 pF Miller from each output gate
XCCP   gp     RLD    sky130_fd_pr__cap_mim_m3_1 w=8 l=8  $ as XCCN

* ------------------------------------------------------------------------------
* Follow and enable
* ------------------------------------------------------------------------------

* FOLLOW shorts Cf, so RLD follows VCM and the integrator starts from there
XFWN   RLD    FOLLOW   sum  VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum switch, the integrator only needs its DC
XFWP   RLD    FOLLOW_B sum  VDD    sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ as XFWN

* EN low cuts IBP, turns every mirror and both output devices off and parks
* sum at VCM. The amplifier then starts balanced at enable, and RLD integrates
* from where the body left it instead of running to VDD first.
XEN1   pref   EN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, gate leakage only
XEN2   IBP    EN_B   pref   VDD    sky130_fd_pr__pfet_01v8     w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ in series with IBP, W 1 for a small drop
XEN3   nref   EN_B   VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
XEN4   gp     EN     VDD    VDD    sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
XEN5   gn     EN_B   VSS    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
XEN6   sum    EN_B   VCM    VSS    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ minimum, parks sum

* wire load estimate
cwsum  sum    VSS    20f
cwgn   gn     VSS    10f
cwgp   gp     VSS    10f
cwrld  RLD    VSS    50f
cwap   AP     VSS    20f
cwan   AN     VSS    20f

.ends rld
