# Pseudo-resistor notes

## 1. Summing nodes pulled to ground by gmin on the well diodes

The first netlist carried an explicit n-well to substrate diode on each pair's
middle node (kit diode sky130_fd_pr__model__parasitic__diode_pd2nw, 30 um2).
ngspice puts gmin (1e-12 S) across every junction, so each well had a 1 TOhm
path to VSS, and the reverse-biased drain junctions of the chain conduct
through the same 1 TOhm each. The chain then formed a ladder that divided the
output down to the summing node. The operating point of the whole circuit put
XP and XN at 0.05 V at tt and 0.07 V at ff_hot, and the input pair of the OTA
ran at the edge of triode (3 mV of margin at ff_hot). The top bench hid it,
because fast restore holds the summing nodes at power-up and the ladder needs
about a minute to discharge 56 pF. The well diodes were taken out of the
netlist, and bench leak now adds them beside the pseudo-resistor at
gmin 1e-15, where only the junctions conduct. XP and XN then sit within
2 mV of OUTN and OUTP at every corner.

## 2. Drain junctions too small to carry the well leakage

At gmin 1e-15 the wells still leak to the substrate, and that current must
reach each well from the output through a reverse-biased drain junction of the
next pair. With W 0.42 L 1 chain devices at ff 70 C a 30 um2 well leaks about
70 fA, while a reverse drain junction saturates near 60 fA, so the chain
collapsed toward ground. The chain devices are now W 8 L 0.5, whose drain
junctions saturate well above the leakage of the larger well that they need
(36 um2 estimated). Bench leak prints a shift of 88 mV at ff_hot against the
100 mV bound. The wider drains raise the conductance to 2.1 pS at ff_hot, which
puts the lower corner at 0.74 Hz and the pseudo-resistor noise at 1.0 uVrms,
both within budget.

## 3. Cold operating points at gmin 1e-15

At 0 C and gmin 1e-15 the operating point of the whole circuit fails to
converge and ngspice falls back to a transient start, which leaves the summing
nodes away from VCM (gain -27 dB to -38 dB in that run). The currents that set
those nodes are below 1e-18 A, so the state that such an operating point
describes would take longer than any use of the part to reach. Bench ac judges
the lower corner from the default gmin, which only adds conductance and so
gives the higher corner. Bench ac no longer runs the second sweep at
gmin 1e-15, because an operating point that falls back to a transient start
must not stand behind a printed figure. The comparison was run once by hand on
the schematic at tt (deck of `signoff sim signoff/maplead.toml ac --corner tt`
with a second operating point and sweep at gmin 1e-15 appended). At 70 C the
lower corner is 0.652 Hz at the default gmin and 0.572 Hz at gmin 1e-15. At
27 C and 0 C the gmin 1e-15 operating point failed gmin stepping, so no figure
was taken there. Bench leak is judged at ff_hot only, because at ss_cold its
operating point also needs the transient start.

## 4. Drain junctions for a doubled well

A drawn well will be larger than the layout-rule minimum of 36 um2 and 26 um,
so the drain junctions are now sized for twice that well (72 um2 and 52 um).
Bench leak also no longer holds B at the PTAT estimate of VCM. It solves the
operating point of the whole front end in normal mode in the same run and
holds B at the output common mode found there, 0.853 V at 1.98 V and 0.823 V
at 1.62 V (ff, 70 C). The row is judged at both supplies.

With the W 8 drains and the doubled well the shift is 199 mV. The sweep below
was run on the chain alone at ff 70 C with B at 0.853 V and gmin 1e-15, with
the conductance taken from a small-signal run on the chain without its well
diodes.

| drains (W, both devices of a pair) | shift | chain conductance |
| --- | --- | --- |
| 8 | 199.0 mV | 1.80 pS |
| 16 | 91.6 mV | 3.45 pS |
| 18 | 81.5 mV | 3.86 pS |
| 20 | 73.6 mV | 4.27 pS |
| 24 on the summing-node side, 8 on the output side | 108.9 mV | 2.66 pS |

Both drains of a pair carry the leakage, one forward and one reverse biased,
so widening one side only buys less shift for each pS. The chain uses W 18
for every pair device (each drain 5.22 um2 and 36.58 um). Bench leak reads
81.54 mV at 1.98 V and 81.51 mV at 1.62 V (`signoff sim signoff/maplead.toml
leak --corner ff_hot --at vdd=1.98,1.62`, schematic of pseudo_resistor with
the extracted core). The higher conductance raises the lower corner at 70 C to 1.29 Hz (tt),
1.15 Hz (ss) and 1.47 Hz (ff), and the pseudo-resistor noise at ff_hot to
1.43 uVrms of a total of 2.89 uVrms (`signoff sim signoff/maplead.toml ac
--corner C --at temp=0,70` and `signoff sim signoff/maplead.toml noise
--corner ff_hot`, schematic of pseudo_resistor with the extracted core). All
three stay within their rows.

When pseudo_resistor is drawn, each well must fit within 72 um2 and 52 um
around these junctions. A pair drawn as one diffusion strip 18 um wide and
about 2.2 um long, with its restore switch alongside, one n-tap and 0.18 um of
well enclosure, comes to about 59 um2 and 43 um.
