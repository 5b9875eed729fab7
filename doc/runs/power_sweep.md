# Output levels against input power at tt

Written by tools/power_sweep.py (`make power-sweep`). Do not edit by hand.

We ran `make power-sweep` on the working tree of commit de30c9f, which differed from it in doc/plots/iip3_band.png, doc/runs/iip3_band.md, starting at 2026-12-25 15:46 UTC. Every figure comes from the extracted layout of noolin_core at tt, by `signoff sim tools/recorded_runs.toml power_sweep --corner tt --at code=N --at tones=T`.

Each input power is the available power of one tone from a 50-ohm source. Each output level is the power that the line in v(out) would deliver into 50 ohm, with the mixer load in place, so output level less input power is the gain of the small-signal benches. The two tones lie at 7.2 and 7.3 GHz and are read over exactly 10 ns after 2 ns of settling. The fundamental is the weaker tone and the third-order product the stronger of the products at 7.1 and 7.4 GHz. IIP3 is the lower of the two sides' figures, as in the trim bench. The single tone lies at 7.25 GHz and is read over 8 ns after 2 ns. The default code is 10, and code 0 turns M1b off.

## Two tones

| input (dBm) | code 10 fundamental (dBm) | code 10 third-order (dBm) | code 10 IIP3 (dBm) | code 0 fundamental (dBm) | code 0 third-order (dBm) | code 0 IIP3 (dBm) |
|---|---|---|---|---|---|---|
| -35 | -17.31 | -114.90 | 13.80 | -16.27 | -110.98 | 12.43 |
| -20 | -2.31 | -75.59 | 16.64 | -1.29 | -62.87 | 10.87 |
| -15 | 2.65 | -46.48 | 9.63 | 3.64 | -40.29 | 7.04 |
| -10 | 7.19 | -22.03 | 4.66 | 8.03 | -18.08 | 3.12 |
| -5 | 10.53 | -8.94 | 4.76 | 10.99 | -6.30 | 3.67 |

## Code 10 against code 0

| input (dBm) | IIP3 of code 10 less that of code 0 (dB) |
|---|---|
| -35 | 1.37 |
| -20 | 5.77 |
| -15 | 2.59 |
| -10 | 1.54 |
| -5 | 1.10 |

## One tone at code 10

| input (dBm) | output (dBm) | gain (dB) |
|---|---|---|
| -35 | -17.25 | 17.75 |
| -15 | 2.75 | 17.75 |
| -9 | 8.69 | 17.69 |
| -6 | 11.41 | 17.41 |
| -4 | 12.96 | 16.96 |
| -2 | 14.25 | 16.25 |
| 0 | 15.37 | 15.37 |

| figure | value |
|---|---|
| small-signal gain, at the lowest input | 17.75 dB |
| input-referred 1-dB compression point | -3.42 dBm |
| output level there | 13.33 dBm |

The compression point is interpolated linearly in input power between the two readings around it.
