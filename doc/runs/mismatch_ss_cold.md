# Mismatch run at ss_cold

Written by tools/mismatch_corner.py (`python3 tools/mismatch_corner.py --out build/mismatch_ss_cold --report doc/runs/mismatch_ss_cold.md --cores 3`). Do not edit by hand.

We ran `python3 tools/mismatch_corner.py --out build/mismatch_ss_cold --report doc/runs/mismatch_ss_cold.md --cores 3` on the working tree of commit de30c9f, which differed from it in doc/runs/crossings.md, starting at 2026-12-25 15:13 UTC, with its runs in build/mismatch_ss_cold. Each sample is one run of the mismatch bench by `signoff sim tools/recorded_runs.toml mismatch --corner ss_cold`, with signoff's fixed seeds 1 to 30, as row iip3_mismatch runs it at tt. The search characterises the extracted layout of noolin_core, and every IIP3 is the Verilog-A model's two-tone with that sample's coefficients. The default code is 10.

| sample | picked code | IIP3 after trim (dBm) | IIP3 at the default code (dBm) |
|---|---|---|---|
| 1 | 13 | 10.04 | 9.80 |
| 2 | 14 | 9.73 | 9.33 |
| 3 | 15 | 10.22 | 9.18 |
| 4 | 15 | 10.20 | 8.95 |
| 5 | 13 | 9.74 | 9.50 |
| 6 | 12 | 10.89 | 10.57 |
| 7 | 15 | 10.18 | 9.17 |
| 8 | 12 | 9.94 | 9.88 |
| 9 | 12 | 10.56 | 10.10 |
| 10 | 13 | 10.62 | 10.18 |
| 11 | 14 | 10.90 | 9.97 |
| 12 | 13 | 10.21 | 9.85 |
| 13 | 11 | 9.65 | 9.59 |
| 14 | 15 | 9.75 | 7.68 |
| 15 | 15 | 9.86 | 9.35 |
| 16 | 15 | 10.48 | 8.05 |
| 17 | 14 | 9.95 | 9.46 |
| 18 | 13 | 10.15 | 9.95 |
| 19 | 11 | 9.87 | 9.84 |
| 20 | 9 | 10.20 | 10.15 |
| 21 | 15 | 9.74 | 9.17 |
| 22 | 9 | 10.50 | 10.34 |
| 23 | 14 | 10.13 | 9.74 |
| 24 | 15 | 10.64 | 9.15 |
| 25 | 11 | 10.29 | 10.08 |
| 26 | 15 | 10.12 | 9.32 |
| 27 | 11 | 10.82 | 10.71 |
| 28 | 12 | 10.32 | 9.42 |
| 29 | 15 | 9.90 | 8.67 |
| 30 | 14 | 9.77 | 9.31 |

| figure | value | sample |
|---|---|---|
| lowest IIP3 after trim | 9.65 dBm | 13 |
| lowest IIP3 at the default code 10 | 7.68 dBm | 14 |
| picked codes | 9 to 15, mean 13.17, sigma 1.82 | |

- 20 of 30 picks lie outside codes 2 to 12 (samples 1, 2, 3, 4, 5, 7, 10, 11, 12, 14, 15, 16, 17, 18, 21, 23, 24, 26, 29, 30).
