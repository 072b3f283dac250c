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
input capacitors keep almost none of the electrode signal as offset, and each
gate follows its own pair's n-well, so that the signal on the well does not
turn the switch on. A
differential-difference pair holds the output common mode at VCM. A PTAT
current from a 1:8 pnp_05v5 pair biases every block and sets VCM through a
res_high_po string. The test control is synthesised to sky130_fd_sc_hd cells
and simulated as the kit's transistor netlists.

Three modes complete the front end. A right-leg drive holds the mean electrode
voltage at VCM and returns the mains common mode to the body through RLD, with
its output current limited to a few microamps. DC leads-off detection pulls
INP up and INN down with about 3 nA each and sets LOD when an electrode opens.
SDN stops the bias and with it the whole IP, which then draws a few nA at tt.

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
 rld: senses the mean of AP and AN against VCM, drives RLD to the body
 lead_off: pull-up on INP, pull-down on INN, two comparators to test_control
 RST_N, SDN, FR, TEST, RLD_EN, ATB_SEL[1:0] --> test_control --> switch,
     restore, bias, rld and lead_off enables, LOD
```

The cells below are one SPICE subcircuit a file under circuits/. The top level
circuits/maplead.sp only wires them.

| cell | contents |
| --- | --- |
| input_switches | S_EL, S_CM, S_INJ and S_INJCM of one side, lvt transmission gates |
| cap_array | Cin, Cinj and Cf of both sides in 0.5 pF cap_mim_m3_1 units, typed out by circuits/cap_array.py |
| ota | folded cascode, lvt input pair, degenerated long NMOS folding sinks |
| cmfb | two strong-inversion lvt pairs against VCM, summed onto the OTA's trim sinks |
| pseudo_resistor | four back-to-back pfet_01v8 pairs (W 18 drains), each in its own n-well with its lvt restore switch, whose gate follows the well through an lvt follower |
| restore_ramp | two-step release of the restore switches: a step to a replica's edge of conduction, a ramp of about 8 V/s, and the follower current from a replica at VCM |
| bias | PTAT core, start-up, reference currents and the VCM string with its decoupling, and the enable that SDN takes low |
| atb_mux | transmission gates from OUTP and OUTN, or VCM, to ATBP and ATBN |
| rld | common-mode transconductor into a 2 pF integrator with a capacitive zero, class-AB output with current limits, follows VCM in test mode |
| lead_off | pull-up on INP and pull-down on INN of about 3 nA, two comparators with hysteresis, outputs parked at VSS when disabled |
| test_control | rtl/test_control.sv, synthesised by Yosys and written out by scripts/netlist_to_spice.py |

The core, made of ota, cmfb, bias and cap_array, is drawn by one gdstk script,
layout/core.py, which writes each cell to build/gds/CELL.gds. Each MOS row
holds one device type and finger width with dummies at both ends and tap
strips or columns within latch-up reach. The input pair is ten single fingers
a side in ABBA order in its own n-well on the tail, and the folding sinks,
trim sinks and trim reference fill two rows, each common-centroid on its own.
The script asserts the centroid offset of every matched pattern each time it
runs. The PNPs form a 3 x 3 array with the single device at the centre, and
the capacitors a 15 x 15 common-centroid grid inside a ring of dummy units,
routed so that the array turned half a turn is its own image with the P and N
nets swapped. Resistors are straight segments, and each schematic names the
same series chain. The GDS is built from the script and never committed. Every
bench of the front end simulates the extracted netlists of these four cells
and the schematics of the others.

The behavioural model, model/maplead.va, is Verilog-A compiled with OpenVAF.
Its gain, poles, cubic term, clip level and noise are taken at each corner
from block runs (the cap array's capacitances, an OTA-only .ac and .noise, the
pseudo-resistor's conductance and whole-circuit THD at three amplitudes), and
its midband gain is compared with the whole circuit's. The test control has a
self-checking Icarus bench with a reset test, and goes through the stock
OpenROAD flow on sky130hd.

## 2. Pins

The pins of the top level are listed below. Digital inputs are 1.8 V CMOS.

| pin | function |
| --- | --- |
| VDD, VSS | supply, 1.62 V to 1.98 V |
| INP, INN | electrodes, DC anywhere in 0.3 V to 1.5 V with RLD_EN = 0, within VCM +- 0.3 V with RLD_EN = 1, up to 300 mV of differential offset |
| OUTP, OUTN | outputs to the ADC, each with 10 pF to VSS at all times, common mode at VCM (0.72 V at tt, 0.62 V to 0.85 V over the corners). The common-mode loop takes its phase margin from this load and oscillates with the outputs unloaded |
| TEST | 1 opens the electrode switches, ties AP and AN to VCM and connects TSTP and TSTN |
| TSTP, TSTN | differential test tone, DC near 0.9 V |
| FR | 1 closes the restore switches |
| ATB_SEL[1:0] | 01 puts OUTP and OUTN on the bus, 10 puts VCM on ATBP, 00 and 11 release the bus |
| ATBP, ATBN | analog test bus, 20 pF and 1 GOhm at the tester |
| RST_N | 0 forces normal mode with the bus released, the restore switches closed, the bias on and the modes off |
| SDN | 1 shuts the IP down: bias off, electrode switches open, restore switches closed, bus released, RLD at high impedance, LOD 0 |
| RLD_EN | 1 turns the right-leg drive and leads-off detection on; 0 leaves the body to the user |
| RLD | right-leg drive, to the body through a 390 kOhm to 1 MOhm series resistor and a right-leg electrode |
| LOD | 1 when an electrode is off, with RLD_EN = 1 in normal mode; 0 otherwise |

Fast restore must be asserted for at least 2 ms after power-up, after SDN
falls, after every change of TEST or RLD_EN, after an electrode is connected,
and after any overload that saturates the outputs, at every temperature. LOD
is valid once FR has been released. After FR falls, a signal of up
to 10 mVpp has its gain back within 20 ms. A full 10 mVpp signal meets the THD
row over two periods ending 0.2 s after the release, but not yet from 20 ms to
40 ms at tt and ss_cold.

The datasheet, doc/datasheet.rst, gives the electrical characteristics at the
three corners with their curves, the test mode, fast restore, the behavioural
model, the test control, the layout and the modes with their application
circuit and sequences.

## 3. Results

The figures below come from one `make test` run by `.ci/run` in a fresh
clone of commit 3c95b89 (1404 s wall time on this machine, 8 cores, with
/usr/bin first on the path and an empty HOME): the core configuration
signoff/maplead_core.toml and the front-end configuration signoff/maplead.toml,
at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, high passives) and
ff_hot (1.98 V, 70 C, low passives), with 10 pF on each output. The core
configuration printed SIGNOFF PASS, and the front-end configuration SIGNOFF
OPEN, with every row met but restore_early_thd, which is listed in
signoff/pending. Each figure is the
worst over the corners and conditions that its row names. The datasheet,
section 3.2, gives every row at each corner from the same run. In the column
"netlist", "extracted core" means ota, cmfb, bias and cap_array from their
extracted layouts and every other cell, rld and lead_off included, from its
schematic. signoff prints such mixed runs as "on the schematic". "model" is
the behavioural model with parameters from block runs on those netlists,
"RTL" the test control in Icarus, and "routed" its layout from the stock
OpenROAD flow. The rows from function_tt to flow_slack_fast are the
specification's, and the rest are the project's own. Every bench runs with
SDN at 0 and, unless the row says otherwise, RLD_EN at 1, so the
specification's rows hold with the modes on.

| row | limit | worst | where | netlist | status |
| --- | --- | --- | --- | --- | --- |
| function_tt | 39 to 40.5 dB | 39.88 dB | tt | extracted core | met |
| function | 39 to 40.5 dB | 39.89 dB | ff_hot | extracted core | met |
| upper_corner | at least 1000 Hz | 5669 Hz | ss_cold | extracted core | met |
| gain | 39 to 40.5 dB | 40.01 dB | ff_hot | extracted core | met |
| noise | at most 5 uVrms | 2.89 uVrms | ff_hot | extracted core | met |
| thd | at most -60 dB | -76.16 dB | ff_hot | extracted core | met |
| cmrr | at least 60 dB | 86.26 dB | tt sample 29 | extracted core | met |
| lower_corner | at most 2 Hz | 1.471 Hz | ff_hot temp=70 | extracted core | met |
| testmode | -20.3 to -19.7 dB | -20.03 dB | ss_cold | extracted core | met |
| supply_current | at most 20 uA | 16.13 uA | tt, RLD driving the body | extracted core | met |
| dynamic_range | at least 66 dB | 69.14 dB | ss_cold | model | stretch, met |
| noise_stretch | at most 3 uVrms | 2.89 uVrms | ff_hot | extracted core | stretch, met |
| stability_dm | at least 60 deg | 90.82 deg | ff_hot | extracted core | met |
| stability_cm | at least 50 deg | 66.20 deg | ss_cold | extracted core | met |
| startup | at most 200 us | 65.02 us | ff_hot | extracted core | met |
| model_gain | at most 0.2 dB | 0.0608 dB | ff_hot | model | met |
| logic_bench | at most 0 | 0 | one run | RTL | met |
| logic_reset | at most 0 | 0 | one run | RTL | met |
| flow_violations | at most 0 | 0 | slow and fast | routed | met |
| flow_slack_slow | at least 0 ns | 8.94 ns | ss 100 C 1.60 V | routed | met |
| flow_slack_fast | at least 0 ns | 8.33 ns | ff -40 C 1.95 V | routed | met |
| dc_margin | at least 50 mV | 89.48 mV | ff_hot temp=0 vdd=1.62 | extracted core | met |
| restore_gain | 39 to 40.5 dB | 39.99 dB | tt, RLD_EN 0 | extracted core | met |
| restore_full_gain | 39 to 40.5 dB | 39.99 dB | ff_hot, RLD_EN 0 | extracted core | met |
| restore_early_thd | at most -60 dB | -46.28 dB | tt, RLD_EN 0 | extracted core | unmet, listed in signoff/pending |
| restore_settled_thd | at most -60 dB | -71.49 dB | ss_cold, RLD_EN 0 | extracted core | met |
| restore_release_thd | at most -60 dB | -70.75 dB | ss_cold, RLD_EN 0 | extracted core | met |
| restore_body_gain | 39 to 40.5 dB | 40.02 dB | ff_hot | extracted core | met |
| restore_body_exit | -50 to 50 mV | 24.17 mV | ff_hot | extracted core | met |
| well_leak_shift | at most 100 mV | 81.55 mV | ff_hot vdd=1.98 | extracted core | met |
| startup_current | at most 50 nA | 23.36 nA | ff_hot | extracted core | met |
| bias_started | 0.55 to 0.9 V | 0.8542 V | ff_hot | extracted core | met |
| cmfb_started | 0.55 to 0.9 V | 0.8556 V | ff_hot | extracted core | met |
| electrode_switch | at most 2000 Ohm | 1441 Ohm | ss_cold | extracted core | met |
| cmrr_nominal | at least 100 dB | 120.1 dB | ff_hot | extracted core | met |
| dda_sense | at least 0.33 | 0.2733 | ss_cold | extracted core | stretch, unmet |
| rld_pm | at least 45 deg | 56.97 deg | ff_hot | extracted core | met |
| rld_loop_gain | at least 30 dB | 32.31 dB | ss_cold | extracted core | met |
| rld_rejection | at least 30 dB | 32.08 dB | ss_cold | extracted core | met |
| rld_short | at most 10 uA | 6.215 uA | ff_hot | extracted core | met |
| rld_dc | at most 20 mV | 4.603 mV | ss_cold | extracted core | met |
| lod_detect_ms | at most 100 ms | 15.16 ms | ff_hot vdd=1.98 | extracted core | met |
| lod_false | at most 0 | 0 | every corner, 1.62 V and 1.98 V | extracted core | met |
| lod_step | at most 1 mV | 0.7193 mV | ff_hot | extracted core | met |
| lod_margin | at least 140 mV | 175.8 mV | ss_cold vdd=1.62 | extracted core | met |
| lod_supply | at most 0.3 uA | 0.2178 uA | tt | extracted core | met |
| tester_gain | -20.3 to -19.7 dB | -20.03 dB | ss_cold, RLD_EN 0 | extracted core | met |
| tester_thd | at most -60 dB | -72.65 dB | ss_cold, RLD_EN 0 | extracted core | met |
| sdn_current | at most 1000 nA | 614.6 nA | ff_hot | extracted core | met |
| sdn_current_tt | at most 100 nA | 2.966 nA | tt | extracted core | met |
| sdn_pin_current | at most 100 nA | 16.09 nA | ff_hot | extracted core | met |
| wake_gain | 39 to 40.5 dB | 40.03 dB | ss_cold | extracted core | met |

Below about 50 C the lower corner is a bound set by ngspice's gmin, not a
typical figure (datasheet, section 3.3), so recovery from an overload needs
FR at every temperature. The specification names the schematic for CMRR. CI
runs 30 seeds with the core extracted, which is the stricter case, and the row
cmrr_nominal runs the same deck without a mismatch sample, so that it reads
only the difference between the drawn halves (90.7 dB at tt before the halves
were drawn as mirror images). `make mismatch` ran 300 seeds on the schematic
before that change and the bias trim (worst 84.1 dB, mean 99.1 dB, sigma
9.3 dB), with the DC output offset at 0.97 mV rms, and was not run again.

The core configuration holds its own rows on the extracted netlists of the
four cells, at the same corners. It also passes DRC in KLayout and Magic, LVS
in Magic and netgen, and extraction for every cell, and its planted layout
fault (a Cf bottom plate drawn on the wrong net) fails LVS.

| row | limit | worst | where | status |
| --- | --- | --- | --- | --- |
| core_noise | at most 5 uVrms | 2.89 uVrms | ff_hot | met |
| core_stability_dm | at least 60 deg | 90.82 deg | ff_hot | met |
| core_stability_cm | at least 50 deg | 66.26 deg | ss_cold | met |
| core_startup | at most 200 us | 67.45 us | ff_hot | met |

The front-end configuration carries five planted faults, and each fails its
row in CI: the restore release driven by the wrong polarity (lower_corner),
the pseudo-resistor pairs drawn as pfet_01v8_lvt, which moves the model's
f_low (lower_corner), the reset gate dropped from the VCM test-bus enable
(logic_reset), the RLD integrator's zero capacitors returned to VSS (rld_pm),
and LOD left ungated in test mode (logic_bench).

The supply current was trimmed from 17.25 uA to 15.03 uA at tt in the bias
and cmfb reference branches, with the signal path unchanged, to leave room for
the modes (note "Supply current trim"). With RLD driving the body model and
the leads-off currents on, it is 16.13 uA at tt. The modes' cells are first
cuts simulated from their schematics, and their design and failures are in
the notes "Right-leg drive notes", "Leads-off detection notes" and
"Shutdown and mode logic notes". With a 10 mVpp signal
present when FR falls, the restore switch gates now follow their own n-wells,
so the gain 20 ms after FR is met at every corner (row restore_full_gain).
The THD from 20 ms to 40 ms after FR still misses at tt and ss_cold (row
restore_early_thd), after four recorded attempts in the note "Release of fast
restore with a signal present" (sections 3, 6, 7 and 8). Two periods ending
0.2 s after the release meet the THD row at every corner. The short benches
were last run at the eight crossings of the supply, temperature, process and
passive ranges with `make crossings` before the changes above, and met every
row there. They were not run again.

## 4. Layout

The drawn cells and their areas are listed below, from the same run. The core
area is the sum of the four cells, 252,761 um2.

| cell | size | area |
| --- | --- | --- |
| ota | 341.0 um x 296.9 um | 101,250 um2 |
| cmfb | 140.6 um x 98.8 um | 13,891 um2 |
| bias | 222.5 um x 122.6 um | 27,270 um2 |
| cap_array | 309.7 um x 356.4 um | 110,350 um2 |

The picture below shows, from left to right, cap_array, ota, cmfb and bias. It
is made by `make layout-plot` (doc/core_layout.py, with KLayout's Python
module).

![Core layout](doc/core_layout.png)

## 5. Tools and commands

The project needs ngspice, Magic, netgen, KLayout, Yosys, OpenVAF, Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Python 3 with
its venv module, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off
command of this machine. The Makefile installs NumPy, pytest and gdstk
(requirements.txt) into a virtual environment of its own, build/venv, and puts
it first on the path of every recipe, so an externally managed system Python
is never written to. The plots also install matplotlib there. signoff runs
DRC, LVS and extraction of the drawn cells and every bench at every corner,
and holds each figure to its row. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending.

Two commands do all the set-up:

| command | what it does |
| --- | --- |
| `make top` | the main job: the whole front end from power-up at tt, printing its gain, supply current, VCM and output common mode |
| `make test` | the tests: regenerates the generated netlists and compares them, compiles the model, runs the Python tests, draws the core, then `signoff run` on signoff/maplead_core.toml and on signoff/maplead.toml |

Each works as the first command in a fresh clone and builds what it needs.

`.ci/run` installs what these use and runs `make test`. Longer runs are make
targets outside CI, with their results recorded in doc/notes:

| command | what it does |
| --- | --- |
| `make layout` | draws the four core cells into build/gds |
| `make layout-plot` | renders doc/core_layout.png |
| `make model` | compiles model/maplead.va into build/model/maplead.osdi |
| `make plots` | gain, input noise density and THD against amplitude at three corners (doc/gain.png, doc/noise.png, doc/thd.png) |
| `make rld-plot` | RLD loop gain and phase of the worst body case at three corners (doc/rld_loop.png) |
| `make thd-sweep` | THD against amplitude alone, from the model at three corners |
| `make figures RUN="..."` | the datasheet's table of every row at three corners (doc/datasheet_figures.rst), from the run folders of the last `make test` |
| `make mismatch` | 300 fixed seeds at tt of benches cmrr (schematic) and offset |
| `make crossings` | the short benches at eight crossings of the ranges |
