.. ------------------------------------------------------------------------------
.. design_review.rst : review findings and the runs that cover them
.. ------------------------------------------------------------------------------

=============================
Maplead design review results
=============================

1. Findings
===========

The plan was reviewed before design by readers who had no part in it. Each
finding below gives the failing case, its severity, the fix taken into the
design, and the test or run that covers it. Severity is serious where a
binding row or a function fails, moderate where a margin falls below the
plan's own budget, and minor otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - pfet_01v8 input pair at ss, 1.62 V, 0 C needs 1.82 V to 1.91 V of stack
     - serious
     - pfet_01v8_lvt input pair, gm1 rebudgeted at 53 uS
     - bench margin, row dc_margin (least Vds - Vdsat of ota, cmfb and bias at 1.62 V, 0 C and 70 C, every corner); bench ac at ss_cold
   * - DR2
     - PTAT branch at ss_cold needs about 1.9 V with a pfet_01v8 diode
     - serious
     - W3p40L3p40 PNPs, lvt mirrors and diodes
     - bench startup at every corner with the real OTA and cmfb as load, row dc_margin
   * - DR3
     - summing nodes kicked by a test-mode exit or an electrode step recover in minutes
     - serious
     - lvt restore switch across each pseudo-resistor pair, closed by RST_N low or FR high
     - bench restore, row restore_gain (0.3 V and 1.5 V electrodes, 300 mV offset); bench top powers up with RST_N low
   * - DR4
     - NMOS folding sinks left out of the noise budget, total 5.14 uVrms
     - serious
     - one budget line a device group, long sinks
     - bench noise prints each device group at every corner
   * - DR5
     - kind models runs no DRC, LVS or extraction of the drawn core
     - serious
     - configuration of kind analog for the drawn core
     - signoff/maplead_core.toml runs drc, lvs and pex on ota, cmfb, bias and cap_array and holds the core rows on the extracted netlists; the layout fault turns lvs from pass to fail
   * - DR6
     - weak-inversion DDA pairs saturate at 0.25 V of swing
     - moderate
     - strong-inversion lvt DDA pairs with long L
     - bench dda_sweep, stretch row dda_sense (0.24 at ss_cold against one third, printed); bench thd prints the common-mode ripple (vocm_pp)
   * - DR7
     - pseudo-resistor noise under-budgeted at ff_hot
     - moderate
     - budget line of 1.10 uVrms
     - bench noise prints pseudo_uv, the pseudo-resistor term (finding R2), at every corner
   * - DR8
     - standard-Vt electrode switches reach 17 kOhm to 175 kOhm at mid-rail
     - moderate
     - lvt transmission gates under 2 kOhm
     - bench switch_ron, row electrode_switch (at most 2 kOhm from 0.3 V to 1.5 V, every corner)
   * - DR9
     - CPU estimate left out the fault reruns
     - moderate
     - circuit faults aimed at the short benches
     - whole sign-off run timed in CI; the planted fault reruns bench ac only
   * - DR10
     - THD arithmetic (78.5 pA Cf current, 24 fA bound)
     - minor
     - corrected figures, conclusion unchanged
     - bench thd at every corner
   * - DR11
     - VCM settles slowly under its test-mode load
     - minor
     - decoupling capacitor on VCM
     - bench restore prints VCM (vcm_v); bench startup settles VCM with the bus load
   * - DR12
     - gmin hides the pseudo-resistor below about 30 C
     - minor
     - ac from 1 mHz, lower corner compared at gmin 1e-12 and 1e-15
     - bench ac judges the corner at the default gmin; the comparison at gmin 1e-15 is recorded in the "Pseudo-resistor notes", section 3

2. Findings of the second review
================================

A second reading of the plan and the specification raised the two cases
below. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - FR released at the peak of a 10 mVpp signal stores 0.5 V of differential offset, so one output clips at ss 1.62 V 0 C for minutes
     - serious
     - restore_ramp: on release the switch gates step to the edge of conduction, found by a replica at VCM, then ramp at a few V/s, so the loop freezes near 10 Hz to 20 Hz
     - bench restore, case 3, row restore_release_thd; cases 1 and 2, row restore_gain
   * - R2
     - BSIM4 junctions are silent in .noise, so a pseudo-resistor that conducts through them adds too little to the printed noise
     - serious
     - the noise-integration code adds 4kTG of each pseudo-resistor, from its simulated conductance and transimpedance at that corner
     - bench noise (pseudo_uv), tests of maplead.noise

The second finding was checked on one pseudo-resistor of the present netlist
at tt and 70 C with 1 pF on its free end. Its simulated conductance is 1.86 pS,
for which 4kTG gives 3.0e-5 V/rtHz at 1 Hz, while .noise gives 1.2e-8 V/rtHz.
The simulator makes no noise of it at all, so the added term is the whole of
it and nothing is counted twice.

3. Hazards met in design
========================

The plan's hazard of n-well leakage in the pseudo-resistor turned out larger in
simulation than in the plan. With gmin across explicit well diodes the summing
nodes fell to 0.05 V, and with small chain devices the reverse drain junctions
could not carry the well leakage even at gmin 1e-15. The chain devices were
widened, the well diodes moved to bench leak, and row well_leak_shift holds
the shift at ff_hot (88 mV against 100 mV).

4. Review of the restore release
================================

restore_ramp is a block that the plan did not have, so it was reviewed in the
same way by a reader who had no part in it, with the specification, the plan
and the change. The reader ran short simulations to show each case. The
findings are listed below with their status.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RR1
     - ss_cold, 10 mVpp tone released at its peak: the gain 20 ms after FR is
       37.2 dB and THD is -18.7 dB from 20 ms to 40 ms, because during the ramp
       the restore switches conduct with the output swing, while the replica
       that sets the step sits at VCM
     - serious
     - open: gates bootstrapped to each pair's n-well
     - bench restore, case 3, rows restore_full_gain and restore_early_thd
       (listed in signoff/pending); row restore_settled_thd holds THD 0.2 s
       after release
   * - RR2
     - case 3 ran with a 50 us step, which moved the gate level after the
       step by 125 mV at ff_hot and gave -70.9 dB where a 5 us step gives
       -82.5 dB
     - minor
     - case 3 runs with a 5 us maximum step
     - bench restore, row restore_release_thd
   * - RR3
     - fs 1.62 V 70 C (low passives): THD -58.1 dB and -12 mV of headroom on
       the OTA's PMOS bias cascode; the same at ss 1.62 V 70 C with typical
       passives (-58.9 dB), present before the change
     - serious
     - OTA sink reference taken from the PMOS mirror, shorter XRBP and wider
       PMOS cascodes; cmfb sense pairs W 0.65 L 1 (fs 1.62 V 70 C now
       -73.5 dB and 67 mV)
     - bench thd and bench margin at eight crossings, `make crossings`,
       recorded in "Crossings of the ranges"

The reader also checked, and found to hold: FR pulses from 2 ms to 15 ms and
FR asserted again during the step or the ramp, power-up on 10 us and 1 ms
ramps with RST_N low, the comparator down to VCM of 0.35 V, the gate within
2 mV of VDD in normal mode at 70 C (lower corner 0.74 Hz), a 60 mV
replica-to-switch offset (gain 39.41 dB at ss_cold), and every device inside
its model bin with its junction areas given.

5. Review of the first cut
==========================

The first cut was read once more before the core was drawn, with the plan's
layout, model and logic sections, and short single-corner simulations showed
each case. The findings and their status are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3
     - bench startup read device currents by instance name, which extraction
       renumbers, and started its worst figure at 0, a passing value
     - serious
     - the bias current is read in a 0 V source in series with the OTA's IBN, the
       start-up current on a replica of its pull-down driven from the
       labelled nets ngate and start, and a failed measure prints no figure
     - bench startup on the extracted bias, rows startup, startup_current and
       core_startup
   * - R4
     - the trim reference of the OTA sinks (XDC, XDCC) sat in cmfb, so the
       interleaved sink row would span two cells
     - serious
     - XDC and XDCC moved into ota, where XDC is a unit of the sink row
     - LVS of ota and cmfb; row cmfb_started at every corner
   * - R5
     - dummies of a floating well tied to VDD inject 2.1 uA into the input
       pair's tail at ff_hot
     - serious
     - every dummy of the input pair and the DDA pairs has gate, source and
       drain on its well net
     - layout/core.py (rows of ota and cmfb); rows cmfb_started and
       bias_started on the extracted core at ff_hot
   * - R6
     - a finger-parity slip passes LVS, because netgen permutes source and
       drain
     - serious
     - the layout fault changes connectivity: the P-side Cf bottom plate
       drawn on OUTP
     - fault entry of signoff/maplead_core.toml, caught by lvs
   * - R7
     - A0 fitted to the gain it is compared with makes model_gain unable to
       fail
     - serious
     - the model bench takes A0 from the extracted cap array's capacitances
       and an OTA-only .ac, and compares the model with a separate .ac of
       the whole circuit
     - row model_gain at every corner; fault pseudo_lvt moves the model's
       f_low with the circuit's lower corner
   * - R8
     - a cubic fitted at 10 mVpp misses the clipping near 20 mVpp at ss_cold
     - moderate
     - the model's output saturates as a generalised tanh whose clip level
       and knee are fitted to whole-circuit THD at 10, 16 and 20 mVpp, and
       the pseudo-resistors' 4kTG is a model noise source
     - make thd-sweep (model beside transistors at three amplitudes);
       stretch row dynamic_range
   * - R9
     - a circuit fault on a drawn cell changes no simulated netlist
     - moderate
     - circuit faults stay on cells simulated from their schematics; the
       fault restore_polarity is on maplead.sp
     - fault entry of signoff/maplead.toml, caught by lower_corner
   * - R10
     - noise groups by instance name collapse into "other" on the extracted
       core, and the post printed them without complaint
     - moderate
     - the post prints the groups only while "other" holds at most 10% of
       the device noise power, and says why otherwise; the breakdown is
       taken from a schematic run
     - tests of maplead.noise (case noise_extracted); bench noise
   * - ac
     - the second operating point of bench ac, at gmin 1e-15, failed gmin
       stepping at five of nine conditions and fell back to a transient
       start
     - moderate
     - the sweep at gmin 1e-15 is dropped from the bench and the comparison
       kept in a note
     - bench ac; "Pseudo-resistor notes", section 3

6. Review of the drawn core, the model and the datasheet
========================================================

The landed design was read again with the core drawn and extracted, and the
reader ran the leak bench with larger wells, the cmrr deck without mismatch
and `.ci/run` from a fresh clone. The findings and their status are listed
below. The figures are from the CI run named in the datasheet, section 3.2,
unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - bench leak at ff_hot with each well at 45 um2 instead of the
       estimated 36 um2 gave 101.8 mV against the 100 mV row, and 200 um2
       collapsed the summing nodes
     - serious
     - pair devices W 18 L 0.5, whose drain junctions carry the leakage of
       a well of 72 um2 and 52 um, twice the estimate; the drawn well must
       fit that area when pseudo_resistor is drawn
     - row well_leak_shift at ff 70 C at 1.98 V and 1.62 V with 72 um2
       wells; "Pseudo-resistor notes", section 4
   * - R12
     - below about 50 C the ac bench's lower corner is ngspice's gmin
       (0.080 Hz from eight junction positions), printed as a typical
       figure
     - serious
     - the datasheet gives it as a bound set by the simulator and requires
       FR after any overload at every temperature; the model bench prints
       the share of gmin in the replica conductance (gmin_share), and f_low
       and the pseudo-resistor noise are marked as bounds where it exceeds
       one half
     - datasheet sections 3.3, 5 and 6; bench model at every corner
       (gmin_share 0.81 at tt, 0.92 at ss_cold, 0.06 at ff_hot)
   * - R13
     - the cmrr deck without mismatch read 90.7 dB (tt), 91.7 dB (ss_cold)
       and 89.6 dB (ff_hot) on the extracted core, set by XP and XN
       differing by 2 fF in cap_array and 6.4 fF in ota
     - serious
     - cap_array drawn as its own image turned half a turn with the P and
       N nets swapped; XP and XN gate tracks of the ota cross three times
       and twin tracks have one length
     - row cmrr_nominal (at least 100 dB at every corner); row cmrr;
       "Symmetry of the core halves"
   * - R14
     - the input pair ABBAABBAAB (centroids 4.4 and 4.6 units) and the sink
       row PNPNPNP, centre, NPNPNPN (45 um apart) were interleaved but not
       common-centroid
     - moderate
     - input pair as ten single fingers a side in ABBA order; sinks in two
       rows, PNNPTttTPNNP and CPNN1PPN3C, each common-centroid; ota from
       144,653 um2 to 101,250 um2
     - centroid assertions of layout/core.py (bound 0 um for XIP and XIN,
       XSP and XSN, XTP and XTN, each row and the whole cell); row
       cmrr_nominal
   * - R15
     - `.ci/run` stopped at `pip install` where python3 is the system's
       externally managed Python
     - moderate
     - the Makefile makes build/venv and installs requirements.txt into
       it; `.ci/run` installs python3-venv where it is missing
     - `.ci/run` from a fresh clone with /usr/bin first on the path and
       with the usual path (README, section 3)
   * - R16
     - bench stab wired the blocks by hand, without the wire loads and
       test_control of maplead.sp
     - moderate
     - the top level is maplead_loop, with the OTA outputs brought out, and
       maplead, which joins them; bench stab opens the loops inside
       maplead_loop
     - rows stability_dm and stability_cm; "Bench notes", section 5
   * - R17
     - the datasheet gave only each row's worst figure
     - moderate
     - doc/figures.py writes every row at tt, ss_cold and ff_hot with its
       limit and source from one run's report (`make figures`)
     - datasheet section 3.2; tests of doc/figures.py
   * - R18
     - bench leak held the output at a PTAT estimate of VCM (0.80 V at
       70 C) and ran at 1.98 V only
     - moderate
     - the bench takes the output common mode from an operating point of
       the whole front end in the same run, at 1.98 V and 1.62 V
     - row well_leak_shift (output common mode 0.853 V and 0.823 V)
   * - R19
     - `make top` as the first command in a fresh clone stopped on the
       missing build/gds/cap_array.gds
     - serious
     - `make top` draws the core first, and every Python step depends on
       the project's own environment
     - `make top` and `make test` first in fresh clones; "Fresh machine
       notes"
   * - R27
     - the model's f_low and pseudo-resistor noise at tt and ss_cold came
       from a replica whose conductance gmin sets
     - moderate
     - same-corner block runs kept, with gmin_share printed and the figures
       marked as bounds where it exceeds one half
     - bench model at every corner; "Behavioural model", section 7
   * - R28
     - five two-finger units a side cannot be common-centroid, and
       mirrored rows of seven miss by a seventh of a row pitch
     - moderate
     - single fingers for the input pair, a four and three split of the
       sinks in each row
     - centroid assertions of layout/core.py

The supply current was trimmed in the same pass, to leave room for the modes
of the plan: 15.03 uA at tt against 17.25 uA, with the signal path unchanged
("Supply current trim"). The restore release was given a fourth attempt
(RR1), a follower that holds each restore switch gate at a fixed distance
from its pair's n-well. restore_full_gain is met at every corner, and
restore_early_thd stays open ("Release of fast restore with a signal
present", sections 7 and 8).

7. Review of the modes
======================

The plan for the modes (architecture, section 12) was read before the cells
were designed. The findings and their status are listed below. The figures
are from the CI run named in the datasheet, section 3.2. R27 and R28 of the
same review are in section 6.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R20
     - a body biased by the user at 1.5 V puts INP above the leads-off
       threshold at 1.62 V, and LOD reads 1 with both electrodes on
     - serious
     - pin RLD_EN: with it at 1 the body is driven and each electrode sits
       within VCM +- 0.3 V; with it at 0 the leads-off currents are off and
       LOD is 0
     - row lod_false (no flag at any corner, 1.62 V and 1.98 V); row
       lod_margin (175.8 mV at worst); logic bench with RLD_EN at 0
   * - R21
     - 20 nA of leads-off current turns a 300 kOhm rise of one electrode into
       an input step that saturates the output, and currents switched on
       after FR leave their step to the lower corner
     - serious
     - about 3 nA, the least that lifts an open input past its threshold
       against the input switches' leakage at ff 70 C; the currents switch
       on with RLD_EN while FR is still asserted
     - row lod_step (0.7193 mV at worst); row lod_detect_ms (15.16 ms
       at worst, ff_hot included); "Leads-off detection notes"
   * - R22
     - with every cell drawn and extracted, the circuit faults of
       maplead.sp and pseudo_resistor.sp would move no figure
     - serious
     - signoff/maplead.toml keeps the core extracted and the other cells on
       their schematics; the macro gets a configuration of its own
     - open until the macro is drawn (key macro of signoff/pending); the
       faults of signoff/maplead.toml still fail their rows
   * - R23
     - pseudo-resistor wells drawn under the MOS-row rule would exceed the
       72 um2 that the drain junctions are sized for
     - serious
     - each well holds its pair, its restore switch and one n-tap only
     - open until pseudo_resistor is drawn (key macro of signoff/pending)
   * - R24
     - the wake row named no amplitude, and 10 mVpp is compressed for up to
       0.15 s after FR
     - moderate
     - 1 mVpp
     - row wake_gain (39.99 dB to 40.03 dB)
   * - R25
     - in test mode RLD sensed AP and AN tied to VCM and integrated its
       offset to a rail
     - moderate
     - RLD follows VCM in test mode; bench restore_body leaves test mode
       with the body model, mains and RLD driving
     - rows restore_body_gain (39.92 dB to 40.02 dB) and restore_body_exit (24.17 mV
       at worst)
   * - R26
     - an unpowered comparator output floating into a standard cell draws
       tens of uA in shutdown
     - moderate
     - LO_P and LO_N parked at VSS whenever lead_off is disabled
     - rows sdn_current (614.6 nA at worst) and sdn_current_tt (2.966
       nA)
   * - R29
     - the RLD loop holds the mean electrode voltage, not the body, at VCM
     - moderate
     - the row judges the mean electrode DC with half-cell sources of
       +-150 mV
     - row rld_dc (4.603 mV at worst)
   * - R30
     - plan text: the centre of the capacitor array, CMRR in sections 7 and
       8, the temperature below which gmin dominates, the DDA headroom
     - minor
     - plan text only; the datasheet and notes already give the gmin bound
       below about 50 C, which replaces the 30 C of finding DR12
     - datasheet, section 3.3

The modes raised the supply current at tt from 15.03 uA to 16.13 uA with
RLD driving the body model and the leads-off currents on (row supply_current,
limit 20 uA, budget 17 uA).
