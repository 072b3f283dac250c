# OTA and cmfb design notes

## 1. Design

The OTA is a folded cascode with a pfet_01v8_lvt input pair (W 200 L 4, 800 um2 each) at 3 uA per device. The folding sinks are nine units of nfet_01v8 W 33 L 20 on each side, seven of them carrying a fixed 3.5 uA over a 70 mV res_high_po degeneration and two forming the 1 uA trim driven by CMC. NMOS cascodes (W 24 L 4) and lvt PMOS cascoded sources (W 22.5 L 10 under W 18 L 2) carry 1.5 uA in each output branch. Each reference current sets two gates through a cascoded diode with a res_high_po between the gates, so no extra bias branch is drawn. The cmfb is two lvt pairs (W 10 L 16) of 1 uA each, summed into a self-cascoded NMOS diode that the trim sinks mirror one to one.

Degeneration was chosen over larger sinks. At 6000 um2 and no degeneration the sinks made 71% of the OTA noise power (3.04 uVrms at tt). A 70 mV drop takes almost no output swing, because the bias resistor XRBN lowers the drain of the sink transistor by nearly the same amount (the folding node moved from 0.21 V to 0.24 V at tt). It brings the OTA to 2.21 uVrms without more area.

The figures below come from the schematic with ideal 0.5 uA reference currents, VCM = 0.70 V (T/300.15 K), 1 TOhm from each output to the opposite summing node in place of the pseudo-resistor, and 10 pF on each output. The loop figures are from the stab testbench, the DC gain and noise from an open-loop run of the OTA with its cmfb, and the sense ratio from the dda_sweep testbench.

| corner | DC gain | GBW (10 pF) | dm margin | cm margin | cm error | least Vds - Vdsat | noise 1 Hz to 1 kHz | supply |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 85.7 dB | 720 kHz | 91.2 deg | 67.1 deg | +5.7 mV | 101 mV, cmfb XDC | 2.21 uVrms | 11.07 uA |
| ss_cold | 86.8 dB | 789 kHz | 91.4 deg | 67.2 deg | +8.5 mV | 99 mV, cmfb XDC | 2.11 uVrms | 11.04 uA |
| ff_hot | 83.2 dB | 625 kHz | 91.0 deg | 66.4 deg | +4.7 mV | 79 mV, ota XNB1 | 2.35 uVrms | 11.09 uA |
| ss, 1.62 V, 70 C | | | 91.2 deg | 67.4 deg | +9.3 mV | 77 mV, cmfb XTA | | 11.00 uA |
| ff, 1.62 V, 70 C | | | 91.0 deg | 66.3 deg | +3.5 mV | 79 mV, ota XNB1 | | 11.03 uA |

The supply current excludes the three 0.5 uA reference currents.

## 2. Low DC gain in the first sizing

The first sizing gave a loop gain of 31.9 dB at 100 Hz where the gain-bandwidth allows 35.7 dB, so the DC gain was short of 80 dB. The sinks ran at only 0.14 V of drain voltage, near the edge of weak-inversion saturation, with 1 MOhm of output resistance, and the L 2 NMOS cascodes could not make up for it. The NMOS bias resistor was lengthened to give the sinks about 0.2 V and the cascodes went to L 4, which raised the DC gain to 85.7 dB at tt and 83.2 dB at ff_hot.

## 3. Output common-mode offset from the trim mirror

With a plain diode as the trim reference, the output common mode sat 25 mV above VCM at tt. The diode ran at 0.54 V of drain voltage and the trim sinks at 0.14 V, a 4% mirror error, and the DDA can only absorb such a current error with a voltage of error over its 9 uS sense gain. An lvt NMOS fifteen times wider was stacked on the diode with both gates on CMC, so the diode's drain sits at 0.16 V to 0.18 V, close to the trim sinks. The remaining offset of 4 mV to 9 mV comes mostly from the tail mirror, whose drain voltage differs from its reference by 0.37 V at tt.

## 4. Degeneration ratio lost to the resistor heads

The first degenerated version used one 140 um res_high_po under the 0.5 uA reference unit and 20 um ones under the 3.5 uA sinks. The contact heads add a fixed resistance to every instance, so the ratio was not seven, the sinks carried 3.41 uA and the output common mode moved 25 mV above VCM. The reference resistor is now seven segments of exactly the sink resistor's size in series.

## 5. DDA tail out of saturation at 1.62 V

The first DDA pairs (W 2 L 8, 0.30 V overdrive at tt) left their tails in triode at ss 1.62 V 0 C, with a 44 mV output common-mode error. After widening (W 6 L 16) the same happened at ss 1.62 V 70 C (tail at -32 mV of margin, 55 mV common-mode error), because VCM rises to 0.80 V there while the lvt threshold only falls to 0.46 V. The 0.25 V overdrive of the plan does not fit at that corner. The pairs are now W 10 L 16 at 0.20 V overdrive, with tails twice as wide, which gives 77 mV of tail margin at ss 1.62 V 70 C. The cost is the sense gain at 0.25 V of difference, listed below.

## 6. Open items

The sense ratio (the sense gain at 0.25 V of difference on each pair, 0.5 V between the outputs, over that at balance) is given in the table below. It falls below one third at ss_cold, where the devices run at the lowest overdrive.

| corner | sense gain at balance | sense ratio |
| --- | --- | --- |
| tt | 9.36 uS | 0.34 |
| ss_cold | 10.27 uS | 0.24 |
| ff_hot | 8.25 uS | 0.46 |
| ss, 1.62 V, 70 C | 8.54 uS | 0.35 |
| ff, 1.62 V, 70 C | 8.15 uS | 0.46 |

In a 100 Hz transient at 0.25 V peak on each output (1 TOhm network, 10 pF), the output common mode rises at the signal peaks by up to 18 mV at tt, 42 mV at ss_cold and 61 mV at ss 1.62 V 70 C. The differential THD stays at -84 dB (tt), -81.5 dB (ss_cold), -86.8 dB (ff_hot) and -72.6 dB (ss 1.62 V 70 C), but mismatch will convert part of that ripple into the differential output, which only the mismatch run can show.

All figures use constant 0.5 uA references. The real bias is PTAT, about 9% lower at 0 C and 14% higher at 70 C, which raises the DDA overdrive and takes roughly 15 mV of the tail margin at ss 1.62 V 70 C. With 30 pF on each output (test mode), the differential margin is 90.6 deg or more and the common-mode margin 77 deg or more at all five corners. The differential crossover falls to about 2.1 kHz there, but the loop gain at 100 Hz is then nearly in quadrature with the signal, so the gain changes by less than 0.01 dB.
