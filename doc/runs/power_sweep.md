# Output levels against input power at tt

Written by tools/power_sweep.py (`make power-sweep`). Do not edit by hand.

We ran `make power-sweep` on commit 3072002, starting at 2026-12-24 17:22 UTC. Every figure comes from the extracted layout of noolin_core at tt, by `signoff sim tools/recorded_runs.toml power_sweep --corner tt --at code=N --at tones=T`.

Each input power is the available power of one tone from a 50-ohm source. Each output level is the power that the line in v(out) would deliver into 50 ohm, with the mixer load in place, so output level less input power is the gain of the small-signal benches. The two tones lie at 7.2 and 7.3 GHz and are read over exactly 10 ns after 2 ns of settling. The fundamental is the weaker tone and the third-order product the stronger of the products at 7.1 and 7.4 GHz. IIP3 is the lower of the two sides' figures, as in the trim bench. The single tone lies at 7.25 GHz and is read over 8 ns after 2 ns. The default code is 10, and code 0 turns M1b off.

## Two tones

| input (dBm) | code 10 fundamental (dBm) | code 10 third-order (dBm) | code 10 IIP3 (dBm) | code 0 fundamental (dBm) | code 0 third-order (dBm) | code 0 IIP3 (dBm) |
|---|---|---|---|---|---|---|
| -35 | -17.34 | -114.89 | 13.78 | -16.30 | -111.02 | 12.44 |
| -20 | -2.33 | -76.41 | 17.05 | -1.32 | -63.04 | 10.94 |
| -15 | 2.63 | -46.75 | 9.75 | 3.61 | -40.52 | 7.14 |
| -10 | 7.17 | -22.18 | 4.73 | 8.01 | -18.25 | 3.19 |
| -5 | 10.52 | -9.03 | 4.80 | 10.98 | -6.38 | 3.70 |

## Code 10 against code 0

| input (dBm) | IIP3 of code 10 less that of code 0 (dB) |
|---|---|
| -35 | 1.34 |
| -20 | 6.11 |
| -15 | 2.61 |
| -10 | 1.53 |
| -5 | 1.09 |

## One tone at code 10

| input (dBm) | output (dBm) | gain (dB) |
|---|---|---|
| -35 | -17.27 | 17.73 |
| -15 | 2.73 | 17.73 |
| -9 | 8.66 | 17.66 |
| -6 | 11.39 | 17.39 |
| -4 | 12.94 | 16.94 |
| -2 | 14.24 | 16.24 |
| 0 | 15.37 | 15.37 |

| figure | value |
|---|---|
| small-signal gain, at the lowest input | 17.73 dB |
| input-referred 1-dB compression point | -3.39 dBm |
| output level there | 13.34 dBm |

The compression point is interpolated linearly in input power between the two readings around it.
