# Right-leg drive notes

## 1. Design

The rld cell holds the mean of AP and AN at VCM and returns the mains common mode to the body through RLD. Two pfet_01v8_lvt pairs (W 0.42, L 4, 50 nA tails), one for each electrode against VCM, each in its own n-well on its tail, sum their currents into two NMOS mirrors that divide by 11. Each pair is odd about its balance, so the summed output is zero exactly when the mean of AP and AN equals VCM, whatever their difference. The mirror outputs are cascoded, with gates on VCM and on the class-AB bias vbp.

The transconductor charges Cf (2 pF, four MIM units) between the summing node and RLD, so the loop is an integrator. Ci (3.9 pF a side, eight MIM units) runs from AP and from AN to the summing node and gives a flat gain Ci/Cf above the zero, which the series resistor and body capacitance need (architecture section 12). Its bottom plates face AP and AN, so the summing node carries only the top-plate capacitance. The amplifier is a pfet_01v8_lvt pair (W 4, L 1, 50 nA) into an NMOS mirror, followed by a class-AB output pair with translinear stacks of 50 nA and Miller capacitors from both output gates. Each output device has a limiter in series (XLP, XLN), in deep triode while the output carries mains current and in saturation into a short, so RLD stays below the 10 uA patient auxiliary current.

In test mode FOLLOW closes a transmission gate across Cf, so RLD follows VCM and the integrator leaves test mode from VCM (R25). With EN low the reference, the output gates and the summing node are parked and RLD is at high impedance.

## 2. Results

The figures below come from `signoff sim signoff/maplead.toml BENCH --corner C -j 1` with the core extracted and every other cell, rld included, from its schematic.

| row | limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| rld_pm (deg) | at least 45 | 64.3 | 61.5 | 57.0 |
| rld_loop_gain at 50 Hz (dB) | at least 30 | 36.4 | 32.3 | 39.9 |
| rld_rejection (dB) | at least 30 | 36.2 | 32.1 | 39.5 |
| rld_short (uA) | at most 10 | 4.54 | 3.38 | 6.22 |
| rld_dc (mV) | at most 20 | 2.43 | 4.96 | 1.50 |
| restore_body_exit (mV) | -50 to 50 | 14.5 | 10.3 | 24.2 |
| restore_body_gain (dB) | 39.0 to 40.5 | 39.95 | 39.92 | 40.02 |

The worst margin is always the 1 MOhm, 400 pF case, whose crossover is lowest (1.6 kHz at tt). The crossover reaches 8.3 kHz with 390 kOhm and 100 pF. The cell adds about 0.8 uA at tt (bench rld_dc prints 1.04 uA for rld and lead_off together).

## 3. Failures and fixes

- Without the cascodes the two mirror outputs ran 0.75 V apart in drain voltage, and the mean electrode sat 15 mV below VCM. The cascodes put each output at its diode's drain voltage.
- A voltage injection alone overstated the margin by up to 6 degrees with 390 kOhm, because the drive's output impedance (about 40 kOhm at tt) is a tenth of the load. Bench rld_pm injects a voltage and then a current at the pin and combines them (Middlebrook's method in Tian's form). The voltage-only figure is still printed (pm_voltage_deg).
- Ci of 3 pF a side left too little phase margin at ff_hot. Ci is now 3.9 pF a side, within the 5 pF that each input may carry.
- In test mode RLD follows VCM with the follower's systematic offset, 10 mV to 24 mV over the corners, because the class-AB bias currents into the high-impedance node are not exactly equal. The mean electrode leaves test mode there, far from the rails. Row restore_body_exit judges it against 50 mV.
