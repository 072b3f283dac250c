# Bias design notes

## 1. Core headroom with narrow lvt devices

The first sizing put W 4 L 8 lvt devices in the PTAT branches. At ss 1.62 V 0 C such a pfet_01v8_lvt diode needs 0.87 V of source-gate voltage at 1 uA and reports a saturation voltage of 0.22 V, so the branch with the NMOS follower would have had no margin left above the 0.73 V emitter. The core devices were widened to W 28 (four 7 um fingers) so that they run in weak inversion, at 0.63 V source-gate and about 0.07 V saturation voltage. The least branch margin is then 0.17 V at ss 1.62 V 0 C and 0.37 V at ss 1.62 V 70 C, so the self-biased core is kept and no emitter amplifier is needed. The core was later cut to 0.25 uA a branch, one of the four fingers ("Supply current trim", section 1). The finger current is unchanged, and the least margin at ss 1.62 V 0 C rose to 0.20 V because the emitters carry less current.

## 2. VCM drift with supply

With L 4 in the core and mirrors, VCM moved by 147 mV/V of supply at tt. The cause is drain-induced barrier lowering: the NMOS follower on the resistor side sees its drain move one for one with VDD, and the VCM mirror runs at twice the drain voltage of its diode. Lengthening every core and mirror device to L 8 brought the drift down to 94 mV/V (0.699 V to 0.733 V over 1.62 V to 1.98 V). A cascode on the VCM mirror and the follower would remove most of the rest, at the cost of margin at ss 1.62 V 0 C.

## 3. High-threshold start-up pull-up without a model

A pfet_01v8_hvt of W 0.42 L 8 was tried as the start-up pull-up. At the ss corner ngspice stops with "Pclm is not positive" during BSIM4 parameter checking, so that size has no usable model there. The pull-up is a pfet_01v8 of the same size with its gate on the core's NMOS gate instead, which leaves it nearly off once the core runs (16 nA at ff 1.98 V 70 C with high resistors, under 0.05 nA at tt). With the core at a quarter of its first current, ngate sits lower and the pull-up passes up to 25 nA at ff_hot.

## 4. Start-up bench checked against a dead start-up

To show that the bench can see the zero state, it was run with the start-up pull-down transistor removed. The core then stayed off on both ramps (ibias 6 pA) and the bench printed `settle_us = failed`, so a start-up that does not act fails the row.
