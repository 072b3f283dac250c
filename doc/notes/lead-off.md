# Leads-off detection notes

## 1. Design

The cell takes the 60 nA IBP sink of bias into a diode of four PMOS units (pfet_01v8_lvt W 1 L 8, 15 nA each). A standard-Vt switch in series with the diode cuts the reference when EN is low. Every current of the cell is a mirror of that diode, directly or through one NMOS diode (nfet_01v8 W 1 L 8). The pull-up on INP is one PMOS unit over six in series, and the pull-down on INN one NMOS unit over seven in series, so both come to about 2.7 nA at tt. The NMOS side takes one unit more because its mirror gives 3% to 12% more current than the PMOS side.

Each comparator is a weak-inversion pair whose threshold is set by device ratios, followed by a gain stage and a gate. The INP comparator is an NMOS pair (eight units of W 1 L 2 against one) with an lvt PMOS mirror load of 8:1. Its reference input sits 108 mV below VDD at tt, the drop of the reference current (nominally 60 nA, about 70 nA at tt) across 57 res_high_po units. The threshold is therefore VDD less a PTAT voltage (the resistor drop plus nVt ln 64), about 0.26 V at tt and 0.29 V at ff_hot. It tracks VCM, which is also PTAT. The INN comparator is a pfet_01v8 pair in its own n-well (eight units against one, the reference gate on VSS) with an lvt NMOS load of 2:1, so its threshold is nVt ln 16 above VSS, about 0.15 V. Hysteresis comes from a second set of load units switched in while an output is set, which doubles the load ratio.

The outputs are NOR gates of the comparator states and a blanking signal. The blanking node is charged by half a unit on a 0.3 pF MIM capacitor once the reference runs, about 30 us after EN rises, because the comparators start from their parked states and could otherwise pulse LOD at every enable. With EN low the reference gate is held at VDD, the NMOS gate and IBP at VSS, and every internal gate node is parked, so LO_P and LO_N stay at VSS and nothing floats with the bias on or off.

The devices are listed below.

| group | devices | current at tt |
| --- | --- | --- |
| reference | 4 lvt PMOS units on IBP, 1 PMOS unit into 1 NMOS diode | 60 nA, 15 nA |
| INP pull-up | 6 lvt PMOS units in series | 2.87 nA |
| INN pull-down | 7 NMOS units in series | 2.63 nA |
| INP comparator | NMOS pair 8:1 (W 1 L 2), lvt load 8:1 (W 1 L 4), 8 more load units for hysteresis, tail 1 unit | 15 nA |
| INP reference | 4 NMOS units through 57 res_high_po units from VDD | 60 nA |
| INP gain stage | pfet_01v8_lvt W 1 L 4, 1 NMOS unit | 15 nA |
| INN comparator | pfet_01v8 pair 8:1 (W 1 L 2) in its own n-well, lvt load 2:1 (W 1 L 4), 2 more load units for hysteresis, tail 1 unit | 15 nA |
| INN gain stage | nfet_01v8_lvt W 1 L 1, 1 lvt PMOS unit | 15 nA |
| blanking | 2 lvt PMOS units in series, 0.3 pF MIM | none once charged |

## 2. Results

The table below comes from bench lod_cell (the cell on the bias sink, inputs ramped by ideal sources at 0.1 V/ms or slower), at each corner's own supply except the two rows marked 1.62 V. The thresholds are the input levels at which an output sets and clears. The margin is the least distance of a setting threshold from VCM + 0.3 V or VCM - 0.3 V.

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| VCM at 1.62 V (V) | 0.704 | 0.625 | 0.823 |
| INP pull-up (nA) | 2.87 | 2.31 | 3.60 |
| INN pull-down (nA) | 2.63 | 2.03 | 3.47 |
| INP sets, below VDD (V) | 0.257 | 0.230 | 0.295 |
| INP hysteresis (mV) | 26 | 24 | 31 |
| INN sets (V) | 0.152 | 0.146 | 0.160 |
| INN hysteresis (mV) | 36 | 35 | 38 |
| margin at 1.62 V (mV), CI run | 251.4 | 175.8 | 206.9 |
| supply, enabled (uA) | 0.218 | 0.167 | 0.287 |
| supply, EN low or bias off (nA) | 0.06 | 0.05 | 0.54 |

The rows of the leads-off benches are given below, from the CI run named in the datasheet, section 3.2, with the core extracted and RLD driving the body model through 1 MOhm. Each figure is the worst of the runs at the corner's own supply and at the supply ends that the row names. The benches hold FR for 2 ms after reset, as the datasheet requires, and count LOD only after FR is released.

| row | limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| lod_detect_ms (1.62 V and 1.98 V) | at most 100 ms | 8.762 | 6.003 | 15.16 |
| lod_false (1.62 V and 1.98 V) | at most 0 | 0 | 0 | 0 |
| lod_step | at most 1 mV | 0.5736 | 0.4636 | 0.7193 |
| lod_margin (1.62 V) | at least 140 mV | 251.4 | 175.8 | 206.9 |
| lod_supply | at most 0.3 uA at tt | 0.218 | | |

With the modes on, the front end draws 16.13 uA at tt in bench top, with RLD driving the body model and mains current.

## 3. Input switch leakage at ff 70 C

An open INP is held back by the S_CM switch of input_switches. Its pfet_01v8_lvt (W 2, L 0.35, gate on CM_B at VDD) connects AP to VCM and starts to conduct below threshold as AP comes within a few tenths of a volt of VDD. The table below gives the DC current out of an input at ff 70 C with the switch cell alone in normal mode, and the same with that device removed.

| VDD (V) | VCM (V) | input (V) | leakage (nA) | without the S_CM pfet (nA) |
| --- | --- | --- | --- | --- |
| 1.62 | 0.82 | 1.20 | 0.007 | 0.004 |
| 1.62 | 0.82 | 1.30 | 0.069 | 0.004 |
| 1.62 | 0.82 | 1.40 | 1.13 | 0.005 |
| 1.62 | 0.82 | 1.50 | 16.0 | 0.005 |
| 1.98 | 0.85 | 1.70 | 0.30 | 0.006 |
| 1.98 | 0.85 | 1.80 | 4.68 | 0.006 |
| 1.98 | 0.85 | 1.90 | 56.6 | 0.007 |

The leakage grows about fifteen times for every 0.1 V, so a larger pull-up buys little. With 3.5 nA an open INP stops at 1.441 V at ff 1.62 V (0.11 V above its threshold of 1.331 V) and at 1.790 V at ff 1.98 V. At the low end of the inputs the leakage stays below 0.01 nA, so an open INN falls to within 1 mV of VSS. An NMOS-only S_CM switch, or a standard-Vt PMOS there, would remove this path.

## 4. Candidates

The candidates below were run in the cell bench or the leads-off benches before the present sizes.

| candidate | result |
| --- | --- |
| pull-up of 5 units, pull-down of 5 units | 3.4 nA and 3.6 nA at tt, 4.3 nA and 4.8 nA at ff 1.98 V, so 0.96 mV for a 200 kOhm rise at ff_hot (cell bench, not run in lod_step) |
| pull-up and pull-down of 6 units | lod_step 0.81 mV at ff_hot on the INN side |
| pull-up of 6 units, pull-down of 7 units | lod_step 0.72 mV at ff_hot, kept |
| INN load 6:1 (nVt ln 48) | threshold 0.198 V at ss_cold against 0.183 V allowed by the margin, since the pfet_01v8 pair runs with a slope factor near 1.9 |
| INN load 2:1 (nVt ln 16) | threshold 0.146 V at ss_cold, margin 179 mV, kept |
| reference switch pfet_01v8_lvt W 1 L 0.5 | 33 nA to 39 nA of off leakage at ff 70 C with EN low |
| reference switch pfet_01v8 W 2 L 0.5 | 0.5 nA with EN low at ff 70 C, kept |

A ratio-only INP comparator was not tried. It would need a ratio of several hundred for the 0.27 V that the leakage of section 3 leaves at ff 1.62 V, so the resistor supplies about 0.1 V of it.

## 5. Failures

- Multi-finger nfet_01v8_lvt devices (W 6 nf 6 L 4) stopped ngspice with "Pclm is not positive": the kit bins on the total width, and the bin for W 5 to 7 at that length has no usable model. Every multi-unit device is now a row of W 1 instances, which also keeps the ratios between identical units.
- In a control block, `let x = a < 0 | ...` is read as a redirection from a file named 0. Comparisons are made in `if` statements only.
- `if $name eq p` compares numbers, so both cases of a loop over p and n took the same branch and both runs opened INN. The loop now runs over 1 and 0 and sets the parameters from the number.
- A time-dependent resistor written with a ternary on parameters failed to parse in HSPICE compatibility mode. It is written as a product instead (1 + open * 1e12 * (time > topen)).
- The lod_false run first ended at 250 ms and left INP and INN about 10 mV off their final levels. At power-up the inputs clamp on the switch junctions while VDD is below the electrode voltage, and the 47 nF electrode capacitors then discharge with 94 ms through 2 MOhm. The run now lasts 500 ms.

## 6. Open points

- test_control turns the currents on at the release of RST_N, which is also when the restore switches open if FR is low. The step is about 0.2 mV at the inputs (2.9 nA through 61 kOhm), well inside the linear range.
