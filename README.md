# Maplead

Maplead is a fully differential, AC-coupled biopotential front end for ECG and
EMG electrodes on SKY130, built at transistor level. It gives 40 dB of gain from
below 2 Hz to past 1 kHz, holds a 10 mVpp electrode signal under -60 dB THD,
and works untrimmed from 1.62 V to 1.98 V over 0 C to 70 C. A production test
mode disconnects the electrodes, injects a tone through capacitors one tenth of
the input capacitors, and carries the outputs to an analog test bus.

## 1. Design

Each electrode drives a 50 pF MIM input capacitor through an lvt transmission
gate. The capacitors feed the summing nodes XP and XN of a folded-cascode OTA
with a large pfet_01v8_lvt input pair, and 0.5 pF feedback capacitors set the
gain of 100. Pseudo-resistors of back-to-back pfet_01v8 pairs across the
feedback capacitors hold the DC level of the summing nodes, and lvt restore
switches across each pair bypass them at power-up and on FR. On release the
switch gates step to the edge of conduction and then ramp slowly, so that the
input capacitors keep almost none of the electrode signal as offset. A
differential-difference pair holds the output common mode at VCM. A PTAT
current from a 1:8 pnp_05v5 pair biases every block and sets VCM through a
res_high_po string. The test control is synthesised to sky130_fd_sc_hd cells
and simulated as the kit's transistor netlists.

The diagram below shows one half of the signal path. The other half is its
mirror image, with Cf and the pseudo-resistor running from OUTP to XN.

```
 INP  --[S_EL]----+-- AP --||Cin 50p||--+
 VCM  --[S_CM]----+                     |
 TSTP --[S_INJ]---+-- BP --||Cinj 5p||--+-- XP --(+) ota (-)-- OUTN --[atb_mux]-- ATBN
 VCM  --[S_INJCM]-+                     |
                                        +--||Cf 0.5p||-------------------- OUTN
                                        +--[pseudo_resistor, restore]----- OUTN
 bias: PTAT currents and VCM to ota, cmfb and the switches
 cmfb: senses OUTP and OUTN against VCM, trims the ota's folding sinks
 RST_N, FR, TEST, ATB_SEL[1:0] --> test_control --> switch and restore gates
```

The cells below are one SPICE subcircuit a file under circuits/. The top level
circuits/maplead.sp only wires them.

| cell | contents |
| --- | --- |
| input_switches | S_EL, S_CM, S_INJ and S_INJCM of one side, lvt transmission gates |
| cap_array | Cin, Cinj and Cf of both sides in 0.5 pF cap_mim_m3_1 units, typed out by circuits/cap_array.py |
| ota | folded cascode, lvt input pair, degenerated long NMOS folding sinks |
| cmfb | two strong-inversion lvt pairs against VCM, summed onto the OTA's trim sinks |
| pseudo_resistor | four back-to-back pfet_01v8 pairs, each in its own n-well with its lvt restore switch |
| restore_ramp | two-step release of the restore switch gates: a step to a replica's edge of conduction, then a ramp of a few V/s |
| bias | PTAT core, start-up, reference currents and the VCM string with its decoupling |
| atb_mux | transmission gates from OUTP and OUTN, or VCM, to ATBP and ATBN |
| test_control | rtl/test_control.sv, synthesised by Yosys and written out by scripts/netlist_to_spice.py |

## 2. Pins

The pins of the top level are listed below. Digital inputs are 1.8 V CMOS.

| pin | function |
| --- | --- |
| VDD, VSS | supply, 1.62 V to 1.98 V |
| INP, INN | electrodes, DC anywhere in 0.3 V to 1.5 V, up to 300 mV of differential offset |
| OUTP, OUTN | outputs to the ADC, 10 pF each, common mode at VCM (0.72 V at tt, 0.62 V to 0.85 V over the corners) |
| TEST | 1 opens the electrode switches, ties AP and AN to VCM and connects TSTP and TSTN |
| TSTP, TSTN | differential test tone, DC near 0.9 V |
| FR | 1 closes the restore switches |
| ATB_SEL[1:0] | 01 puts OUTP and OUTN on the bus, 10 puts VCM on ATBP, 00 and 11 release the bus |
| ATBP, ATBN | analog test bus, 20 pF and 1 GOhm at the tester |
| RST_N | 0 forces normal mode with the bus released and the restore switches closed |

Fast restore must be asserted for at least 2 ms after power-up, after every
change of TEST and after an electrode is connected. After FR falls, the gain
is back within 20 ms, and the restore switches are fully open within about
0.6 s.

## 3. Results

The figures below come from the schematic, in `signoff run
signoff/maplead.toml` as CI runs it, at the corners tt (1.8 V, 27 C), ss_cold
(1.62 V, 0 C, high passives) and ff_hot (1.98 V, 70 C, low passives). Each is
the worst over the corners and conditions that its row names. The rows from
function_tt to flow_slack_fast are the specification's, and the rest are the
project's own, from the design review.

| row | limit | worst | where | status |
| --- | --- | --- | --- | --- |
| function_tt | at least 39 and at most 40.5 dB | 39.92 dB | tt | met |
| function | at least 39 and at most 40.5 dB | 39.92 dB | ff_hot | met |
| upper_corner | at least 1000 Hz | 5806 Hz | ss_cold | met |
| gain | at least 39 and at most 40.5 dB | 39.92 dB | ff_hot | met |
| noise | at most 5 uVrms | 2.696 uVrms | ff_hot | met |
| thd | at most -60 dB | -82.42 dB | ff_hot | met |
| cmrr | at least 60 dB | 81.82 dB | tt sample 4 | met |
| lower_corner | at most 2 Hz | 0.7396 Hz | ff_hot temp=70 | met |
| testmode | at least -20.3 and at most -19.7 dB | -20.03 dB | ss_cold | met |
| supply_current | at most 20 uA | 17.25 uA | tt | met |
| dynamic_range | at least 66 dB | | | not built yet, stretch |
| noise_stretch | at most 3 uVrms | 2.696 uVrms | ff_hot | stretch, met |
| stability_dm | at least 60 deg | 90.81 deg | ff_hot | met |
| stability_cm | at least 50 deg | 66.59 deg | ss_cold | met |
| startup | at most 200 us | 57.97 us | ff_hot | met |
| model_gain | at most 0.2 dB | | | not built yet |
| logic_bench | at most 0 | | | not built yet |
| logic_reset | at most 0 | | | not built yet |
| flow_violations | at most 0 | | | not built yet |
| flow_slack_slow | at least 0 ns | | | not built yet |
| flow_slack_fast | at least 0 ns | | | not built yet |
| dc_margin | at least 50 mV | 81.49 mV | ss_cold temp=0 vdd=1.62 | met |
| restore_gain | at least 39 and at most 40.5 dB | 39.88 dB | tt | met |
| restore_full_gain | at least 39 and at most 40.5 dB | 37.75 dB | ss_cold | unmet, listed in signoff/pending |
| restore_early_thd | at most -60 dB | -19.48 dB | ss_cold | unmet, listed in signoff/pending |
| restore_settled_thd | at most -60 dB | -78.91 dB | ff_hot | met |
| restore_release_thd | at most -60 dB | -81.55 dB | ff_hot | met |
| well_leak_shift | at most 100 mV | 87.9 mV | ff_hot | met |
| startup_current | at most 50 nA | 13.71 nA | ff_hot | met |
| bias_started | at least 0.55 and at most 0.9 V | 0.8518 V | ff_hot | met |
| cmfb_started | at least 0.55 and at most 0.9 V | 0.8502 V | ff_hot | met |
| electrode_switch | at most 2000 Ohm | 1441 Ohm | ss_cold | met |
| dda_sense | at least 0.33 | 0.2735 | ss_cold | stretch, unmet |

Rows still open, and the parts not built yet, are listed in signoff/pending.
With a 10 mVpp signal present when FR falls, the output is compressed until
the restore switches open, for up to 0.16 s at ss_cold, which the two unmet
rows record. The short benches were also run at eight crossings of the supply,
temperature, process and passive ranges with `make crossings`, outside CI, and
met every row there.

## 4. Tools and commands

The project needs ngspice, Yosys, Python 3 with NumPy and pytest, the sky130A
kit under $PDK_ROOT, and `signoff`, the sign-off command of this machine.
signoff runs every bench at every corner and holds each figure to its row. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending.

Two commands do all the set-up:

| command | what it does |
| --- | --- |
| `make top` | the main job: the whole front end from power-up at tt, printing its gain, supply current, VCM and output common mode |
| `make test` | the tests: regenerates the generated netlists and compares them, runs the Python tests, then `signoff run signoff/maplead.toml` |

`.ci/run` installs what these use and runs `make test`.
