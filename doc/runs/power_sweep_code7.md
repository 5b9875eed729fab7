# Output levels against input power at tt

Written by tools/power_sweep.py (`python3 tools/power_sweep.py --code 7 --out build/power_sweep_code7 --report doc/runs/power_sweep_code7.md --workers 2`). Do not edit by hand.

We ran `python3 tools/power_sweep.py --code 7 --out build/power_sweep_code7 --report doc/runs/power_sweep_code7.md --workers 2` on commit 821cce9, starting at 2026-12-24 17:56 UTC. Every figure comes from the extracted layout of noolin_core at tt, by `signoff sim tools/recorded_runs.toml power_sweep --corner tt --at code=N --at tones=T`.

Each input power is the available power of one tone from a 50-ohm source. Each output level is the power that the line in v(out) would deliver into 50 ohm, with the mixer load in place, so output level less input power is the gain of the small-signal benches. The two tones lie at 7.2 and 7.3 GHz and are read over exactly 10 ns after 2 ns of settling. The fundamental is the weaker tone and the third-order product the stronger of the products at 7.1 and 7.4 GHz. IIP3 is the lower of the two sides' figures, as in the trim bench. The single tone lies at 7.25 GHz and is read over 8 ns after 2 ns. The trimmed code of this run is 7, where the default code is 10, and code 0 turns M1b off.

## Two tones

| input (dBm) | code 7 fundamental (dBm) | code 7 third-order (dBm) | code 7 IIP3 (dBm) | code 0 fundamental (dBm) | code 0 third-order (dBm) | code 0 IIP3 (dBm) |
|---|---|---|---|---|---|---|
| -35 | -17.22 | -120.39 | 16.65 | -16.30 | -111.02 | 12.44 |
| -20 | -2.23 | -69.31 | 13.61 | -1.32 | -63.04 | 10.94 |
| -15 | 2.73 | -44.62 | 8.74 | 3.61 | -40.52 | 7.14 |
| -10 | 7.23 | -21.57 | 4.45 | 8.01 | -18.25 | 3.19 |
| -5 | 10.55 | -8.80 | 4.70 | 10.98 | -6.38 | 3.70 |

## Code 7 against code 0

| input (dBm) | IIP3 of code 7 less that of code 0 (dB) |
|---|---|
| -35 | 4.21 |
| -20 | 2.67 |
| -15 | 1.60 |
| -10 | 1.26 |
| -5 | 1.00 |

## One tone at code 7

| input (dBm) | output (dBm) | gain (dB) |
|---|---|---|
| -35 | -17.16 | 17.84 |
| -15 | 2.84 | 17.84 |
| -9 | 8.75 | 17.75 |
| -6 | 11.46 | 17.46 |
| -4 | 12.99 | 16.99 |
| -2 | 14.27 | 16.27 |
| 0 | 15.39 | 15.39 |

| figure | value |
|---|---|
| small-signal gain, at the lowest input | 17.84 dB |
| input-referred 1-dB compression point | -3.58 dBm |
| output level there | 13.26 dBm |

The compression point is interpolated linearly in input power between the two readings around it.
