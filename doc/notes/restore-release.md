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

No circuit change has been tried yet. Row restore_release_thd stays open in
signoff/pending with its figures above.
