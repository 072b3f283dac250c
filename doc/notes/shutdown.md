# Shutdown and mode logic notes

## 1. Design

SDN stops the whole IP through the bias. With EN low, xmen1 pulls pgate to VDD, which turns every PMOS mirror off, xmen2 cuts the start-up pull-up from VDD, xmen3 holds the start node at VSS and xmen4 pulls the sink gate to VSS. Every other cell then loses its current. The test control opens the electrode switches, closes the restore switches, releases the bus and takes the rld and lead_off enables low, so RLD is at high impedance and LO_P and LO_N are parked at VSS (R26). Nothing draws current from the electrodes except junction leakage.

The priority is RST_N, then SDN, then TEST, then RLD_EN. Under reset the bias runs and the modes are off, so the front end starts exactly as before the modes were added. RLD follows VCM in test mode (R25). The leads-off currents switch on with RLD_EN while FR is still asserted (R21). LOD is the OR of the two comparator outputs, gated by RLD_EN and held at 0 in test mode, shutdown and reset.

The enable switches are drawn into the bias cell's existing rows. xmen1 is a mirror finger (pfet_01v8_lvt W 7 L 8) with its gate on EN, because a minimum device would have needed a column of its own, and its off leakage is 1e-4 of the branch. xmen2 and xmen3 share strips with the start-up devices they gate, and xmen4 sits beside the reference in the sink row. The bias cell grew from 206.0 um x 117.8 um to 222.5 um x 122.6 um.

## 2. Results

The figures below come from the CI run named in the datasheet, section 3.2 (commit 3c95b89), with the core extracted and every other cell from its schematic. sdn_current reads the current over 17 ms to 22 ms of a transient, 15 ms after SDN rises, with the electrodes at 0.3 V and at 1.5 V and RLD_EN at 1 and at 0. The current over the 5 ms before agrees within 5%.

| row | limit | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| sdn_current (nA) | at most 1000 | 2.966 | 0.7551 | 614.6 |
| sdn_current_tt (nA) | at most 100 at tt | 2.966 | | |
| sdn_pin_current (nA) | at most 100 | 0.1195 | 0.0038 | 16.09 |
| wake_gain (dB) | 39.0 to 40.5 | 39.99 | 40.03 | 40.01 |

Bench wake_gain wakes the front end with RLD driving the body model, without mains, because nothing holds the body in shutdown. VCM is back within 2% of its value 112 us after SDN falls at tt, 271 us at ss_cold and 61 us at ff_hot. The ff_hot shutdown current is junction and subthreshold leakage of the whole IP at 70 C.

## 3. Failures and fixes

- The rld cell parked its summing node at VSS while disabled, so at reset release and at every wake its amplifier started unbalanced. RLD ran to VDD and carried the body to 1.44 V, and LOD was set for about 0.5 ms at tt and 1.62 V (bench lod_detect, which then asserted no FR). Having RLD follow VCM while FR is asserted removed the glitch but stored the body's mains common mode (0.28 V peak) on the input capacitors at FR's release, and the gain in bench top at tt fell from 39.83 dB to 39.17 dB. The summing node is now parked at VCM, so the amplifier starts balanced and RLD integrates from where the body was, with no LOD glitch. The leads-off benches assert FR for 2 ms after reset, as the datasheet requires.
