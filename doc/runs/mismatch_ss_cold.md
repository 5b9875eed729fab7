# Mismatch run at ss_cold

Written by tools/mismatch_corner.py (`python3 tools/mismatch_corner.py --out build/mismatch_ss_cold --report doc/runs/mismatch_ss_cold.md --cores 4`). Do not edit by hand.

We ran `python3 tools/mismatch_corner.py --out build/mismatch_ss_cold --report doc/runs/mismatch_ss_cold.md --cores 4` on commit 24b7609, starting at 2026-12-24 17:40 UTC, with its runs in build/mismatch_ss_cold. We read those runs again with `python3 tools/mismatch_corner.py --read-only`. Each sample is one run of the mismatch bench by `signoff sim tools/recorded_runs.toml mismatch --corner ss_cold`, with signoff's fixed seeds 1 to 30, as row iip3_mismatch runs it at tt. The search characterises the extracted layout of noolin_core, and every IIP3 is the Verilog-A model's two-tone with that sample's coefficients. The default code is 10.

| sample | picked code | IIP3 after trim (dBm) | IIP3 at the default code (dBm) |
|---|---|---|---|
| 1 | 14 | 10.33 | 9.81 |
| 2 | 11 | 10.93 | 10.65 |
| 3 | 14 | 9.71 | 9.12 |
| 4 | 15 | 10.55 | 9.04 |
| 5 | 15 | 11.28 | 9.08 |
| 6 | 13 | 10.73 | 10.51 |
| 7 | 12 | 10.78 | 9.74 |
| 8 | 13 | 10.38 | 10.06 |
| 9 | 14 | 10.51 | 9.88 |
| 10 | 15 | 11.08 | 9.02 |
| 11 | 13 | 10.95 | 9.78 |
| 12 | 14 | 10.64 | 10.01 |
| 13 | 15 | 10.37 | 9.04 |
| 14 | 10 | 11.07 | 11.07 |
| 15 | 15 | 10.38 | 8.90 |
| 16 | 14 | 10.47 | 9.88 |
| 17 | 15 | 10.35 | 8.55 |
| 18 | 14 | 10.22 | 9.82 |
| 19 | 15 | 10.25 | 9.32 |
| 20 | 13 | 10.44 | 10.15 |
| 21 | 14 | 10.10 | 9.69 |
| 22 | 15 | 10.36 | 9.26 |
| 23 | 14 | 10.49 | 9.75 |
| 24 | 12 | 10.34 | 10.12 |
| 25 | 12 | 10.26 | 10.07 |
| 26 | 14 | 10.96 | 9.96 |
| 27 | 15 | 10.87 | 8.75 |
| 28 | 15 | 10.80 | 8.45 |
| 29 | 13 | 10.33 | 10.11 |
| 30 | 13 | 10.23 | 9.85 |

| figure | value | sample |
|---|---|---|
| lowest IIP3 after trim | 9.71 dBm | 3 |
| lowest IIP3 at the default code 10 | 8.45 dBm | 28 |
| picked codes | 10 to 15, mean 13.70, sigma 1.32 | |

- 25 of 30 picks lie outside codes 2 to 12 (samples 1, 3, 4, 5, 6, 8, 9, 10, 11, 12, 13, 15, 16, 17, 18, 19, 20, 21, 22, 23, 26, 27, 28, 29, 30).
