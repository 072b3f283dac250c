# Core layout notes

## 1. Design

layout/core.py draws ota, cmfb, bias and cap_array with gdstk from the kit's
layer rules. Each MOS row holds one device type and finger width, with a dummy
at both ends and a tap strip below. The gates run vertically, contacted below
the diffusion, and the source and drain straps rise to a channel of met2
tracks above the row, one track a net. The gate contacts drop to a second
channel below. Every track runs right to a spine of met3 columns, one a net,
where via2 joins it, so each connection is a strap, a track and a via. The
resistors are straight res_high_po segments of one length, joined head to head
in met1, and each schematic names the same series chain. The capacitor array
is a 15 x 15 common-centroid grid of 0.5 pF units inside a ring of dummy
units, with the top plates on met4 and the bottom plates on met3 and met2. Its
P bottom plates leave to a spine on the right and the N ones to a spine on the
left, so that the array turned half a turn is its own image with the twins
swapped (Symmetry of the core halves, section 1).

The input pair is ten single fingers a side in ABBA order, with its gate
tracks crossed so that XP and XN see the same neighbours. The folding and trim
sinks with their references fill two rows, each common-centroid on its own
(Symmetry of the core halves, section 2).

The cells as drawn are listed below, from `signoff run
signoff/maplead_core.toml`.

| cell | size | area | LVS devices |
| --- | --- | --- | --- |
| ota | 341.0 um x 296.9 um | 101,250 um2 | 61 |
| cmfb | 140.6 um x 99.4 um | 13,976 um2 | 9 |
| bias | 160.1 um x 119.0 um | 19,054 um2 | 53 |
| cap_array | 309.7 um x 356.4 um | 110,350 um2 | 222 |
| core | | 244,630 um2 | |

## 2. Latch-up reach of a single tap strip

Magic's full rules (LU.2, LU.3) flag diffusion more than 15 um from a tap
contact, which the KLayout deck does not check. Rows of fingers taller than
about 12 um failed with one tap strip below: 74 markers in ota (W 20, 33 and
50) and 38 in cmfb. Rows now take tap columns where the finger list holds a
tie, between every finger of the two W 33 sink rows and at the ends of the
W 50 rows, and the input pair and the cmfb tails get a second tap strip above
their channel.

## 3. Coupling of the folding nodes

With the channel tracks sorted by name, foldp and foldn ran side by side for
540 um and coupled by 65 fF. The tracks now follow the spine's column order,
in which the two halves' nets stand on either side of the rails, so a VSS or
tail track separates them and the extracted coupling is below 2 fF (1.76 fF
with the sinks in two rows).

## 4. PNP array pitch

At the kit cell's own 6.7 um pitch the collector tap rings of neighbouring
PNPs sat 0.26 um apart, which the KLayout deck refuses (difftap.3). At
6.44 um the rings abut and the n-wells are exactly 1.27 um apart. The ring
centre of the kit cell lies off the 5 nm grid, which made a via2 that was not
square, so the centre is snapped. gdstk's read_gds prints a warning for every
NODE record of the kit library, so the cell is read with read_rawcells.

## 5. MIM spacing in Magic

Magic keeps unrelated met3 1.34 um from a capm (capm.11), where the KLayout
deck asks 0.5 um. That sets the depth of the bottom-plate channels and the
distance of the collector columns from the array.

## 6. Benches on extracted netlists

Bench startup read the bias current in a 0 V source beside the extracted
capacitance of that wire, and trapezoidal integration made that current
alternate by 3% from one time point to the next, so the 2% settling measure
never closed (600 us at tt). The bench integrates with gear.

The margin post judged the extracted input pair at -0.9 V, because Magic
writes some devices with source and drain swapped and ngspice then prints a
negative vds. The post takes the magnitude. It also skipped the start-up
devices by name, which extraction loses, so it now leaves out devices under
75 nA: the start-up branch carries at most 50 nA by its own row, and every
finger that carries bias current has at least 0.1 uA.

## 7. Substrate tap of the capacitor array

cap_array first had no substrate tap, so Magic reported its substrate as an
untied node, which signoff ties to ground. Tap strips on VSS now run below and
above the array.

## 8. Capacitor centroids

The centre unit of the 15 x 15 grid is its own mirror, so it holds a dummy,
and the two Cf units sit on either side of it. Cin and Cinj of each side have
their centroids exactly at the array's centre, and the two Cf units together
do, each one pitch off. Two more dummies stand at the ends of the middle row,
because with the Cf units beside the centre no other assignment centres Cin.
The script asserts the mirror twins and the centroids each time it runs.

## 9. Open items

The ota's other twins (OUTP and OUTN, foldp and foldn, degp and degn, srcp and
srcn) still differ by up to 13 fF to VSS, because each channel orders its
tracks as the spine does. They move little with the input common mode, and
the nominal CMRR is 128 dB or better with them. The PMOS source and cascode
units and the NMOS cascodes (three a side) are mirrored about their rows'
centres but not common-centroid. A split like the sinks' is the next step if
their gradients matter.
