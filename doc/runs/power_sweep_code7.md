# Output levels against input power at tt

Written by tools/power_sweep.py (`python3 tools/power_sweep.py --code 7 --out build/power_sweep_code7 --report doc/runs/power_sweep_code7.md --workers 2`). Do not edit by hand.

We ran `python3 tools/power_sweep.py --code 7 --out build/power_sweep_code7 --report doc/runs/power_sweep_code7.md --workers 2` on the working tree of commit de30c9f, which differed from it in doc/plots/iip3_band.png, doc/runs/iip3_band.md, doc/runs/power_sweep.md, starting at 2026-12-25 16:16 UTC. Every figure comes from the extracted layout of noolin_core at tt, by `signoff sim tools/recorded_runs.toml power_sweep --corner tt --at code=N --at tones=T`.

Each input power is the available power of one tone from a 50-ohm source. Each output level is the power that the line in v(out) would deliver into 50 ohm, with the mixer load in place, so output level less input power is the gain of the small-signal benches. The two tones lie at 7.2 and 7.3 GHz and are read over exactly 10 ns after 2 ns of settling. The fundamental is the weaker tone and the third-order product the stronger of the products at 7.1 and 7.4 GHz. IIP3 is the lower of the two sides' figures, as in the trim bench. The single tone lies at 7.25 GHz and is read over 8 ns after 2 ns. The trimmed code of this run is 7, where the default code is 10, and code 0 turns M1b off.

## Two tones

| input (dBm) | code 7 fundamental (dBm) | code 7 third-order (dBm) | code 7 IIP3 (dBm) | code 0 fundamental (dBm) | code 0 third-order (dBm) | code 0 IIP3 (dBm) |
|---|---|---|---|---|---|---|
| -35 | -17.20 | -119.83 | 16.38 | -16.27 | -110.98 | 12.43 |
| -20 | -2.20 | -69.09 | 13.51 | -1.29 | -62.87 | 10.87 |
| -15 | 2.75 | -44.39 | 8.63 | 3.64 | -40.29 | 7.04 |
| -10 | 7.25 | -21.43 | 4.39 | 8.03 | -18.08 | 3.12 |
| -5 | 10.56 | -8.72 | 4.66 | 10.99 | -6.30 | 3.67 |

## Code 7 against code 0

| input (dBm) | IIP3 of code 7 less that of code 0 (dB) |
|---|---|
| -35 | 3.95 |
| -20 | 2.64 |
| -15 | 1.59 |
| -10 | 1.27 |
| -5 | 1.00 |

## One tone at code 7

| input (dBm) | output (dBm) | gain (dB) |
|---|---|---|
| -35 | -17.13 | 17.87 |
| -15 | 2.86 | 17.86 |
| -9 | 8.78 | 17.78 |
| -6 | 11.48 | 17.48 |
| -4 | 13.01 | 17.01 |
| -2 | 14.29 | 16.29 |
| 0 | 15.39 | 15.39 |

| figure | value |
|---|---|
| small-signal gain, at the lowest input | 17.87 dB |
| input-referred 1-dB compression point | -3.61 dBm |
| output level there | 13.25 dBm |

The compression point is interpolated linearly in input power between the two readings around it.
