# Behavioural model

## 1. Model

model/maplead.va is a fully differential amplifier written as its equations. The input difference, with the input-referred noise added, passes a high-pass pole at f_low, the midband gain a0, a cubic term a3 and a saturating output, and then a low-pass pole at f_high. Both poles are first-order states built from ddt() on internal nodes. The saturation is a generalised tanh, clip tanh(|y/clip|^knee)^(1/knee) with the sign of y, which is tanh itself at knee 1 and approaches a hard clip as the knee grows. The noise is white plus flicker at the input, and the thermal noise 8kTG of both pseudo-resistors referred to the input through Cin. `make model` compiles it with OpenVAF into build/model/maplead.osdi.

## 2. Parameters from block runs

The bench model (python3 -m maplead.model_bench) runs at each corner on the netlist that signoff gives it, with ota, cmfb, bias and cap_array extracted and the other cells from their schematics. The decks are in benches/model. Each parameter comes from a block run, and none from the whole circuit's gain.

| parameter | block run | relation |
| --- | --- | --- |
| a0 | caps.sp: XP's row of the cap array at 100 Hz; ota.sp: OTA open-loop gain A and input capacitance Cota at 100 Hz | Csig / (Cfb + (Csum + Cota)/A), with A complex |
| f_high | ota.sp: unity-gain frequency of the OTA under its load (10 pF, wire, Cf, released test bus) | beta f_unity, beta = Cfb / (Csum + Cota) |
| f_low | ota.sp: pseudo-resistor replicas at the OTA's operating point, real part at 1 Hz | G / (2 pi Cfb) |
| white, flicker | ota.sp: OTA output noise over its gain, times the noise gain (Csum + Cota)/Csig | least squares in relative power, 1 Hz to 1 kHz |
| g_pseudo | ota.sp replicas | mean of the two sides |
| a3, clip, knee | thd.sp: whole-circuit THD at 10, 16 and 20 mVpp | cubic from the lowest amplitude, clip from the highest, knee for the one between |

Csig is the input capacitor less its cross term to AN, Cfb the feedback capacitor less its cross term to OUTP, and Csum every capacitance on XP, with the XP to XN coupling counted twice. The THD runs take the product THD code on the last two periods, with the drift between the first and last period removed (section 5).

The bench then runs the model in ngspice between the same 10 kOhm sources and 10 pF loads. It prints gain_error_db, the difference between the model's gain at 100 Hz and a separate .ac of the whole circuit at 100 Hz (gain.sp, as bench ac), for row model_gain. It prints dr_db, the input that gives 1% THD in model transients over the model's noise integrated from 1 Hz to 1 kHz, for the stretch row dynamic_range.

## 3. Figures

The figures below were printed by the model bench in the runs of `make thd-sweep` on 2026-12-25 (build/plots/model_CORNER), extracted core and other cells schematic. The right-hand columns give the whole circuit's own figures for comparison: gain from the bench's own .ac, corners and noise from `make plots` of the same day (doc/notes/plots.md).

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| Csig, Cfb, Csum (pF) | 50.13, 0.5013, 56.00 | 56.55, 0.5655, 63.12 | 44.10, 0.4410, 49.30 |
| OTA gain at 100 Hz (dB), Cota (pF) | 76.98, 2.15 | 75.24, 1.99 | 78.64, 2.39 |
| a0 (dB) | 39.935 | 39.917 | 39.948 |
| whole circuit at 100 Hz (dB) | 39.934 | 39.916 | 39.966 |
| gain_error_db | 0.0001 | 0.0006 | 0.0188 |
| f_low model, circuit (Hz) | 0.0851, 0.0845 | 0.0707, 0.0699 | 0.742, 0.741 |
| f_high model, circuit (Hz) | 6340, 6705 | 5160, 5622 | 7696, 7912 |
| white (nV/rtHz), flicker at 1 Hz (nV/rtHz) | 53.4, 661 | 54.2, 671 | 53.9, 661 |
| noise 1 Hz to 1 kHz, model, circuit (uVrms) | 2.509, 2.513 | 2.533, 2.541 | 2.707, 2.708 |
| a3 (1/V^2), clip (V), knee | -0.00097, 1.337, 7.6 | -0.00137, 0.985, 40 | -0.00132, 1.831, 3.6 |
| 1% THD input (mVpp) | 26.35 | 20.53 | 31.29 |
| dr_db | 71.40 | 69.14 | 72.23 |

The model's f_high reads 4% to 8% low, because the OTA is taken as a single pole. The model's noise leaves out the electrode switches and the bias, which the whole-circuit .noise holds, and still reads within 0.3%. At ss_cold the knee reaches its upper bound of 40, a hard clip: the THD rises from -78.1 dB at 16 mVpp to -51.0 dB at 20 mVpp.

## 4. THD against amplitude

`make thd-sweep` runs the model bench at the three corners and then doc/thd.py, which sweeps each corner's model from 1 mVpp to its 1% point in ngspice transients and draws doc/thd.png. Model and transistors are given below at the three transistor amplitudes, from the same runs.

| input (mVpp) | tt model | tt transistors | ss_cold model | ss_cold transistors | ff_hot model | ff_hot transistors |
| --- | --- | --- | --- | --- | --- | --- |
| 10 | -84.5 | -84.5 | -81.5 | -81.5 | -81.5 | -81.5 |
| 16 | -76.1 | -76.0 | -73.3 | -78.1 | -70.9 | -71.0 |
| 20 | -68.2 | -68.2 | -51.0 | -51.0 | -63.0 | -63.0 |

The model figures at 10 and 20 mVpp equal the transistors' by construction. At 16 mVpp the tt and ff_hot models agree within 0.1 dB. At ss_cold the cubic from 10 mVpp reads 4.8 dB pessimistic at 16 mVpp, because the transistors' THD grows less than a cubic's between 10 and 16 mVpp, and no knee can lower it. The sweep's full table is printed by doc/thd.py, which also prints the model at the three transistor amplitudes.

## 5. Failures met

- ngspice's .noise does not filter an OSDI device's own noise through its ddt() states. A noise current into a node with a ddt() pole came out flat at every frequency, while an outside noise source through the same pole was filtered. The pseudo-resistor noise is therefore written as a 1/f^2 input source, which is exact for 8kTG across Cf referred to the input through Cin.
- The high-pass pole settles from the start of every transient with a time constant of up to 0.21 s (ff_hot), and its decay read as a ramp that held the model's THD at about -83 dB at 1 mVpp. The model bench removes the straight drift that the first and last periods differ by before the FFT (remove_drift in maplead.thd), for the model and the transistor runs alike. The THD rows keep the code without it.
- With knees up to 16 the ss_cold fit stopped at the bound and missed 16 mVpp by 5.5 dB. The bound is now 40.

## 6. Model fault

tests/faults/pseudo_lvt.patch draws the pseudo-resistor's back-to-back pairs as pfet_01v8_lvt. At tt the model's f_low moves from 0.085 Hz to 71.6 Hz and its dr_db from 71.4 dB to 56.3 dB, and the whole circuit's lower corner reaches 70.7 Hz at 70 C, so row lower_corner fails. These figures come from single runs of benches model and ac at tt on a patched copy. The model tracked the circuit through the fault, with gain_error_db 0.10 dB.

## 7. Bounds set by gmin

ngspice puts gmin (1e-12 S) across every junction, and below about 50 C that
is most of the pseudo-resistor conductance. The OTA deck therefore measures
the replica conductance once more at twice gmin, after every other analysis,
and the bench prints gmin_share, the part of the conductance that gmin adds,
taken as linear in gmin. Where it exceeds one half, f_low and the
pseudo-resistor noise term are bounds set by the simulator: the device's own
lower corner lies lower, and its noise term is smaller. The operating point
fails at a lower gmin at 27 C and 0 C ("Pseudo-resistor notes", section 3),
so no lower setting can replace the same-corner block run. The figures below
are from `signoff sim signoff/maplead.toml model` at the three corners on
commit 0e5780f (core extracted, other cells schematic).

| corner | g_pseudo (pS) | gmin_share | f_low (Hz) | reading |
| --- | --- | --- | --- | --- |
| tt | 0.300 | 0.81 | 0.095 | bound |
| ss_cold | 0.265 | 0.92 | 0.074 | bound |
| ff_hot | 4.11 | 0.06 | 1.48 | device |
