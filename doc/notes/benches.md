# Bench notes

## 1. Measures on expressions

`meas tran ... avg par('(v(outp)+v(outn))/2')` fails in a control block with
"no such vector". The expression is built first with `let` and measured by
name.

## 2. Plot names around .noise

The noise analysis makes an ac plot of its own, so plots named ac1 and ac2 in
the noise deck were not the ones the deck had made, and the post found no
transimpedance. The deck now runs its three ac analyses before the noise
analysis, and reads the spectrum with `setplot previous` from the summary plot.

## 3. DC in the gain projection

The restore bench read 36.8 dB where the output showed 40 dB. The electrodes
sit at 0.3 V and 1.5 V, and a 300 mV DC term against a 0.5 mV tone leaked into
the sine and cosine projections at the window edges. Both the top and the
restore benches now take the window mean off each record before projecting.

## 4. Test-mode entry without fast restore

The first restore sequence entered test mode with FR low. The bottom plates
stepped from the electrode levels to VCM and both outputs went to the rails
until FR was asserted on exit. The sequence now asserts FR after every change
of TEST, as the part requires.

## 5. Stability bench wired by hand

Bench stab wired the blocks itself, with the loops broken at the OTA outputs,
and left out the top level's wire loads and test_control, so a change to
circuits/maplead.sp never reached the stability rows. The top level is now
maplead_loop, which brings the OTA outputs out as OTAP and OTAN, and maplead,
which joins them to OUTP and OUTN. Bench stab instantiates maplead_loop with
its digital pins driven through kit buffers, as the fixture does, and puts
the injection sources between OTAP and OUTP (OTAN and OUTN). The fixture of
every other bench joins the same pins at its own instance line, so device
paths keep one level of hierarchy (ngspice's show cuts names at 20
characters, which the margin post reads). The phase margins moved by less than
0.1 degree, with the core extracted (`signoff sim` of both decks at the three
corners):

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| differential, old deck and new (deg) | 90.91, 90.91 | 91.05, 91.05 | 90.82, 90.82 |
| common mode, old deck and new (deg) | 67.37, 67.43 | 66.14, 66.21 | 68.50, 68.56 |

## 6. Restore bench time-out with the modes

With the rld and lead_off cells in the netlist, bench restore ran past its
10-minute time-out at tt in CI, and every restore row came back without a
value. Its 600 ms transient took 573 s at tt on one core with RLD_EN at 0, and
bench tester 409 s. The restore and tester benches hold the electrodes with
sources, which is a body that the user biases, so both now run with RLD_EN at
0, and their time-outs are 20 and 15 minutes.

## 7. Saturation margin of a series stack

The leads-off sink in bias is four fingers in series with one gate, a long
device for a quarter of the unit current. At ff_hot, 70 C and 1.62 V it
carries 79 nA, above the 75 nA below which the margin code leaves a device
out, and its three inner fingers, in triode by design, set dc_margin at
-102.65 mV. The margin code now reads the block netlists of the run
(cells.spice) and judges each series stack at its output finger alone, as
one long device, and prints the fingers it leaves out. The row then reads
89.48 mV at worst (ff_hot, 0 C).

With the modes' benches CI took 1580 s on 8 cores (commit 1086206), against
437 s before. The spec check took 1323 s of it and the faults 176 s, and
the restore bench alone runs about ten minutes of the spec check.
