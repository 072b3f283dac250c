# Test mode from power-up

## 1. Sequence

Bench tester runs the production test as a tester applies it, on the whole
circuit with test_control simulated as the kit's transistor netlists. Every
pin is driven from the fixture, so the electrodes see 10 kOhm, the tester
tone 1 kOhm, the digital pins a kit buffer, the outputs 10 pF and the bus
20 pF and 1 GOhm. The normal gain is read at OUTP/OUTN with a 10 mVpp
differential electrode tone at 100 Hz. The part then enters test mode, and
the gain of a 100 mVpp differential tone on TSTP/TSTN is read at ATBP/ATBN.
Both tones give 1 Vpp differential at the output, so the two readings see
the same swing.

The pin sequence is listed below. Every pin edge takes 1 us.

| step | pins | time |
| --- | --- | --- |
| power-up | VDD ramped from 0 V | 0 to 0.1 ms |
| reset | RST_N low, restore switches closed | 0 to 2.5 ms |
| normal mode | RST_N high, electrode tone from 2.5 ms | 2.5 ms |
| normal gain window | two periods at OUTP/OUTN | 132.5 ms to 152.5 ms |
| test mode | TEST high | 152.5 ms |
| fast restore | FR high for 2.5 ms | 152.5 ms to 155.0 ms |
| bus connected | ATB_SEL = 01, test tone from 155.0 ms | 155.0 ms |
| bus window | two periods at ATBP/ATBN | 285.0 ms to 305.0 ms |

The bench prints delta_db, the bus gain less the normal gain, each from a
lock-in at 100 Hz over its two periods, and writes the bus waveform. The THD
code reads THD from its last two periods, which are the bus window.

## 2. Reading windows

Each window ends 150 ms after the restore switches are released (RST_N rising
for the normal reading, FR falling for the bus reading). Until the restore
ramp has taken the switch gate past VCM plus the output swing, the switches
conduct at the signal peaks and compress the output. The THD at the bus for
windows ending at several times after FR falls is listed below, from the same
sequence with each mode held for 0.3 s.

| two periods ending after FR | ss_cold | tt | ff_hot |
| --- | --- | --- | --- |
| 20 ms | -19.1 dB | -24.1 dB | -36.9 dB |
| 40 ms | -19.8 dB | -27.3 dB | -62.5 dB |
| 60 ms | -22.8 dB | -45.1 dB | -81.2 dB |
| 80 ms | -28.5 dB | -67.3 dB | -80.4 dB |
| 100 ms | -39.6 dB | -83.8 dB | -81.1 dB |
| 130 ms | -61.3 dB | -84.7 dB | -80.8 dB |
| 150 ms | -77.6 dB | -84.7 dB | -81.1 dB |
| 200 ms | -81.3 dB | -84.6 dB | -81.8 dB |

THD first meets -60 dB about 130 ms after FR at ss_cold, 80 ms at tt and 40
ms at ff_hot, and the normal output crosses within 10 ms of the same times
after RST_N rises. The windows end 20 ms past the ss_cold crossing, where THD
is about 4 dB short of its final value, and the whole sequence lasts 305 ms.

With the full 1 Vpp swing the gain is not back 20 ms after the release. At
ss_cold the bus gain reads 16.0 dB there and the normal gain 36.1 dB, and
both return to within 0.1 dB only after about 80 ms. The two readings
compress alike, because the compression sits at the output, so delta_db read
20 ms after each release is already -20.06 dB at ss_cold. The gain row alone
would therefore pass a sequence that reads too early, and the THD row sets
the windows.

## 3. Results

The figures below come from `signoff sim signoff/maplead.toml tester --corner
X --out build/sim/tester_X` at each corner, with ota, cmfb, bias and
cap_array from their extracted layouts and the other cells from their
schematics. Rows tester_gain (-20.3 dB to -19.7 dB) and tester_thd (at most
-60 dB) are met at every corner.

| corner | normal gain | bus gain | delta_db | bus THD | bus amplitude |
| --- | --- | --- | --- | --- | --- |
| ss_cold | 39.915 dB | 19.884 dB | -20.032 dB | -77.3 dB | 0.493 V |
| tt | 39.932 dB | 19.907 dB | -20.025 dB | -84.7 dB | 0.495 V |
| ff_hot | 39.962 dB | 19.942 dB | -20.020 dB | -82.0 dB | 0.497 V |

The CPU time of each run is listed below. Extraction of the four drawn cells
takes about 5 s of it.

| corner | ngspice | whole run |
| --- | --- | --- |
| ss_cold | 144 s | 149 s |
| tt | 153 s | 158 s |
| ff_hot | 148 s | 153 s |

No row failed on the way. The runs that held each mode for 0.3 s took 278 s
at ss_cold and 310 s at tt.
