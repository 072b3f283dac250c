# Datasheet plots

## 1. Gain against frequency

doc/gain.png shows the differential gain of the front end from 1 mHz to
100 kHz at tt, ss_cold and ff_hot, one curve a corner, each at the corner's own
supply and temperature. The dashed lines are the gain limits of 39.0 dB and
40.5 dB, and the dotted lines are the band edges at 2 Hz and 1 kHz.

The curve is the response of the ac testbench to a 1 V differential input,
written by the deck to ac_curve.txt in its run folder at 20 points a decade.
doc/gain.py takes the gain at 100 Hz and the two -3 dB frequencies from the
curve as the deck measures them, linear between grid points, with the upper
corner at the last falling crossing and the lower corner at the first rising
one. It fails when these differ from the figures printed in the same run.log
by more than 1e-4, so that a curve cannot be shown with another run's figures.
The deck hands its -3 dB level to meas as six-digit text, which moves its
corners by about 1e-5 from those of the curve.

The lower_corner row is judged at 0 C and 70 C at every corner. The plot shows
each corner at its own temperature only, so the tt and ss_cold curves do not
show the worst lower corner.

## 2. Input-referred noise density

doc/noise.png shows the input-referred noise density from 1 Hz to 1 kHz at the
same corners. It is the total that the noise post integrates for the noise
rows, which is the simulated device noise with the thermal noise 4kTG of both
pseudo-resistors added in power. doc/noise.py computes it with the product code
of maplead.noise, from noise.txt and the replica conductances in run.log. The
legend gives each corner's integral from 1 Hz to 1 kHz, and the script fails
when that integral differs from the post's vin_uv in post.log by more than its
rounding.

## 3. Commands

Both plots are made by one target, which runs the ac and noise benches at the
three corners and then the two scripts.

    make plots

The target installs matplotlib into build/venv, and CI does not run it. At most PLOT_JOBS runs (3 by default) go at once, each with one
ngspice on one thread. The run folders are build/plots/BENCH_CORNER, and each script
takes the deck folders and the output file as arguments.

    python3 doc/gain.py --out doc/gain.png build/plots/ac_tt/spec/ac/tt ...
    python3 doc/noise.py --out doc/noise.png build/plots/noise_tt/spec/noise/tt ...

Each script prints one summary line a corner and fails with a message when a
file is missing or garbled, or when a core cell of the run was not extracted.

## 4. Recorded run

The committed plots come from `make plots` (PLOT_JOBS 3) on 2026-12-26, on
commit 1086206 with the modes in place (RLD_EN at 1, the rld and lead_off
cells from their schematics) and the bias redrawn with its enable. The netlist is the extracted core (cap_array, ota, cmfb and bias from Magic) with
every other cell as schematic. The corners are listed below.

| corner | process | supply | temperature | res and cap |
| --- | --- | --- | --- | --- |
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.62 V | 0 C | high |
| ff_hot | ff | 1.98 V | 70 C | low |

doc/gain.py printed the following figures.

| corner | gain at 100 Hz | lower -3 dB | upper -3 dB |
| --- | --- | --- | --- |
| tt | 39.934 dB | 0.08911 Hz | 6740.1 Hz |
| ss_cold | 39.917 dB | 0.06922 Hz | 5669.2 Hz |
| ff_hot | 40.007 dB | 1.471 Hz | 7855.8 Hz |

doc/noise.py printed the following figures.

| corner | density at 10 Hz | density at 1 kHz | 1 Hz to 1 kHz |
| --- | --- | --- | --- |
| tt | 225.7 nV/rtHz | 55.6 nV/rtHz | 2.513 uVrms |
| ss_cold | 227.9 nV/rtHz | 56.3 nV/rtHz | 2.537 uVrms |
| ff_hot | 265.3 nV/rtHz | 56.5 nV/rtHz | 2.890 uVrms |

The lower corners at tt and ss_cold are bounds set by ngspice's gmin
("Behavioural model", section 7).

The RLD loop plot, doc/rld_loop.png, comes from `make rld-plot` on
2026-12-25 (three runs of bench rld_pm, doc/rld_loop.py). Its worst-case
margins, 64.26 deg at tt, 61.49 deg at ss_cold and 56.97 deg at ff_hot, are
those of the CI run of commit 1086206.
