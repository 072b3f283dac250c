# Symmetry of the core halves

## 1. Design

Without mismatch, the front end converts common mode to differential only
where its P and N halves differ. The summing nodes XP and XN follow the input
common mode through Cin (50 pF a side), so a difference dC between the
capacitances from XP and from XN to nets that stay still appears at the
output as dC/Cf of the common mode, against a differential gain of Cin/Cf.
The nominal CMRR is then about Cin/dC, and 100 dB needs dC below 0.5 fF.
Nets that follow the common mode (AP, AN and the pair's tail) count only by
the part they do not follow.

The capacitor array is drawn so that, turned half a turn about its centre
unit, it is its own image with every P net swapped for its N twin. The rules
that make it so are listed below.

| item | P side | N side |
| --- | --- | --- |
| bottom-plate tab | down into the gap below, 1 um left of the unit's centre | up into the gap above, 1 um right of the centre |
| dummy tab | towards the middle row, and in it towards the centre | the same, so the centre dummy takes both |
| channel slots in each gap, from the top | AP, BP, OUTN, VSS, OUTP, BN, AN, symmetric about the gap's middle | the same |
| tracks and spine columns, from the array outwards | right: AP, BP, OUTN, VSS | left: AN, BN, OUTP, VSS |
| top-plate lines | odd column gaps, up to a collector 1 um above the plates | even column gaps, down to a collector 1 um below the plates |
| substrate tap strip | 2.5 um above the XP collector | 2.5 um below the XN collector |

VSS tracks run across the array and join both VSS columns. layout/core.py
compares the drawing with its half-turn image each time it draws the cell and
warns on any layer that differs, so that a wrong net still reaches LVS.

In the ota, the input pair is ten single fingers a side in ABBA order, and
its gate tracks XP and XN cross three times: at the middle of the pair, and
a quarter of the way from each end of their run to the spine. The track on
top steps down in met1 under the other's met2 step, so each net steps once in
met1 over the substrate. XP and XN have adjacent spine columns, and every P
track runs on to its twin's column, so twin tracks have the same length.

## 2. Matched patterns

The matched MOS patterns of the ota are common-centroid, and layout/core.py
asserts each centroid offset, in every row that holds the pair and over the
whole cell, each time it draws the ota. The patterns and their bounds are
listed below (one letter a unit, dummies and tap columns left out).

| devices | pattern | bound | before |
| --- | --- | --- | --- |
| XIP (A) against XIN (B) | ABBAABBAABBAABBAABBA, single fingers | 0 um | ABBAABBAAB of two-finger units, centroids 4.4 and 4.6 units |
| XSP (P) against XSN (N), upper sink row | PNNPTttTPNNP | 0 um | PNPNPNP, centre, NPNPNPN in one row, about 45 um apart |
| XTP (T) against XTN (t), upper sink row | as above | 0 um | XTP XTN XDC XDC XTN XTP in the centre of the same row, common-centroid already |
| XSP against XSN, lower sink row | CPNN1PPN3C | 0 um | |

C is XDC, 1 is XNB1 and 3 is XNB3. The seven sinks a side split four and
three, so each row is common-centroid on its own and the two rows hold the
same count of each. Mirrored rows of seven would miss by a seventh of the row
pitch. Both ends of the pair's row are XIP drains, so a tap column on tail
parts them from the dummies, and XIP has six drain strips against five for
XIN (circuits/ota.sp gives XIP the larger drain area). Every sink row keeps its
tap column between fingers (Core layout notes, section 2), and every strip
channel keeps VSS or tail between foldp and foldn (section 3 there). The
areas before and after are listed below.

| cell | before | after |
| --- | --- | --- |
| ota | 566.0 um x 255.6 um, 144,653 um2 | 341.0 um x 296.9 um, 101,250 um2 |
| cap_array | 308.0 um x 354.3 um, 109,098 um2 | 309.7 um x 356.4 um, 110,350 um2 |

The array grew by its second tap strip and its left spine.

## 3. Extracted capacitances

Each P net's capacitance is compared below with its N twin's, before and
after, in fF (P / N). The figures come from `signoff extract
signoff/maplead_core.toml CELL`, capacitance only.

| cell | nets | to VSS before | to VSS after | total before | total after |
| --- | --- | --- | --- | --- | --- |
| cap_array | XP / XN | 197.61 / 199.56 | 199.93 / 199.93 | 505.11 / 507.63 | 508.34 / 508.34 |
| cap_array | AP / AN | 927.52 / 933.61 | 788.08 / 788.08 | 1596.67 / 1596.12 | 1510.94 / 1510.94 |
| cap_array | BP / BN | 170.66 / 171.73 | 125.88 / 125.88 | 350.66 / 352.17 | 312.27 / 312.27 |
| cap_array | OUTP / OUTN | 33.82 / 34.10 | 35.34 / 35.34 | 65.58 / 65.84 | 54.63 / 54.63 |
| ota | XP / XN | 1.84 / 1.40 | 1.45 / 1.46 | 55.61 / 62.04 | 59.81 / 59.61 |
| ota | OUTP / OUTN | 5.32 / 11.00 | 7.39 / 12.96 | 41.16 / 41.05 | 49.28 / 46.54 |
| ota | foldp / foldn | 100.10 / 97.53 | 110.00 / 104.76 | 226.60 / 231.90 | 246.99 / 252.87 |
| ota | degp / degn | 43.18 / 61.29 | 51.10 / 63.96 | 169.36 / 145.08 | 174.36 / 160.17 |
| ota | srcp / srcn | 5.06 / 15.64 | 6.13 / 15.57 | 65.34 / 53.91 | 68.32 / 54.22 |

Every coupling of the array's P nets now equals its twin's. In the ota, the
couplings of XP and XN to the nets that stay still are listed below in fF.

| coupling | XP before | XN before | XP after | XN after |
| --- | --- | --- | --- | --- |
| VSS | 1.845 | 1.395 | 1.455 | 1.461 |
| own drain (XP-foldn, XN-foldp) | 14.652 | 15.826 | 14.635 | 15.782 |
| other drain (XP-foldp, XN-foldn) | 1.224 | 0.101 | 1.206 | 0.059 |
| outputs | 0.030 | 0.178 | 0.017 | 0.030 |
| bias nets and VDD | 0.281 | 0.242 | 0.351 | 0.341 |
| sum | 18.032 | 17.743 | 17.665 | 17.674 |

The two drains differ only in how the total is split, because the foldp
track lies next to the pair's diffusion and both gates see it. The remaining
0.2 fF between the totals is to the tail, which follows the common mode.

## 4. Common-mode rejection without mismatch

The cmrr deck was run without a mismatch sample on the extracted core
(`signoff sim signoff/maplead.toml cmrr --corner CORNER --samples 0`). The
figures before and after are listed below.

| corner | before | after |
| --- | --- | --- |
| tt | 90.68 dB | 130.49 dB |
| ss_cold | 91.68 dB | 129.44 dB |
| ff_hot | 89.59 dB | 128.36 dB |

The 30-seed row cmrr at tt (`signoff sim signoff/maplead.toml cmrr --corner
tt`, extracted core) reads 86.25 dB at its worst seed (sample 19), against
81.75 dB (sample 27) before. With only one cell drawn and the others
simulated from their schematics, the committed drawing read as listed below
at tt, so the array set the old figure.

| drawn cell | nominal CMRR |
| --- | --- |
| cap_array | 89.44 dB |
| ota | 106.84 dB |
| bias | 143.02 dB |
| cmfb | 185.75 dB |

The ac, noise and stab benches at tt moved by less than 0.2% (gain 39.934 dB,
f_high 6713.6 Hz, noise 2.513 uVrms, phase margins 90.90 deg and 67.40 deg).

## 5. Remaining differences

In the ota, OUTP and OUTN, foldp and foldn, degp and degn, and srcp and srcn
still differ by up to 13 fF to VSS, because each channel orders its tracks as
the spine does, with the P nets ahead of the rails. Those nodes are held by
the loops or sit at low impedance and move little with the input common mode,
so with them the nominal figure stays above 128 dB. The cmfb is not redrawn
here, and its taila and tailb differ by 5.9 fF in total. With only the cmfb
drawn the nominal figure is 185.75 dB.

## 6. Design failures

The first dummy top-plate stub met its tab's met4 leg at a notch narrower than
0.3 um (m4.1 in KLayout and met4.1 in Magic, 136 markers). The leg now runs
past the stub's far edge.

A single crossing of the gate tracks at the middle of the pair balanced the
row but left the run to the spine on fixed tracks. XN ran there on the upper
track, away from the tail rail track that runs beside the lower one, and took
0.73 fF more to VSS than XP, so the nominal figure fell to 98.27 dB at tt. A second crossing halfway along the
run balanced the lengths, but the net stepping in met1 over the substrate
took 0.16 fF more (112.57 dB at tt). The third crossing gives each net one
met1 step over the substrate.

The symmetry check of the array first stopped the script. With the planted
fault (the P-side Cf bottom plate on OUTP) the array could not be drawn, and
the fault never reached LVS. The check now warns.
