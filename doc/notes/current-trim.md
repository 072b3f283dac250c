# Supply current trim

## 1. Design

The first cut drew 17.25 uA at tt. The trim takes 2.21 uA out of the reference, VCM and PTAT branches of bias and cmfb, and leaves the signal path (OTA tail, output branches, folding sinks) and every port list unchanged. The front end now draws 15.03 uA at tt. The changes are listed below.

| cell | device | first cut | now |
| --- | --- | --- | --- |
| bias | PTAT core, xmp1, xmp2, xmn1, xmn2 | 4 fingers, 1 uA a branch | 1 finger, 0.25 uA a branch |
| bias | PTAT resistor | 2 units | 8 units |
| bias | VCM mirror xmp3 and string | 4 fingers, 1 uA, 26 units | 2 fingers, 0.5 uA, 52 units |
| bias | VCM decoupling | 10 pF | 5 pF |
| bias | xmn5, IBP_CMFB sink | 2 fingers, 0.5 uA | 1 finger, 0.25 uA |
| cmfb | XPB, tail reference | 4 fingers, 0.5 uA | 2 fingers, 0.25 uA |

Every core finger still carries 0.25 uA at the same density, so each mirror output keeps its unit and the PNP pair, the NMOS pair and the mirror sit at the same finger current as before. VCM keeps its value, because the string is now 6.5 times the PTAT resistor at twice the branch current, where it was 13 times at the branch current. The cmfb tails still carry 1 uA each and mirror XPB at 1:4, so the trim current of the OTA, the sense pairs and the CMFB loop are as before. The sink reference (0.25 uA), IBP_OTA (0.5 uA) and IBN_OTA (0.5 uA) are unchanged.

The table below gives every branch current at tt, averaged from 12 ms to 14 ms in the power-up transient of bench top, with the core extracted. The figures are the source currents of the devices on VDD of each branch, and they add up to the supply current.

| cell | branch | first cut | now |
| --- | --- | --- | --- |
| bias | core, ngate side | 1.012 uA | 0.255 uA |
| bias | core, pgate side | 1.012 uA | 0.255 uA |
| bias | VCM string | 1.024 uA | 0.515 uA |
| bias | IBN_OTA | 0.511 uA | 0.514 uA |
| bias | sink reference | 0.257 uA | 0.258 uA |
| bias | start-up | 0.000 uA | 0.000 uA |
| cmfb | XPB (IBP_CMFB) | 0.528 uA | 0.265 uA |
| cmfb | tail A | 1.057 uA | 1.063 uA |
| cmfb | tail B | 1.056 uA | 1.062 uA |
| ota | tail | 6.351 uA | 6.386 uA |
| ota | output sources, each side | 1.564 uA | 1.573 uA |
| ota | XPB1 (IBP_OTA) | 0.521 uA | 0.524 uA |
| ota | XPB3 | 0.521 uA | 0.524 uA |
| restore_ramp | IREF (IBP_REL) | 0.266 uA | 0.267 uA |
| total | VDD | 17.245 uA | 15.035 uA |

The core runs 0.7% above its first current at tt, so every mirrored current is 0.4% to 0.7% higher than before. The schematic gives the same figures to the last digit shown.

The drawn bias is 24,259 um2 (19,054 um2 before), because of the 32 more resistor segments, and the drawn cmfb is 13,891 um2 (13,976 um2). The core finger pairs are single fingers side by side, without the ABBA and crossed patterns of four fingers. A single-finger core mismatches about twice as much as the four-finger one, so the PTAT current and VCM spread about twice as far between dice. No row judges that spread.

## 2. VCM settling

The string now leaves VCM at 1.4 MOhm. Halving the decoupling to 5 pF keeps the 7 us time constant of the first cut, so VCM settles as before when the test bus is released, which it is at power-up. With the 20 pF bus on VCM the time constant is 35 us, against 21 us before. The table below gives the time from VDD passing 1.62 V until VCM is within 2% of its final value on the 10 us ramp of bench startup, extracted. The bench keeps the bus on VCM throughout.

| corner | first cut | now |
| --- | --- | --- |
| tt | 94 us | 146 us |
| ss_cold | 106 us | 162 us |
| ff_hot | 81 us | 128 us |

After a change of TEST, the 100 pF of input capacitors reach VCM, and it returns with a time constant of about 0.15 ms (0.08 ms before), well inside the 2 ms of fast restore that follow. The start-up row itself (bias current within 2%) moved from 75 us to 67 us.

## 3. CMFB after the trim

The cmfb tails and sense pairs are unchanged, so the margins of the CMFB loop stay where they were. The least Vds - Vdsat of cmfb at 1.62 V is 93.9 mV at ss_cold 70 C (94.0 mV before), the common-mode phase margin 66.3 degrees at ss_cold (66.2 degrees), and the sense ratio of the DDA 0.273 at ss_cold (0.273), with bench dda_sweep driving the cmfb reference at its new 0.25 uA. The committed dda_sweep bench still forces 0.5 uA into IBP, which now doubles the tails. Its ICMP must be 0.25 uA.

## 4. Asymmetric sense pairs

A first trim also took 0.5 uA from the cmfb tails. It kept the 1 uA into CMC at balance with reference devices twice as wide as the sense devices, 0.75 uA tails and half-size sum-side loads, and drew 14.97 uA at tt. The DDA then no longer adds equal and opposite currents for the two outputs, so the output common mode rose at the signal peaks. Its ripple in bench thd grew from 9 mVpp to 130 mVpp at tt and from 26 mVpp to 148 mVpp at ss_cold. The restore switches then conduct at the peaks for longer after release, so tester_thd fell from -77.3 dB to -40.8 dB at ss_cold, and restore_full_gain fell from 39.97 dB to 38.66 dB at tt. The sense pairs were restored, and the current was taken from the PTAT core instead.

Before that, a core at half current (two fingers a branch) was tried with the VCM string halved, the cmfb reference at 0.125 uA and a sink reference of two mirror fingers in series. It drew 15.39 uA at tt on the schematic, above the 15.25 uA aimed for, so the core was cut to a quarter.

## 5. Rows before and after

The rows below are the worst figure of each over its corners, from one run of every bench of the front-end configuration before and after the trim, with the core extracted. Both runs used the same committed netlists of the other cells and the same benches, apart from dda_sweep (section 3), so they differ only in bias and cmfb.

| row | first cut | now | corner |
| --- | --- | --- | --- |
| supply_current | 17.245 uA | 15.035 uA | tt |
| function_tt | 39.957 dB | 39.957 dB | tt |
| function | 39.962 dB | 39.962 dB | ff_hot |
| gain | 39.966 dB | 39.966 dB | ff_hot |
| upper_corner | 5622 Hz | 5667 Hz | ss_cold |
| lower_corner | 0.741 Hz | 0.741 Hz | ff_hot, 70 C |
| noise | 2.708 uVrms | 2.707 uVrms | ff_hot |
| noise_stretch | 2.708 uVrms | 2.707 uVrms | ff_hot |
| thd | -80.72 dB | -81.03 dB | ss_cold |
| cmrr | 81.75 dB | 81.92 dB | tt, seed 27 |
| testmode | -20.032 dB | -20.032 dB | ss_cold |
| stability_dm | 90.82 deg | 90.82 deg | ff_hot |
| stability_cm | 66.20 deg | 66.29 deg | ss_cold |
| startup | 75.2 us | 67.5 us | ff_hot |
| startup_current | 13.8 nA | 25.3 nA | ff_hot |
| dc_margin | 88.88 mV | 89.48 mV | ff_hot, 0 C |
| bias_started | 0.852 V | 0.855 V | ff_hot |
| cmfb_started | 0.853 V | 0.856 V | ff_hot |
| restore_gain | 39.915 dB | 39.915 dB | tt |
| restore_full_gain (open) | 38.08 dB | 38.09 dB | ss_cold |
| restore_early_thd (open) | -19.89 dB | -19.90 dB | ss_cold |
| restore_settled_thd | -81.14 dB | -81.10 dB | ff_hot |
| restore_release_thd | -81.21 dB | -81.56 dB | ss_cold |
| well_leak_shift | 87.9 mV | 87.9 mV | ff_hot |
| electrode_switch | 1441 Ohm | 1441 Ohm | ss_cold |
| tester_gain | -20.032 dB | -20.032 dB | ss_cold |
| tester_thd | -77.28 dB | -78.46 dB | ss_cold |
| dynamic_range | 69.14 dB | 69.14 dB | ss_cold |
| model_gain | 0.0188 dB | 0.0188 dB | ff_hot |
| dda_sense (stretch) | 0.273 | 0.273 | ss_cold |

With the core at a quarter of its first current, ngate sits lower and the start-up pull-up passes 25 nA at ff_hot, half the 50 nA row.

## 6. Runs

The figures above come from the runs listed below, made from the project's root with the core extracted from the GDS folder named. The first cut is the committed netlist set of the front end (commit 4a980b4), copied with its benches into a run folder so that other work in the tree does not reach it.

| figures | command |
| --- | --- |
| rows, first cut | `signoff sim signoff/maplead.toml top ac noise thd cmrr testmode stab startup margin restore leak dda_sweep switch_ron tester -j 1`, committed bias and cmfb and their layouts |
| rows, now | the same with the present bias and cmfb, drawn by `layout/core.py bias cmfb`, `-j 2` |
| model rows | `signoff sim signoff/maplead.toml model` in a copy of the committed tree, with each bias and cmfb |
| branch currents | ngspice on the deck and netlists of bench top at tt, with the average of each device current from 12 ms to 14 ms |
| VCM settling | bench startup, the 10 us ramp |
