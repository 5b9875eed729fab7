# Output levels against input power at tt

Written by tools/power_sweep.py (`python3 tools/power_sweep.py --out build/datasheetwork/power_sweep --report doc/runs/power_sweep.md --workers 2`). Do not edit by hand.

We ran `python3 tools/power_sweep.py --out build/datasheetwork/power_sweep --report doc/runs/power_sweep.md --workers 2` on the working tree of commit 9919f6e, which differed from it in doc/design_review.rst, tools/recorded_runs.toml, starting at 2026-12-24 06:25 UTC. Every figure comes from the extracted layout of noolin_core at tt, by `signoff sim tools/recorded_runs.toml power_sweep --corner tt --at code=N --at tones=T`.

Each input power is the available power of one tone from a 50-ohm source. Each output level is the power that the line in v(out) would deliver into 50 ohm, with the mixer load in place, so output level less input power is the gain of the small-signal benches. The two tones lie at 7.2 and 7.3 GHz and are read over exactly 10 ns after 2 ns of settling. The fundamental is the weaker tone and the third-order product the stronger of the products at 7.1 and 7.4 GHz. IIP3 is the lower of the two sides' figures, as in the trim bench. The single tone lies at 7.25 GHz and is read over 8 ns after 2 ns. The default code is 7, and code 0 turns M1b off.

## Two tones

| input (dBm) | code 7 fundamental (dBm) | code 7 third-order (dBm) | code 7 IIP3 (dBm) | code 0 fundamental (dBm) | code 0 third-order (dBm) | code 0 IIP3 (dBm) |
|---|---|---|---|---|---|---|
| -35 | -17.35 | -117.82 | 15.24 | -16.14 | -109.90 | 11.91 |
| -20 | -2.35 | -72.01 | 14.85 | -1.16 | -61.54 | 10.22 |
| -15 | 2.60 | -45.57 | 9.10 | 3.75 | -39.40 | 6.60 |
| -10 | 7.06 | -21.59 | 4.33 | 7.99 | -17.30 | 2.65 |
| -5 | 10.24 | -9.21 | 4.72 | 10.75 | -6.51 | 3.63 |

## Code 7 against code 0

| input (dBm) | IIP3 of code 7 less that of code 0 (dB) |
|---|---|
| -35 | 3.32 |
| -20 | 4.63 |
| -15 | 2.50 |
| -10 | 1.68 |
| -5 | 1.09 |

## One tone at code 7

| input (dBm) | output (dBm) | gain (dB) |
|---|---|---|
| -35 | -17.33 | 17.67 |
| -15 | 2.67 | 17.67 |
| -9 | 8.58 | 17.58 |
| -6 | 11.26 | 17.26 |
| -4 | 12.74 | 16.74 |
| -2 | 13.96 | 15.96 |
| 0 | 15.05 | 15.05 |

| figure | value |
|---|---|
| small-signal gain, at the lowest input | 17.67 dB |
| input-referred 1-dB compression point | -3.83 dBm |
| output level there | 12.84 dBm |

The compression point is interpolated linearly in input power between the two readings around it.
