.. ------------------------------------------------------------------------------
.. datasheet.rst : Maplead biopotential front end datasheet
.. ------------------------------------------------------------------------------

==================================================
Maplead fully differential biopotential front end
==================================================

1. Description
==============

Maplead is a fully differential, AC-coupled front end for ECG and EMG
electrodes on SKY130. It gives 40 dB of gain from below 2 Hz to past 1 kHz,
holds a 10 mVpp electrode signal under -60 dB THD, and works untrimmed from
1.62 V to 1.98 V over 0 C to 70 C. Its outputs drive the ADC of a
microcontroller directly.

Each electrode drives a 50 pF MIM input capacitor through an lvt transmission
gate. The capacitors feed the summing nodes XP and XN of a folded-cascode OTA
with a large pfet_01v8_lvt input pair, and 0.5 pF feedback capacitors set the
gain of 100. Pseudo-resistors of four back-to-back pfet_01v8 pairs across the
feedback capacitors set the lower corner, and lvt restore switches across each
pair bypass them on command. After release each switch gate follows its own
pair's n-well through a small follower. A differential-difference pair holds the output
common mode at VCM. A PTAT current from a 1:8 pnp_05v5 pair biases every
block and sets VCM through a res_high_po string. In production test the
electrodes are disconnected and a tone enters through 5 pF injection
capacitors, and a transmission-gate mux carries the outputs to an analog test
bus. A combinational decoder of sky130_fd_sc_hd cells drives every switch.

Three modes complete the front end (section 9). A right-leg drive holds the
mean electrode voltage at VCM and returns the mains common mode to the body
through RLD. DC leads-off detection pulls each input apart with a current of
about 3 nA and sets LOD when an electrode opens. SDN shuts the whole IP down
to a few nA at tt (section 9.3).

The block diagram below shows one half of the signal path. The other half is
its mirror image, with Cf and the pseudo-resistor running from OUTP to XN.

::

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

2. Pins
=======

The pins of the part are listed below. Digital inputs are 1.8 V CMOS levels.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Pin
     - Type
     - Function
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - INP, INN
     - analog in
     - electrodes, DC anywhere in 0.3 V to 1.5 V with RLD_EN = 0, within
       VCM +- 0.3 V with RLD_EN = 1, up to 300 mV of differential offset
   * - OUTP, OUTN
     - analog out
     - to the ADC, common mode at VCM (0.72 V at tt, 0.62 V to 0.85 V over
       the corners). Each output needs 10 pF to VSS, present at all times,
       because the common-mode loop takes its phase margin from this load
       (row stability_cm, section 3.2). A switched-capacitor ADC needs the
       10 pF beside its input. With the outputs unloaded the common-mode
       loop oscillates.
   * - TEST
     - digital in
     - 1 opens the electrode switches, ties AP and AN to VCM and connects
       TSTP and TSTN
   * - TSTP, TSTN
     - analog in
     - differential test tone, DC near 0.9 V
   * - FR
     - digital in
     - 1 closes the restore switches (fast restore)
   * - ATB_SEL[1:0]
     - digital in
     - 01 puts OUTP and OUTN on the bus, 10 puts VCM on ATBP, 00 and 11
       release the bus
   * - ATBP, ATBN
     - analog out
     - analog test bus, 20 pF and 1 GOhm at the tester
   * - RST_N
     - digital in
     - 0 forces normal mode with the bus released, the restore switches
       closed, the bias on and the modes off
   * - SDN
     - digital in
     - 1 shuts the IP down: bias off, electrode switches open, restore
       switches closed, bus released, RLD at high impedance, LOD 0
   * - RLD_EN
     - digital in
     - 1 turns the right-leg drive and leads-off detection on; 0 leaves the
       body to the user, with RLD at high impedance and LOD 0
   * - RLD
     - analog out
     - right-leg drive, to the body through a 390 kOhm to 1 MOhm series
       resistor and a right-leg electrode
   * - LOD
     - digital out
     - 1 when an electrode is off, with RLD_EN = 1 in normal mode; 0
       otherwise

3. Electrical characteristics
=============================

3.1 Conditions
--------------

Every figure is given at the three corners below, with 10 pF from each
output to VSS. Rows marked "at 0 C and 70 C" are run at both temperatures at
each corner, and dc_margin at 1.62 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 70 C
     - low

3.2 Figures
-----------

The tables below give every row of the specification and of the project with
its limit and its figure at each corner, the worst over the conditions that
the row names there (0 C and 70 C for lower_corner, 1.62 V at 0 C and 70 C for
dc_margin, 1.98 V and 1.62 V for well_leak_shift, the worst of 30 mismatch
seeds for cmrr). tt gives the typical figure and the two other corners the
extremes. A row that the specification names at one corner has an empty cell
at the others. The figures come from one CI run, named in the first line of
the tables, and are written by doc/figures.py (`make figures`) from that
run's report. In the column "Source", "extracted core" means ota, cmfb, bias
and cap_array simulated from their extracted layouts and every other cell from
its schematic, "model" the behavioural model with parameters from those same
block netlists, "RTL" the SystemVerilog in Icarus, and "routed" the stock
OpenROAD flow's layout of the test control, whose flow runs its own slow and
fast corners once. Rows from function_tt to flow_slack_fast are the
specification's, and the rest are the project's own. The second table holds
the rows of the drawn core's own configuration.

.. include:: datasheet_figures.rst

The specification names the schematic for CMRR. CI runs its 30 seeds with
the core extracted, which is the stricter case. The row cmrr_nominal runs the
same deck without a mismatch sample, so that it reads only the difference
between the drawn halves. `make mismatch` ran 300 seeds at tt on the
schematic, outside CI, before the core was drawn as mirror halves and the bias
trimmed (worst 84.1 dB, mean 99.1 dB, sigma 9.3 dB), and the DC output offset
with the core extracted had a sigma of 0.97 mV. It was not run again. The noise is from .noise, to which the noise code adds the thermal
noise 4kTG of the pseudo-resistors, because ngspice's BSIM4 junctions are
silent in .noise. The core configuration holds the noise, both phase margins
and the start-up once more on the extracted core alone, with the same figures.

3.3 Typical curves
------------------

The gain against frequency at the three corners is shown below, each corner at
its own supply and temperature. It was made by `make plots` on 2026-12-26
(doc/gain.py) from the ac testbench with the core extracted, on the netlists of
the CI run of section 3.2. The gain at 100 Hz is 39.93 dB at tt, 39.92 dB at
ss_cold and 40.01 dB at ff_hot, and the -3 dB corners are 0.089 Hz and
6740 Hz at tt, 0.069 Hz and 5669 Hz at ss_cold, and 1.471 Hz and 7856 Hz at
ff_hot.

Below about 50 C the lower corner is a bound set by the simulator, not a
typical figure. There the pseudo-resistors' own conductance falls under the
gmin of 1e-12 S that ngspice puts across every junction, and eight junction
positions of 0.5 TOhm with Cf give 0.080 Hz, close to what the ac bench reads
at tt and ss_cold and at 0 C at every corner. The operating point fails at a
lower gmin, so no simulation gives the device's own figure there, which lies
lower still. At 70 C gmin carries about 12% of the conductance. A summing
node that has lost its level would take hours to return at 0 C, so recovery
from saturation needs FR at every temperature (section 5).

.. image:: gain.png

The input-referred noise density is shown below, from the same `make plots`
run (doc/noise.py). It is the total that the noise rows integrate, the
simulated device noise with the pseudo-resistors' 4kTG added. From 1 Hz to
1 kHz it integrates to 2.513 uVrms at tt, 2.537 uVrms at ss_cold and
2.890 uVrms at ff_hot.

.. image:: noise.png

4. Test mode
============

A tester measures gain and distortion without electrodes. TEST opens the
electrode switches and ties AP and AN to VCM, a differential tone on TSTP and
TSTN enters through the 5 pF injection capacitors, and ATB_SEL = 01 puts OUTP
and OUTN on ATBP and ATBN. The test gain is therefore the normal gain less
20 dB. FR must be asserted for at least 2 ms after every change of TEST.

The sequence below is the one that bench tester applies from power-up, with
test_control simulated as the kit's transistor netlists, a 100 mVpp
differential 100 Hz tone through 1 kOhm, and the bus loaded with 20 pF and
1 GOhm.

.. list-table::
   :header-rows: 1

   * - Step
     - Pins
     - Time
   * - power-up and reset
     - VDD ramped over 0.1 ms, RST_N low
     - 0 to 2.5 ms
   * - normal gain
     - 10 mVpp electrode tone, read at OUTP and OUTN
     - two periods ending 150 ms after RST_N rises
   * - test mode
     - TEST high, FR high for 2.5 ms
     - 152.5 ms
   * - bus gain and THD
     - ATB_SEL = 01, 100 mVpp test tone, read at ATBP and ATBN
     - two periods ending 150 ms after FR falls

In the CI run of section 3.2 the bus gain less the normal gain was -20.03 dB
at ss_cold, -20.03 dB at tt and -20.02 dB at ff_hot (row tester_gain), and the
THD at the bus was -84.83 dB at tt, -72.65 dB at ss_cold and -74.51 dB at
ff_hot (row tester_thd). The bench runs with RLD_EN at 0, as a tester holds
no body. The readings wait 150 ms after each release because
the restore switches can compress a full 1 Vpp output swing until they are
fully open (section 5). The .ac bench testmode gives the same difference,
-20.03 dB at worst.

5. Fast restore
===============

The pseudo-resistors reach several TOhm, so a step of the electrode common
mode would take minutes to leave the summing nodes. FR closes a restore
switch across each pseudo-resistor pair, and RST_N low does the same. FR must
be asserted for at least 2 ms after power-up, after every change of TEST,
after an electrode is connected, and after any overload that saturates the
outputs, at every temperature (section 3.3). On release the switch gates step
to the edge of conduction and then ramp at about 8 V/s (tt), so that the input
capacitors keep almost none of the electrode signal as offset. During and
after the ramp each switch gate follows its own pair's n-well through an lvt
follower, whose current a replica at VCM sets, so that the switch conductance
does not follow the signal on the well.

With a small signal the gain is back within 20 ms of the release: 39.90 dB at
worst with the electrodes at 0.3 V and 1.5 V DC and 300 mV of offset (row
restore_gain). These electrodes lie outside the range of the right-leg drive,
so bench restore runs with RLD_EN at 0, and bench restore_body leaves test
mode with RLD driving the body (section 9.1). With a full 10 mVpp signal present at the release, the gain
20 ms after FR is 39.88 dB at worst (row restore_full_gain). The THD from
20 ms to 40 ms after FR is -46.3 dB at tt, -50.9 dB at ss_cold and -63.1 dB
at ff_hot. That row, restore_early_thd, is unmet after four recorded attempts
and is listed as open. Two periods ending 0.2 s after the release read
-71.5 dB or better at every corner (row restore_settled_thd). A full swing
should therefore be measured at least 150 ms after FR falls.

6. Behavioural model
====================

The Verilog-A model (model/maplead.va, compiled with OpenVAF by `make model`)
is a fully differential amplifier with a midband gain, a high-pass and a
low-pass pole, a cubic term, an output that saturates as a generalised tanh,
and white, flicker and pseudo-resistor noise at the input. Its parameters are
taken at each corner from block runs on the same netlists as section 3.2: the
cap array's capacitances, an OTA-only .ac and .noise, the pseudo-resistor's
conductance, and whole-circuit THD at 10, 16 and 20 mVpp. None comes from
the whole circuit's gain.

The parameters and the model's figures are listed below, from the model bench
of the CI run of section 3.2. The circuit's own figures are given beside the
model's where a bench measures them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain at 100 Hz, model (circuit)
     - 39.935 dB (39.934 dB)
     - 39.917 dB (39.917 dB)
     - 39.946 dB (40.007 dB)
   * - share of gmin in the pseudo-resistor conductance
     - 0.81
     - 0.92
     - 0.06
   * - lower pole, model (circuit)
     - 0.095 Hz, bound (0.089 Hz, bound)
     - 0.074 Hz, bound (0.069 Hz, bound)
     - 1.483 Hz (1.471 Hz)
   * - upper pole, model (circuit)
     - 6371 Hz (6740 Hz)
     - 5209 Hz (5669 Hz)
     - 7705 Hz (7856 Hz)
   * - noise 1 Hz to 1 kHz, model (circuit)
     - 2.510 uVrms (2.513 uVrms)
     - 2.529 uVrms (2.537 uVrms)
     - 2.889 uVrms (2.890 uVrms)
   * - input for 1% THD
     - 27.2 mVpp
     - 20.5 mVpp
     - 28.5 mVpp
   * - dynamic range
     - 71.7 dB
     - 69.1 dB
     - 70.8 dB

The model bench also measures the pseudo-resistor replica at twice gmin and
prints the share of the conductance that ngspice's gmin adds. Where that share
exceeds one half (tt and ss_cold), the lower pole and the pseudo-resistor
noise term are bounds set by the simulator, as the circuit's own lower corner
is there (section 3.3). The model's upper pole reads 2% to 8% low, because it
takes the OTA as a single pole. The THD against input amplitude is shown below, the model's from
1 mVpp to its 1% point with the transistors' at 10, 16 and 20 mVpp beside it.
It was made by `make plots` on 2026-12-26 (doc/thd.py) from model bench
runs on the same netlists as the CI run. At 16 mVpp the model is within
0.1 dB of the transistors at tt and ff_hot, and 4.1 dB pessimistic at
ss_cold, where the output clips hard between 16 and 20 mVpp.

.. image:: thd.png

7. Test control
===============

The decoder is combinational, and under reset its outputs are fixed by gating
whatever the other inputs are. Each output comes with its complement for the
transmission gates. The table below gives its function, with an empty cell
left to the other rows.

.. list-table::
   :header-rows: 1

   * - RST_N
     - FR
     - TEST
     - ATB_SEL
     - S_EL
     - S_CM
     - S_INJ
     - S_INJCM
     - restore
     - bus to outputs
     - VCM on ATBP
   * - 0
     - x
     - x
     - xx
     - on
     - off
     - off
     - on
     - on
     - off
     - off
   * - 1
     - 1
     -
     -
     -
     -
     -
     -
     - on
     -
     -
   * - 1
     - 0
     -
     -
     -
     -
     -
     -
     - off
     -
     -
   * - 1
     -
     - 0
     -
     - on
     - off
     - off
     - on
     -
     -
     -
   * - 1
     -
     - 1
     -
     - off
     - on
     - on
     - off
     -
     -
     -
   * - 1
     -
     -
     - 01
     -
     -
     -
     -
     -
     - on
     - off
   * - 1
     -
     -
     - 10
     -
     -
     -
     -
     -
     - off
     - on
   * - 1
     -
     -
     - 00, 11
     -
     -
     -
     -
     -
     - off
     - off

The rows with RST_N = 1 above hold with SDN = 0. The enables of the bias, rld
and lead_off cells and LOD are given below. SDN takes priority over TEST and
RLD_EN, and TEST over RLD_EN.

.. list-table::
   :header-rows: 1

   * - RST_N
     - SDN
     - TEST
     - RLD_EN
     - bias
     - rld
     - RLD follows VCM
     - leads-off currents
     - LOD
     - other switches
   * - 0
     - x
     - x
     - x
     - on
     - off
     - off
     - off
     - 0
     - as in the table above
   * - 1
     - 1
     - x
     - x
     - off
     - off
     - off
     - off
     - 0
     - S_EL off, restore on, bus released
   * - 1
     - 0
     -
     - 0
     - on
     - off
     - off
     - off
     - 0
     -
   * - 1
     - 0
     - 0
     - 1
     - on
     - on
     - off
     - on
     - LO_P or LO_N
     -
   * - 1
     - 0
     - 1
     - 1
     - on
     - on
     - on
     - on
     - 0
     -

The RTL passed a self-checking Icarus bench over all 512 vectors of its nine
inputs (11,776 checks) and a reset test of 6561 vectors with every input but
RST_N at 0, 1 or x (150,903 checks), with no failure and no unknown output. In the analog
benches it is simulated as sky130_fd_sc_hd transistor netlists. The stock
OpenROAD flow on sky130hd routed it with no violation, under a 20 ns virtual
tester clock with 4 ns input and output delays and a 5% derate. The worst
slack was 8.94 ns at the slow Liberty corner (ss, 100 C, 1.60 V) and 8.33 ns
at the fast one (ff, -40 C, 1.95 V), both hold. The kit has no fast Liberty
above 1.95 V. The flow figures are those of the CI run of section 3.2.

8. Area and layout
==================

The core (ota, cmfb, bias and cap_array) is drawn by one gdstk script and is
clean in DRC (KLayout and Magic) and LVS (Magic and netgen). The cells and
their areas are listed below, from the CI run of section 3.2. The core area
is 252,761 um2. The bias cell holds the enable switches of SDN and the sinks
that feed rld and lead_off. The cells of the modes, like the switches and the
test control, are simulated from their schematics and are not drawn yet.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - ota
     - 341.0 um x 296.9 um
     - 101,250 um2
   * - cmfb
     - 140.6 um x 98.8 um
     - 13,891 um2
   * - bias
     - 222.5 um x 122.6 um
     - 27,270 um2
   * - cap_array
     - 309.7 um x 356.4 um
     - 110,350 um2

The input pair is ten single fingers a side in ABBA order in its own n-well
on the tail, and the folding sinks, trim sinks and trim reference fill two
rows, each common-centroid on its own. The PNPs form a 3 x 3 array with the
single device at the centre, and the 222 capacitor units fill a 15 x 15
common-centroid grid inside a ring of dummies, routed so that the array turned
half a turn is its own image with the P and N nets swapped. The layout script
asserts the centroids of every matched pattern each time it runs. The
picture below shows, from left to right, cap_array, ota, cmfb and bias. It is
made by `make layout-plot` (doc/core_layout.py).

.. image:: core_layout.png

9. Modes
========

9.1 Right-leg drive
-------------------

With RLD_EN = 1 the rld cell senses the mean of AP and AN against VCM with two
transconductor pairs, integrates their current on 2 pF, and drives RLD
through a class-AB stage with current limits. A capacitor of 3.9 pF from each
of AP and AN to the integrator's summing node adds a zero, so the loop keeps
its margin with the pole of the series resistor and the body. The loop holds
the mean electrode voltage at VCM, so the body sits at VCM less the mean
half-cell potential. Each electrode must then stay within VCM +- 0.3 V, where
the leads-off thresholds keep their margin (section 9.2). In test mode RLD
follows VCM, so that the body is in range when TEST falls.

The application circuit below is also the load that the benches use. Mains
reaches the body as a 50 Hz current, up to 0.2 uA rms with 1 MOhm and
0.5 uA rms with 390 kOhm. The benches apply 0.2 uA rms with 1 MOhm, and the
0.5 uA case has not been simulated.

::

    INP ----[51k || 47n]--[half-cell]--+
                                       |
    INN ----[51k || 47n]--[half-cell]--+-- body --[200 pF]-- earth
                                       |    ^
    RLD --[Rs 390k to 1M]--[51k || 47n]+    mains current

The table below gives the rows of the right-leg drive at the three corners,
from the CI run of section 3.2, with the core extracted and the other cells
from their schematics. rld_pm and rld_loop_gain are the worst of four body
cases (390 kOhm and 1 MOhm, 100 pF and 400 pF). rld_rejection compares the
electrode common mode at 50 Hz with the loop closed and with RLD replaced by
VCM through the same resistor.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - rld_pm
     - at least 45 deg
     - 64.26
     - 61.49
     - 56.97
   * - rld_loop_gain at 50 Hz
     - at least 30 dB
     - 36.42
     - 32.31
     - 39.95
   * - rld_rejection
     - at least 30 dB
     - 36.22
     - 32.08
     - 39.53
   * - rld_short
     - at most 10 uA
     - 4.539
     - 3.376
     - 6.215
   * - rld_dc, half-cell sources of +-150 mV
     - at most 20 mV
     - 2.422
     - 4.603
     - 1.444

The loop gain and phase of the worst body case at each corner are shown
below. The plot is made by `make rld-plot` (doc/rld_loop.py) from three runs
of bench rld_pm outside CI, which agree with the CI run.

.. image:: rld_loop.png

9.2 Leads-off detection
-----------------------

With RLD_EN = 1 a current of about 3 nA pulls INP towards VDD and another
pulls INN towards VSS. Both are on from the moment RLD_EN or the bias comes
on, before FR is released. While the electrodes are on, the currents flow
through them into the body and RLD. When an electrode opens, its input runs
to a rail, and a comparator with hysteresis sets LO_P when INP rises above
about VDD - 0.26 V or LO_N when INN falls below about 0.15 V. LOD is the OR
of the two, held at 0 in test mode, in shutdown, under reset and with
RLD_EN = 0. The currents are kept small because a change of electrode
impedance turns them into a DC step at the input, which the AC coupling
removes only at its lower corner. LOD is valid once FR has been released
after reset, a wake or a change of RLD_EN.

The table below gives the leads-off rows from the CI run of section 3.2.
lod_detect_ms and lod_false are the worst of 1.62 V and 1.98 V at each
corner, and lod_margin is taken at 1.62 V.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - lod_detect_ms, each electrode opened in turn
     - at most 100 ms
     - 8.762
     - 6.003
     - 15.16
   * - lod_false, 2 MOhm electrodes at VCM - 0.3 V, VCM and VCM + 0.3 V
     - at most 0
     - 0
     - 0
     - 0
   * - lod_step, one electrode up by 200 kOhm
     - at most 1 mV
     - 0.5736
     - 0.4636
     - 0.7193
   * - lod_margin, thresholds beyond VCM +- 0.3 V
     - at least 140 mV
     - 251.4
     - 175.8
     - 206.9

The shot noise of 3 nA into 10 kOhm is 0.3 nV/sqrt(Hz) by calculation, and
the noise rows of section 3.2 are met with the currents on.

9.3 Shutdown and wake
---------------------

SDN = 1 stops the bias, and with it every cell. The electrode switches open,
the restore switches close, the bus is released, RLD is at high impedance
and LOD is 0. Nothing then holds the body, so mains coupling can swing the
electrodes past the rails onto the input junctions. The shutdown figures
hold with the electrodes within 0.3 V to 1.5 V.

The table below gives the shutdown and wake rows from the CI run of section
3.2. sdn_current is read from a transient 15 ms after SDN rises, with the
electrodes at 0.3 V and at 1.5 V and RLD_EN at 1 and at 0. wake_gain wakes
the front end with RLD driving the body model, without mains, 2.85 ms after a
reset that ran the bias for 0.15 ms. Section 9.4 gives the cases in which the
wake is slower.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - sdn_current
     - at most 1000 nA
     - 2.966
     - 0.7551
     - 614.6
   * - sdn_pin_current, largest pin current in shutdown
     - at most 100 nA
     - 0.1195
     - 0.003808
     - 16.09
   * - wake_gain, 1 mVpp, 10 ms after SDN falls
     - 39.0 dB to 40.5 dB
     - 39.99
     - 40.03
     - 40.01
   * - supply_current with RLD_EN = 1, body and mains
     - at most 20 uA at tt
     - 16.13
     -
     -

9.4 Sequences
-------------

FR must be held for at least 2 ms after RST_N rises, after SDN falls and
after every change of TEST or RLD_EN. The sequences that the benches apply
are listed below.

.. list-table::
   :header-rows: 1

   * - Sequence
     - Pins
     - Result
   * - power-up
     - RST_N low while VDD ramps, FR high for 2 ms after RST_N rises,
       RLD_EN = 1
     - bias and RLD on at RST_N's rise, LOD valid when FR falls
   * - shutdown
     - SDN high
     - bias, rld and lead_off off, LOD 0, current as in section 9.3
   * - wake
     - SDN low, FR high for 2 ms
     - VCM within 2% in 61 us to 271 us when the wake comes within a few ms
       of power-up, as in bench wake_gain. After a longer shutdown VCM
       overshoots, up to VDD at ff_hot, and settles later. Gain back 10 ms
       after SDN falls at the corners of section 3.1. With fast transistors
       at 1.62 V and 0 C the gain is still low 10 ms after the wake and
       returns later.
   * - test-mode exit with RLD
     - TEST low, FR high for 2.5 ms
     - RLD follows VCM until TEST falls, gain back 20 ms after FR
