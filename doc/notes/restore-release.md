# Release of fast restore with a signal present

## 1. Failing case

While FR is asserted the outputs sit at VCM and Cin follows the electrode. When
FR falls, Cin keeps the electrode voltage of that instant, so a 10 mVpp tone
released at its peak leaves 5 mV at the input, 0.5 V of differential offset at
the output. Each output then swings 0.25 V on top of 0.25 V of offset and
clips on one side, and the pseudo-resistor removes the offset with a time
constant of seconds when hot and far longer when cold. Case 3 of bench restore
shows it: the output sits 0.49 V off centre and THD reads -47.4 dB at tt and
-33.0 dB at ss_cold against the -60 dB bound.

## 2. Analysis

The offset kept at release is the part of the input that the feedback path
still follows at that moment. If the restore conductance falls slowly enough,
the loop freezes at a corner fc and keeps only about (fc / 100 Hz) of the tone.
A subthreshold lvt switch whose gate rises at S volts a second loses a factor e
of conductance every nUt / S seconds, so fc is about S / (2 pi nUt). A ramp of
about 3 V/s gives fc near 12 Hz and about 60 mV of offset on each output,
which the output stage holds at every corner.

The gain must also be back within 20 ms of FR (bench restore, cases 1 and 2).
A ramp from 0 V passes about 0.35 V before the switches start to turn off, so
a single ramp slow enough for the offset takes about 0.1 s before the gain
returns. The release therefore needs two steps: a fast step of the switch gate
to the edge of conduction, set by an lvt replica at VCM so that it tracks
process and temperature, then the slow ramp from there.

## 3. Attempts

Each attempt uses the same cell, restore_ramp, placed between test_control and
both pseudo-resistors. While RESTORE is high an NMOS holds the switch gate
(GATE) at VSS. When RESTORE falls, a current of about 80 nA from IREF charges
GATE until a replica of the restore switch, with its source and n-well on VCM,
carries less than a small sink current. A comparator then opens the step path
and seven W 1 L 20 lvt devices in series carry GATE on to VDD at a few volts a
second on a 20 pF MIM capacitor (100 um by 100 um). IREF is a new 0.25 uA sink
of the bias (IBP_REL). The figures below come from bench restore, with case 3
run to 0.6 s so that GATE reaches VDD at every corner.

The ramp rate measured on the cell alone is listed below.

| corner | GATE after the step | ramp rate | block current, normal mode | block current, restore |
| --- | --- | --- | --- | --- |
| tt | 0.77 V | 4.1 V/s | 0.27 uA | 0.33 uA |
| ss_cold | 0.46 V | 2.5 V/s | 0.20 uA | 0.25 uA |
| ff_hot | 1.24 V | 7.0 V/s | 0.36 uA | 0.47 uA |

The step takes about 0.24 ms from the fall of RESTORE at every corner, and
GATE returns to VSS within 4 us when RESTORE rises again. The spread of the
ramp rate follows IREF (0.20 uA at ss_cold, 0.36 uA at ff_hot) and the MIM
corner, so ff_hot runs above the intended 5 V/s.

The attempts and their figures are listed below (gain of cases 1 and 2, THD of
case 3).

| attempt | edge sink | tt | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| 1 | 200 pA, one replica | 40.03 dB, -87.7 dB | 39.40 dB, -93.6 dB | 39.99 dB, -82.4 dB |
| 2 | 90 pA, two replicas | 39.90 dB, -87.7 dB | 39.91 dB, -93.8 dB | 39.87 dB, -70.9 dB |

Attempt 1 met both rows, but the slow ramp at ss_cold left the switches
conducting when the gain windows opened. The gain of bench restore fell to
39.40 dB and the top bench gain to 39.31 dB at ss_cold, against 39.9 dB before
the change. Attempt 2 halves the current a switch carries at the edge, so the
step goes further and both gains return to 39.9 dB. It is the one in place.

In attempt 2 the comparator delay carries GATE past the edge, most at ff_hot,
where the step slews at 6.6 V/ms and the edge node needs about 40 us to fall.
At tt and ss_cold the output swing grows back to full within 50 ms and 120 ms
with no offset left. At ff_hot the switches are nearly off just after the
step, so the stored offset (0.3 V) decays only through the pseudo-resistor and
is still 18 mV when case 3 is read. THD there is -70.9 dB. A slower step
current or a faster comparator would bring ff_hot closer to the other corners.

No other row of the whole sign-off run changes its verdict, and their worst
values barely move, apart from the supply current at tt, which rises from
16.38 uA to 16.65 uA. The planted fault
(RESTORE_B on the release input) is still caught by the lower corner row,
at 70.8 Hz. The restore bench takes 26 s to 30 s of CPU a corner, and a pure
tone written at its 50 us step reads -171 dB in the THD code.

## 4. Design failures

The first mirror sizes were set from W/L and missed by large factors. A W 1
L 1 lvt device beside the W 40 L 1 reference carried 33 nA instead of 6 nA,
and a W 0.42 L 10 NMOS sink carried 1/12 of its W 2 L 2 reference instead of
1/48. Narrow devices carry far more current a square in these models, so every
ratio in the cell was set by simulation at all three corners.

A W 0.42 L 20 nfet_01v8 as the edge sink made the operating point fail at
ss_cold (gmin and source stepping both failed from the 0 V start of the supply
ramp). L 15 converges at every corner and is used instead.

Scratch runs without the sign-off start-up file gave THD near -56 dB at
ss_cold for a circuit that reads -91 dB under signoff. The kit needs
`set ngbehavior=hsa`, so hand runs must use the `.spiceinit` that signoff
writes (through SPICE_USERINIT_DIR).

## 5. Findings of the review

A 10 mVpp tone at the release exposed what the 1 mVpp gain cases could not.
During the ramp the restore switches near the output see their sources move
with the output swing, up to 0.2 V above the replica at VCM, and conduct a
few hundred times more at the signal peaks. The loop then compresses the
signal until the gate clears VCM plus the swing. Case 3 now reads the gain 20
ms after FR and the THD over three windows, from the run of bench restore at
the three corners.

| corner | gain 20 ms after FR | THD 20 ms to 40 ms after FR | THD ending 0.2 s after release | THD after the ramp |
| --- | --- | --- | --- | --- |
| tt | 39.74 dB | -24.0 dB | -87.4 dB | -87.4 dB |
| ss_cold | 37.18 dB | -18.7 dB | -91.7 dB | -93.3 dB |
| ff_hot | 39.96 dB | -52.5 dB | -82.1 dB | -82.5 dB |

THD first meets -60 dB about 0.10 s after release at tt, 0.16 s at ss_cold and
0.06 s at ff_hot (two-period windows of the same records, moved in 20 ms
steps). A gate bootstrapped to each pair's n-well would take the signal out of
the switches' source-gate voltage, and is the fix proposed for the next
attempt.

The same review found that the 50 us step of case 3 set the gate level after
the step 125 mV too high at ff_hot, so the 0.3 V offset and the -70.9 dB of
attempt 2 were largely numerical. Case 3 now runs with a 5 us maximum step and
reads -82.5 dB at ff_hot.

After the OTA and cmfb changes for the crossings, the whole sign-off run reads
a gain 20 ms after FR of 37.7 dB at ss_cold and 39.9 dB at tt and ff_hot, and
THD from 20 ms to 40 ms of -19.5 dB, -26.1 dB and -58.3 dB. Two periods ending
0.2 s after release read -85.6 dB, -85.6 dB and -78.9 dB.

## 6. Third attempt: the step carried further

The gain and THD windows open 20 ms after FR, so the third attempt stepped the
switch gate further past the edge of conduction, where the switches conduct
less while the signal is present. The number of replicas that hold the edge
node was raised from 2 to N (one wide replica of N fingers W 0.42 L 0.5, so
each switch carries 90 pA / N at the edge). The figures below come from case 3
of bench restore alone, run to 0.25 s on the schematic of pseudo_resistor and
restore_ramp with the extracted core (deck of `signoff sim signoff/maplead.toml
restore`, cases 1 and 2 removed). The THD windows are those of the bench (20 ms
to 40 ms after FR, and two periods ending 0.2 s after release).

| N | corner | gain 20 ms after FR | THD 20 ms to 40 ms | THD ending 0.2 s after release | output offset at 0.25 s |
| --- | --- | --- | --- | --- | --- |
| 2 | ss_cold | 38.07 dB | -19.9 dB | -81.1 dB | 0 V |
| 8 | ss_cold | 39.34 dB | -22.8 dB | -81.2 dB | 0 V |
| 32 | ss_cold | 39.99 dB | -33.6 dB | -81.3 dB | 0 V |
| 128 | ss_cold | 39.89 dB | -51.8 dB | -71.7 dB | -0.11 V |
| 512 | ss_cold | 39.87 dB | -48.3 dB | -53.7 dB | -0.45 V |
| 2 | tt | 39.97 dB | -26.2 dB | -84.6 dB | 0 V |
| 32 | tt | 39.92 dB | -54.7 dB | -72.9 dB | -0.08 V |
| 128 | tt | 39.91 dB | -53.3 dB | -59.2 dB | -0.40 V |
| 2 | ff_hot | 39.98 dB | -53.9 dB | -81.1 dB | 0 V |
| 32 | ff_hot | 39.88 dB | -43.8 dB | -49.2 dB | -0.16 V |
| 128 | ff_hot | 39.86 dB | -42.4 dB | -47.0 dB | -0.21 V |

A further step trades the early THD against the offset kept at release, as
the analysis of section 2 predicts. No N meets both THD rows at every corner.
The best early THD (-51.8 dB at ss_cold, -54.7 dB at tt) comes with an
offset that already costs 10 dB of settled THD, and at ff_hot, where the
comparator carries the gate furthest past the edge, any N above 2 fails row
restore_settled_thd. N = 32 would meet restore_full_gain at every corner but
fails the settled THD at ff_hot, so the cell keeps N = 2 (attempt 2).

The early THD needs the restore conductance to fall below about 3 Hz of loop
corner within 20 ms, while the offset kept needs it to fall no faster than a
freeze near 10 Hz. Both hold only if the switch conductance no longer follows
the signal. A gate held at a fixed voltage above each pair's n-well does
that: a follower on the well sets the gate, so the switch conductance goes
as the inverse of the follower current and the signal modulates it by about
2.4 times at full swing instead of about 300 times. Measured on one pair
(W 0.42 L 0.5 switch and follower, ideal current source), the conductance
at a given follower current spreads over several decades between ss 0 C and
ff 70 C, so the follower current would have to come from a replica at VCM
rather than from a fixed reference. That circuit is the next step, and until
it exists rows restore_full_gain and restore_early_thd stay unmet after three
recorded attempts.

## 7. Fourth attempt: switch gates that follow their wells

Each restore switch gate now follows its own pair's n-well, so the swing on
the well no longer moves the switch's source-gate voltage. The gate drive of
each pair in pseudo_resistor holds the components below.

| device | function |
| --- | --- |
| nfet_01v8_lvt W 1.5 L 1, own p-well on its source | follower from the n-well to the node F |
| nfet_01v8_lvt W 1.5 L 1, own p-well on its source | follower from GATE to F, so that F never falls below GATE |
| nfet_01v8 W 1 L 2, gate NBIAS | follower current, a copy of the replica's |
| nfet_01v8_lvt W 0.42 L 0.5, gate RESTORE_B | pass from F to the switch gate, open during restore |
| nfet_01v8 W 0.42 L 1, gate RESTORE | switch gate to VSS during restore |

restore_ramp keeps its step and ramp on GATE and adds a replica follower with
its gate on VCM and its source on GATE. Its current is mirrored onto NBIAS, so
every switch gate sits as far from its well as GATE sits from VCM. The mirror
and the replica take their current from RESTORE_B and are dead during restore.
The restore switch became W 0.42 L 2 (1.9 MOhm on at ss 0 C), which lowers the
follower current that a given switch conductance needs. The step now stops
where a quarter of a switch carries 90 pA, and three W 1 L 20 ramp devices
instead of seven raise the ramp to about 8 V/s at tt.

The variants tried are listed below. Each figure comes from case 3 of bench
restore alone, run to 0.25 s on the schematic of pseudo_resistor and
restore_ramp with the extracted core (a copy of the bench without cases 1 and
2), and gives the gain 20 ms after FR, the THD from 20 ms to 40 ms after FR
and the THD of the two periods ending 0.2 s after release.

| variant | ss_cold | tt | ff_hot |
| --- | --- | --- | --- |
| attempt 2 (section 6, N = 2) | 38.07 dB, -19.9 dB, -81.1 dB | 39.97 dB, -26.2 dB, -84.6 dB | 39.98 dB, -53.9 dB, -81.1 dB |
| A: followers W 10, step and ramp of attempt 2 | 39.90 dB, -54.9 dB, -64.0 dB | 39.54 dB, -28.7 dB, -71.2 dB | 39.84 dB, -40.1 dB, -51.9 dB |
| B: A with the earlier step, 8 V/s, replica current taken back out of GATE | 39.98 dB, -44.9 dB, -67.9 dB | 39.72 dB, -33.1 dB, -70.6 dB | 39.88 dB, -44.6 dB, -52.0 dB |
| C: B with the follower bodies on VSS | 40.21 dB, -27.0 dB, -81.3 dB | not run | 40.32 dB, -26.3 dB, -78.9 dB |
| D: B with followers W 1.5 | 40.00 dB, -39.3 dB, -81.3 dB | 39.93 dB, -44.9 dB, -84.2 dB | 39.99 dB, -63.1 dB, -81.3 dB |
| E: D with the replica current left on GATE (in place) | 39.88 dB, -51.3 dB, -71.7 dB | 39.93 dB, -45.8 dB, -83.9 dB | 39.99 dB, -63.1 dB, -81.3 dB |
| F: E with replica and mirror diode four times wider | 39.84 dB, -43.5 dB, -65.3 dB | 39.83 dB, -38.9 dB, -76.4 dB | not run |

Variant E is in place. The whole bench restore reads the figures below
(`signoff sim signoff/maplead.toml restore --corner C`, schematic of
pseudo_resistor and restore_ramp with the extracted core).

| row | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| restore_gain | 39.96 dB | 39.90 dB | 39.93 dB |
| restore_full_gain | 39.93 dB | 39.88 dB | 39.99 dB |
| restore_early_thd | -45.8 dB | -51.3 dB | -63.1 dB |
| restore_settled_thd | -83.9 dB | -71.7 dB | -81.3 dB |
| restore_release_thd | -84.4 dB | -71.1 dB | -81.3 dB |

Row restore_full_gain is met at every corner. Row restore_early_thd is met at
ff_hot only, so it stays open after four recorded attempts. The two corners
miss for different reasons.

- At tt the follower current has fallen to its floor of a few pA by 20 ms
  after FR (NBIAS at 0.146 V, set by junction leakage and gmin on the mirror).
  The follower then no longer lifts the gate of the output-side switch with
  its well, and at the well's peaks the gate sits 0.07 V below it while GATE
  is already 0.06 V above VCM. The switch conducts at the signal peaks, as in
  attempt 2, only less. The offset left 20 ms after FR is 20 mV.
- At ss_cold the replica current that charges GATE takes the switches off
  faster, and 0.15 V of differential offset is kept at release. It is still
  0.15 V after 40 ms, and it costs both the early and the settled THD.

A follower current well above the floor at tt needs wider followers or a
wider replica. Wider followers (variant A) move the wells, and a wider replica
(variant F) stores more offset at ss_cold. No variant meets the early THD at
more than one corner.

## 8. Design failures of the fourth attempt

A follower current mirror of lvt PMOS devices never let the switches open at
ff 70 C. The off-state leakage of the mirror's output device fed tens of pA
into the sink diode, so each switch gate stayed within 0.05 V of its well and
the gain 20 ms after FR was 16.1 dB. The mirror now uses regular-threshold
devices.

An NMOS follower can only pull its gate node up. Where the follower current
falls below the junction leakage on the node (pA in ngspice, whose gmin adds
1 pS across every junction), the switch gate stops about 0.07 V above the
well, and at ff 70 C an lvt switch still conducts there. The second follower
from GATE keeps the gate at or above GATE in that case.

Followers of W 10 in their own p-wells moved each n-well by up to 0.7 V at
release (ff 70 C), through their gate-to-body capacitance, because the well
is a floating node. The switches then sat reverse-biased against their own
wells and the output kept 0.2 V of offset, so row restore_settled_thd read
-52 dB at ff_hot. Followers of W 1.5 avoid it. Followers with their bodies on
VSS avoid it too, but the body effect gives back most of the signal
dependence (variant C).

Each follower sits in a p-well of its own on deep n-well. The p-well to deep
n-well junction is not in the netlist. Its leakage flows into F and adds to
the follower's floor at 70 C, so the drawn cell must be extracted with it.
