# Right-leg drive notes

## 1. Design

The rld cell holds the mean of AP and AN at VCM and returns the mains common mode to the body through RLD. Two pfet_01v8_lvt pairs (W 0.42, L 4, 50 nA tails), one for each electrode against VCM, each in its own n-well on its tail, sum their currents into two NMOS mirrors that divide by 11. Each pair is odd about its balance, so the summed output is zero exactly when the mean of AP and AN equals VCM, whatever their difference. The mirror outputs are cascoded, with gates on VCM and on the class-AB bias vbp.

The transconductor charges Cf (2 pF, four MIM units) between the summing node and RLD, so the loop is an integrator. Ci (3.9 pF a side, eight MIM units) runs from AP and from AN to the summing node and gives a flat gain Ci/Cf above the zero, which the series resistor and body capacitance need (architecture section 12). Its bottom plates face AP and AN, so the summing node carries only the top-plate capacitance. The amplifier is a pfet_01v8_lvt pair (W 4, L 1, 50 nA) into an NMOS mirror, followed by a class-AB output pair with translinear stacks of 50 nA and Miller capacitors from both output gates. Each output device has a limiter in series (XLP, XLN), in deep triode while the output carries mains current and in saturation into a short, so RLD stays below the 10 uA patient auxiliary current.

In test mode FOLLOW closes a transmission gate across Cf, so RLD follows VCM and the integrator leaves test mode from VCM (R25). With EN low the reference, the output gates and the summing node are parked and RLD is at high impedance.

## 2. Results

The figures below come from the CI run named in the datasheet, section 3.2 (commit 3c95b89), with the core extracted and every other cell, rld included, from its schematic.

| row | limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| rld_pm (deg) | at least 45 | 64.26 | 61.49 | 56.97 |
| rld_loop_gain at 50 Hz (dB) | at least 30 | 36.42 | 32.31 | 39.95 |
| rld_rejection (dB) | at least 30 | 36.22 | 32.08 | 39.53 |
| rld_short (uA) | at most 10 | 4.539 | 3.376 | 6.215 |
| rld_dc (mV) | at most 20 | 2.422 | 4.603 | 1.444 |
| restore_body_exit (mV) | -50 to 50 | 14.49 | 10.32 | 24.17 |
| restore_body_gain (dB) | 39.0 to 40.5 | 39.95 | 39.92 | 40.02 |

The worst margin is the 390 kOhm, 100 pF case at tt and ss_cold, where the crossover is highest (8.3 kHz at tt), and the 1 MOhm, 400 pF case at ff_hot, where it is lowest (1.7 kHz). The cell adds about 0.8 uA at tt (bench rld_dc prints 1.04 uA for rld and lead_off together).

## 3. Failures and fixes

- Without the cascodes the two mirror outputs ran 0.75 V apart in drain voltage, and the mean electrode sat 15 mV below VCM. The cascodes put each output at its diode's drain voltage.
- A voltage injection alone overstated the margin by up to 6 degrees with 390 kOhm, because the drive's output impedance (about 40 kOhm at tt) is a tenth of the load. Bench rld_pm injects a voltage and then a current at the pin and combines them (Middlebrook's method in Tian's form). The voltage-only figure is still printed (pm_voltage_deg).
- Ci of 3 pF a side left too little phase margin at ff_hot. Ci is now 3.9 pF a side, within the 5 pF that each input may carry.
- In test mode RLD follows VCM with the follower's systematic offset, 10 mV to 24 mV over the corners, because the class-AB bias currents into the high-impedance node are not exactly equal. The mean electrode leaves test mode there, far from the rails. Row restore_body_exit judges it against 50 mV.
- A first restore_body deck averaged the mean electrode over the last 1 ms of test mode and read 310 mV at tt, because RLD, which only follows VCM in test mode, leaves the body carrying the whole mains common mode (0.28 V peak). The deck now averages over one mains period.
