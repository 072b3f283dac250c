# OTA and cmfb at the low-supply hot crossings

## 1. Design

At 1.62 V and 70 C the output common mode sits near 0.80 V to 0.84 V, and the PTAT bias runs 10% to 40% above its typical current, depending on the process and the resistor corner. The OTA and the cmfb lost their headroom there in three places, which were changed as follows:

- The NMOS sink reference of the OTA takes its 0.5 uA from a PMOS unit on vbp (XPB3 with its cascode XPB4) instead of from IBN. IBN now only sets the NMOS cascode gates, through XRBN (l 600) and the diode XNB3.
- XRBP is shortened from l 480 to l 300, and the PMOS cascodes (XPB2, XPB4, XPCP, XPCN) are twice as wide.
- The cmfb sense pairs are W 0.65 L 1 instead of W 10 L 16, at about the same overdrive.

The port lists of ota and cmfb are unchanged. The extra reference branch raises the supply current at tt from 16.65 uA to 17.25 uA.

The crossings below were run as extra corners in a scratch copy of the sign-off configuration.

| corner | process | vdd | temp | passives |
| --- | --- | --- | --- | --- |
| fs_hot_low | fs | 1.62 V | 70 C | res low, cap low |
| ss_hot_low | ss | 1.62 V | 70 C | typical |
| sf_hot_low | sf | 1.62 V | 70 C | typical |
| ff_hot_low | ff | 1.62 V | 70 C | res low, cap low |

## 2. Figures per crossing

The table below gives the figures before (the committed ota and cmfb) and after (the present ones). They come from `signoff sim` of the thd, margin, stab and dda_sweep benches at the four corners above, with the same configuration and benches for both. The margin is the least of ota and cmfb at 70 C and, after the slash, at 0 C, both at 1.62 V. The common-mode phase margin is the least of the two bus states.

| corner | THD | output CM ripple | least margin | cm phase margin | sense ratio |
| --- | --- | --- | --- | --- | --- |
| fs_hot_low, before | -58.1 dB | 22.0 mVpp | -12.1 / 88.7 mV | 70.3 deg | 0.493 |
| fs_hot_low, after | -73.5 dB | 4.8 mVpp | 66.8 / 80.9 mV | 68.9 deg | 0.491 |
| ss_hot_low, before | -58.9 dB | 94.9 mVpp | 44.3 / 84.0 mV | 69.4 deg | 0.347 |
| ss_hot_low, after | -76.5 dB | 22.4 mVpp | 92.0 / 79.5 mV | 67.5 deg | 0.387 |
| sf_hot_low, before | -61.7 dB | 116.8 mVpp | 22.0 / 88.2 mV | 69.1 deg | 0.318 |
| sf_hot_low, after | -74.2 dB | 53.2 mVpp | 79.4 / 88.5 mV | 67.3 deg | 0.332 |
| ff_hot_low, before | -69.4 dB | 2.9 mVpp | 51.6 / 94.1 mV | 68.3 deg | 0.457 |
| ff_hot_low, after | -74.4 dB | 0.9 mVpp | 99.2 / 84.7 mV | 68.2 deg | 0.436 |

The whole `signoff run` of the sign-off configuration was made before and after the change. No row is missed that was met before. The rows that moved are listed below, at the worst corner of each.

| row | before | after |
| --- | --- | --- |
| THD | -83.0 dB (ff_hot) | -82.4 dB (ff_hot) |
| THD at tt and ss_cold | -86.1 dB, -91.0 dB | -84.2 dB, -84.4 dB |
| least Vds - Vdsat at 1.62 V | 51.6 mV (ff_hot, 70 C) | 81.5 mV (ss_cold, 0 C) |
| common-mode phase margin | 66.9 deg | 66.6 deg |
| supply current at tt | 16.65 uA | 17.25 uA |
| input noise, 1 Hz to 1 kHz | 2.72 uVrms | 2.70 uVrms |
| CMRR, worst seed | 87.4 dB | 81.8 dB |
| DDA sense ratio (stretch) | 0.236 (ss_cold) | 0.274 (ss_cold) |
| output common mode after power-up | 0.636 V to 0.858 V | 0.628 V to 0.850 V |
| restore gain with the tone, ss_cold (open) | 37.18 dB | 37.75 dB |
| restore THD from 20 ms, ss_cold (open) | -18.7 dB | -19.5 dB |

## 3. Common-mode offset from the two bias pins

At fs_hot_low the THD was -58.1 dB, almost all of it third harmonic, while the output common mode sat 28 mV above VCM at DC and 46 mV above it during the tone. The sinks were mirrored from IBN, which the bias sources from a PMOS mirror, while every PMOS source follows IBP, which the bias sinks through an NMOS mirror. The two pins differ by -4.9% to +3.2% over the skewed corners. The trim carries the difference of nine source units and seven sink units, so the DDA had to absorb seven times the pin error (0.35 uA at fs_hot_low) as a common-mode error, and the upper output peaks ran into the PMOS cascodes. The sink reference is now fed from a PMOS unit on vbp, so sources and sinks share one reference and the error falls to 0.06 uA. The THD at fs_hot_low went to -68.6 dB. At sf_hot_low IBN had been 2.3% above IBP, which had partly made up for the DDA tail loss of section 5, and the THD there fell from -61.7 dB to -55.6 dB until that was fixed.

## 4. XPB2 out of saturation at fs_hot_low

XPB2 had -12 mV of margin at fs_hot_low. Its source-drain voltage is its own source-gate voltage less the XRBP drop. With the fast lvt threshold at 70 C the source-gate voltage was only 0.42 V, while the PTAT drop with low resistors was 0.29 V and Vdsat 0.135 V. The margins of XPB2 and of XPB1 (least at 0 C) add up to roughly the threshold of XPB1 less the Vdsat of XPB2, so a shorter XRBP only moves margin from one to the other. XRBP at l 380 gave 36 mV on XPB2 and 86 mV on XPB1. The cascodes were then made twice as wide, which lowered the Vdsat of XPB2 from 130 mV to 100 mV and gave XPB1 26 mV more. XRBP at l 300 now leaves 67 mV on XPB2 at fs_hot_low and 83 mV on XPB1 at fs, 0 C. The lower drop also raises the sources of XPCP and XPCN by 50 mV at fs_hot_low. With the offset of section 3 removed as well, these cascodes keep 240 mV of source-drain voltage at the upper signal peak there, where they had 130 mV.

## 5. DDA tails at the slow-PMOS hot crossings

The DDA tail gets what is left of VDD after VCM and the source-gate voltage of the pair. At sf_hot_low that was 0.815 V less 0.72 V, so the tail had 22 mV of margin at DC (44 mV at ss_hot_low). At each signal peak the reference device carries the whole tail, its source-gate voltage rises by about 60 mV, and the tail goes into triode. The CMC current then falls and the output common mode rises at twice the signal frequency, by 117 mVpp at sf_hot_low. A wider pair would reach the headroom only with a lower overdrive, which costs the sense range. A short channel lowers the lvt threshold instead (by 24 mV at L 4, 38 mV at L 2 and 58 mV at L 1 against L 16, at equal W/L, 0.55 uA and sf, 70 C). The sizes tried are listed below. The first row was run with XRBP at l 380, the next six with l 340 and the narrow cascodes, and the last two with the present OTA.

| pair | tail margin at sf_hot_low | THD at sf_hot_low | THD at ss_hot_low | sense ratio at tt | sense ratio at ss_cold |
| --- | --- | --- | --- | --- | --- |
| W 10 L 16 | 11 mV | -55.6 dB | -64.4 dB | 0.339 | 0.236 |
| W 2.5 L 4 | 35 mV | -61.6 dB | -68.3 dB | | |
| W 5 L 4 | 97 mV | -70.0 dB | -72.1 dB | 0.179 | 0.121 |
| W 2 L 2 | 97 mV | -70.6 dB | -72.5 dB | 0.228 | 0.161 |
| W 1.5 L 2 | 69 mV | -68.0 dB | -71.6 dB | 0.303 | 0.222 |
| W 1 L 1 | 134 mV | -72.7 dB | -73.4 dB | 0.242 | 0.181 |
| W 0.75 L 1 | 98 mV | -71.4 dB | -72.9 dB | 0.309 | 0.237 |
| W 0.6 L 1 | 68 mV | -72.8 dB | -76.0 dB | 0.370 | 0.296 |
| W 0.65 L 1 | 79 mV | -74.2 dB | -76.5 dB | 0.347 | 0.274 |

W 0.65 L 1 was kept, because it holds the sense ratio at tt above one third and leaves the tails 29 mV above the bound. Its small area raises the mismatch of the pairs, and the worst CMRR seed moved from 87.4 dB to 81.8 dB.

## 6. Open items

The sense ratio stays below one third at ss_cold (0.274), as it was before (0.236). The margin bench judges the DC point only. At the signal peaks the DDA tails at sf_hot_low keep only about 10 mV above their Vdsat, and the output common mode there still moves by 53 mVpp and sits 33 mV above VCM on average during the tone. The two bias pins still differ by up to 5%, which now moves only the NMOS cascode gates.
