* ------------------------------------------------------------------------------
* cmfb.sp : differential-difference pair common-mode sense
* ------------------------------------------------------------------------------

.subckt cmfb OUTP OUTN VCM CMC IBP VDD VSS

* ------------------------------------------------------------------------------
* Tail bias from IBP
* ------------------------------------------------------------------------------

* The tails are wide to keep their saturation voltage near 75 mV, because with
* the slow lvt threshold at 1.62 V and 70 C they get only 0.16 V.
XPB    IBP    IBP   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=30   l=10 nf=2  ad=4.35  as=8.7   pd=30.58 ps=61.16  $ 2 fingers, 0.25 uA
XTA    taila  IBP   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=120  l=10 nf=8  ad=17.4  as=21.75 pd=122.3 ps=152.9  $ 8 fingers, 1 uA
XTB    tailb  IBP   VDD    VDD    sky130_fd_pr__pfet_01v8_lvt w=120  l=10 nf=8  ad=17.4  as=21.75 pd=122.3 ps=152.9  $ 8 fingers, 1 uA

* ------------------------------------------------------------------------------
* Sense pairs
* ------------------------------------------------------------------------------

* Each pair has its own n-well on its tail, so the stack holds VCM, one
* source-gate voltage and the tail. The overdrive stays near 0.2 V for the
* sense range. L 1 puts the threshold nearly 60 mV below that of L 16, which
* the tails need at 70 C, where VCM is 0.80 V and the reference side carries
* the whole tail at the signal peaks.
XSAO   sum    OUTP  taila  taila  sky130_fd_pr__pfet_01v8_lvt w=0.65 l=1  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
XSAR   CMC    VCM   taila  taila  sky130_fd_pr__pfet_01v8_lvt w=0.65 l=1  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
XSBO   sum    OUTN  tailb  tailb  sky130_fd_pr__pfet_01v8_lvt w=0.65 l=1  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88
XSBR   CMC    VCM   tailb  tailb  sky130_fd_pr__pfet_01v8_lvt w=0.65 l=1  nf=1  ad=0.1885 as=0.1885 pd=1.88  ps=1.88

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------

* CMC is loaded by the trim reference in ota. XDSC and XDS load the other side
* of each pair in the same way, so both sides sit at the same drain voltage.
XDSC   sum    sum   dsm    VSS    sky130_fd_pr__nfet_01v8_lvt w=100  l=2  nf=2  ad=14.5  as=29    pd=100.6 ps=201.2  $ matches XDCC
XDS    dsm    sum   VSS    VSS    sky130_fd_pr__nfet_01v8     w=66   l=20 nf=2  ad=9.57  as=19.14 pd=66.58 ps=133.2  $ matches XDC

.ends cmfb
