# Mismatch at the typical corner

## 1. Runs

`make mismatch` runs 300 fixed seeds at tt (1.8 V, 27 C) of two benches,
outside CI. Bench cmrr gives the 50 Hz rejection of the electrode common mode
on the schematic, as the specification names it. Bench offset is an operating
point with both electrodes tied together, and gives the DC output offset and
the output common mode. Every sample of a run draws its own mismatch of every
device, and the seeds are those of signoff, so a rerun gives the same figures.

## 2. Results

The cmrr run is `signoff sim signoff/maplead.toml cmrr --corner tt --samples
300 --schematic`, on the schematic after the trim reference moved into ota and
the drawn cells lost their wire loads. The offset run is `signoff sim
signoff/maplead.toml offset --corner tt --samples 300` with the core extracted
(ota, cmfb, bias and cap_array from their layouts, the other cells from their
schematics), as `make mismatch` runs it.

| figure | worst | mean | sigma | failures |
| --- | --- | --- | --- | --- |
| cmrr at 50 Hz | 84.1 dB (sample 99) | 99.1 dB | 9.3 dB | none below 60 dB |
| DC output offset | -2.09 mV and +2.62 mV | +0.02 mV | 0.97 mV | no limit |
| output common mode | 0.656 V and 0.782 V | 0.721 V | 21 mV | none outside 0.55 V to 0.9 V |
| VCM | 0.662 V and 0.769 V | 0.716 V | 16 mV | no limit |

An earlier offset run of the same 300 seeds on the schematic, before the core
was drawn, gave 0.94 mV rms of offset and 21 mV rms of output common mode, so
the layout adds nothing that the mismatch would show.

The worst CMRR of 300 seeds lies 24 dB above the specification's 60 dB, and
the 30-seed run of CI (worst 81.8 dB in the first cut) samples the same
spread. The output offset is about 1 mV rms, small against the 0.25 V swing of
each output at 10 mVpp. The output common mode follows VCM with 15 mV rms of
its own spread, from the DDA pairs and the trim mirror.
