# Mismatch run at ss_cold

Written by tools/mismatch_corner.py (`make mismatch-ss-cold`). Do not edit by hand.

We ran `make mismatch-ss-cold` on commit e25eb02, starting at 2026-12-24 15:18 UTC, with its runs in /tmp/runs/window/mismatch_ss_cold. Each sample is one run of the mismatch bench by `signoff sim tools/recorded_runs.toml mismatch --corner ss_cold`, with signoff's fixed seeds 1 to 30, as row iip3_mismatch runs it at tt. The search characterises the extracted layout of noolin_core, and every IIP3 is the Verilog-A model's two-tone with that sample's coefficients. The default code is 7.

| sample | picked code | IIP3 after trim (dBm) | IIP3 at the default code (dBm) |
|---|---|---|---|
| 1 | 12 | 11.09 | 9.80 |
| 2 | 15 | 10.35 | 8.28 |
| 3 | 12 | 10.25 | 9.32 |
| 4 | 12 | 10.85 | 9.40 |
| 5 | 10 | 10.61 | 10.04 |
| 6 | 13 | 11.38 | 8.40 |
| 7 | 15 | 11.09 | 8.20 |
| 8 | 14 | 9.24 | 8.14 |
| 9 | 15 | 10.51 | 8.66 |
| 10 | 13 | 10.47 | 8.47 |
| 11 | 13 | 10.50 | 8.98 |
| 12 | 15 | 10.64 | 8.16 |
| 13 | 9 | 10.66 | 10.24 |
| 14 | 13 | 11.44 | 8.76 |
| 15 | 12 | 11.48 | 10.00 |
| 16 | 14 | 11.36 | 8.90 |
| 17 | 15 | 10.69 | 8.65 |
| 18 | 12 | 10.79 | 9.61 |
| 19 | 12 | 11.35 | 9.25 |
| 20 | 12 | 10.93 | 9.45 |
| 21 | 15 | 11.18 | 7.11 |
| 22 | 13 | 10.51 | 9.11 |
| 23 | 15 | 10.74 | 7.94 |
| 24 | 13 | 10.40 | 9.35 |
| 25 | 11 | 10.96 | 10.20 |
| 26 | 11 | 10.94 | 10.19 |
| 27 | 15 | 10.93 | 7.62 |
| 28 | 15 | 11.33 | 7.50 |
| 29 | 15 | 11.99 | 8.47 |
| 30 | 11 | 10.21 | 9.27 |

| figure | value | sample |
|---|---|---|
| lowest IIP3 after trim | 9.24 dBm | 8 |
| lowest IIP3 at the default code 7 | 7.11 dBm | 21 |
| picked codes | 9 to 15, mean 13.07, sigma 1.72 | |

- 18 of 30 picks lie outside codes 2 to 12 (samples 2, 6, 7, 8, 9, 10, 11, 12, 14, 16, 17, 21, 22, 23, 24, 27, 28, 29).
