# Crossings of the ranges

The locked corners cover typical, slow and cold, and fast and hot. The short
benches were also run once at the crossings below, which the ranges of the
specification allow, with `make crossings` (scripts/crossings.py adds the
corners to a copy of the configuration and runs `signoff sim`). Sections 1
and 2 are from the schematic, section 3 from the extracted core.

| crossing | process | supply | temperature | passives |
| --- | --- | --- | --- | --- |
| ss_hot_low | ss | 1.62 V | 70 C | typical |
| ff_hot_low | ff | 1.62 V | 70 C | low |
| fs_hot_low | fs | 1.62 V | 70 C | low |
| sf_hot_low | sf | 1.62 V | 70 C | typical |
| sf_cold_low | sf | 1.62 V | 0 C | typical |
| fs_cold_low | fs | 1.62 V | 0 C | typical |
| ss_cold_lowrc | ss | 1.62 V | 0 C | low |
| ff_hot_highrc | ff | 1.98 V | 70 C | high |

## 1. First run

The first run found THD of -58.1 dB at fs_hot_low and -58.9 dB at ss_hot_low
against the -60 dB limit, -12 mV of headroom on the OTA's PMOS bias cascode at
fs_hot_low, and 22 mV in the cmfb tails at sf 1.62 V 70 C. The causes and the
changes to ota and cmfb are in the OTA crossing notes.

## 2. After the change

Every row that these benches carry is met at every crossing. The worst value
of each row at each crossing is listed below (two values where a row runs at
0 C and 70 C, or with the test bus released and loaded).

| row | ss_hot_low | ff_hot_low | fs_hot_low | sf_hot_low | sf_cold_low | fs_cold_low | ss_cold_lowrc | ff_hot_highrc |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| upper_corner | 7071 | 7667 | 7899 | 6791 | 6190 | 6535 | 7506 | 6301 |
| gain | 39.92 | 39.91 | 39.91 | 39.92 | 39.88 | 39.88 | 39.87 | 39.93 |
| noise | 2.697 | 2.717 | 2.705 | 2.724 | 2.531 | 2.441 | 2.436 | 2.692 |
| thd | -76.46 | -74.42 | -73.48 | -74.18 | -86.97 | -75.05 | -81.19 | -84.38 |
| lower_corner | 0.07864 / 0.6479 | 0.08939 / 0.7389 | 0.08938 / 0.7445 | 0.07863 / 0.6469 | 0.07863 / 0.6469 | 0.07875 / 0.6549 | 0.08922 / 0.7367 | 0.06992 / 0.5764 |
| testmode | -20.02 | -20.02 | -20.02 | -20.02 | -20.03 | -20.03 | -20.02 | -20.03 |
| noise_stretch | 2.697 | 2.717 | 2.705 | 2.724 | 2.531 | 2.441 | 2.436 | 2.692 |
| stability_dm | 90.94 / 91.48 | 90.88 / 91.38 | 90.89 / 91.41 | 90.92 / 91.44 | 91.03 / 91.45 | 90.98 / 91.4 | 91.05 / 91.51 | 90.83 / 91.37 |
| stability_cm | 67.47 / 80.12 | 68.16 / 80.61 | 68.89 / 80.69 | 67.29 / 80.24 | 66.45 / 79.04 | 68.08 / 79.57 | 66.98 / 78.81 | 67.86 / 80.64 |
| startup | 0 | 0 | 1.532 | 0 | 0.2347 | 2.136 | 0.223 | 61.3 |
| dc_margin | 79.49 / 92.05 | 84.73 / 99.17 | 66.83 / 80.88 | 79.36 / 88.53 | 79.36 / 88.53 | 59.03 / 83.65 | 76.76 / 90.08 | 93.85 / 102.4 |
| startup_current | 0.00594 | 0.04276 | 0.02789 | 0.01102 | 6.768e-07 | 3.196e-06 | 4.122e-07 | 16.26 |

## 3. With the core extracted

Once ota, cmfb, bias and cap_array were drawn, the configuration simulates
their extracted netlists, and `make crossings` was run once more (2.6 minutes
on four jobs). The other cells are still simulated from their schematics.
Every row that these benches carry is met at every crossing. The least DC
margin is 58.4 mV (fs 1.62 V 0 C at 70 C of the margin bench) and the worst THD
is -72.4 dB (fs_hot_low).

| row | ss_hot_low | ff_hot_low | fs_hot_low | sf_hot_low | sf_cold_low | fs_cold_low | ss_cold_lowrc | ff_hot_highrc |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| upper_corner | 6865 | 7590 | 7586 | 6819 | 6251 | 6242 | 7261 | 6260 |
| gain | 39.95 | 39.96 | 39.95 | 39.95 | 39.92 | 39.92 | 39.91 | 39.96 |
| noise | 2.711 | 2.73 | 2.744 | 2.708 | 2.506 | 2.492 | 2.454 | 2.702 |
| thd | -77.11 | -73.54 | -72.37 | -75.92 | -80.25 | -78.22 | -78.32 | -84.35 |
| lower_corner | 0.07875 / 0.6488 | 0.08956 / 0.7401 | 0.08954 / 0.7456 | 0.07876 / 0.648 | 0.07876 / 0.648 | 0.07884 / 0.6558 | 0.0894 / 0.738 | 0.07001 / 0.5772 |
| testmode | -20.02 | -20.02 | -20.02 | -20.02 | -20.03 | -20.03 | -20.02 | -20.03 |
| noise_stretch | 2.711 | 2.73 | 2.744 | 2.708 | 2.506 | 2.492 | 2.454 | 2.702 |
| stability_dm | 90.94 / 91.5 | 90.88 / 91.43 | 90.91 / 91.44 | 90.92 / 91.48 | 91.02 / 91.49 | 90.98 / 91.42 | 91.05 / 91.53 | 90.84 / 91.41 |
| stability_cm | 67.11 / 80.16 | 68.25 / 80.75 | 69.17 / 81.04 | 66.66 / 80.04 | 65.59 / 78.75 | 68.49 / 80.06 | 66.6 / 78.92 | 67.95 / 80.74 |
| startup | 0.6094 | 26.97 | 27.62 | 0.6834 | 0.6675 | 40.31 | 0.6379 | 78.47 |
| dc_margin | 87.64 / 92.39 | 88.88 / 99.09 | 65.96 / 83.31 | 79.23 / 91.73 | 79.23 / 91.73 | 58.4 / 88.53 | 84.98 / 90.45 | 98.01 / 102.4 |
| startup_current | 0.00762 | 0.04469 | 0.02938 | 0.01283 | 0.001629 | 0.001639 | 0.001632 | 16.32 |
