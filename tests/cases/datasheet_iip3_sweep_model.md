# IIP3 against code at every signed-off corner

Written by tools/iip3_sweep.py (`python3 tools/iip3_sweep.py --read-only`). Do not edit by hand.

We read the runs that `make iip3-sweep` had left in build/sweep again with `python3 tools/iip3_sweep.py --read-only` on the working tree of commit 8009ccd, which differed from it in tools/iip3_sweep.py, tools/recorded_runs.toml, at 2026-12-24 06:45 UTC. Every figure comes from the extracted layout of noolin_core, by the trim bench with a transistor two-tone at every code after its search (`signoff sim tools/recorded_runs.toml curve --corner CORNER`, which runs `tools/trim.py --curve`).

Each two-tone holds two -20 dBm tones at 7.2 and 7.3 GHz, and its IIP3 is the lower of the two third-order products' figures, referred to the available power of one tone. The model figure is the two-tone of the Verilog-A model with that code's parameters, which the search ranks the codes by. Code 0 turns M1b off. The figures at the code that the search picked are in bold. All figures are in dBm.

| code | tt two-tone | tt model | ss_hot two-tone | ss_hot model | ss_cold two-tone | ss_cold model | ff_cold two-tone | ff_cold model |
|---|---|---|---|---|---|---|---|---|
| 0 | 10.22 | 10.31 | 6.62 | 6.75 | 7.54 | 9.12 | 12.69 | 13.33 |
| 1 | 9.13 | 9.88 | 7.38 | 7.96 | 6.10 | 6.27 | 10.44 | 11.27 |
| 2 | 9.81 | 10.68 | 7.84 | 8.44 | 6.42 | 6.61 | 11.20 | 12.10 |
| 3 | 10.56 | 11.59 | 8.30 | 8.97 | 6.77 | 7.00 | 12.04 | 13.01 |
| 4 | 11.41 | 12.64 | 8.77 | 9.50 | 7.15 | 7.43 | 13.00 | 13.95 |
| 5 | 12.37 | 13.88 | 9.24 | 10.03 | 7.57 | 7.86 | 14.09 | 14.80 |
| 6 | 13.50 | 15.39 | 9.70 | 10.58 | 8.01 | 8.36 | 15.31 | 15.35 |
| 7 | **14.85** | **15.41** | 10.14 | 11.09 | 8.50 | 8.89 | **16.53** | **15.40** |
| 8 | 15.06 | 14.73 | 10.55 | 11.60 | 8.84 | 9.45 | 16.69 | 15.02 |
| 9 | 14.57 | 14.04 | 10.93 | 12.02 | 9.13 | 10.01 | 15.21 | 14.07 |
| 10 | 13.99 | 13.44 | **11.26** | **12.28** | 9.37 | 10.41 | 14.20 | 13.29 |
| 11 | 13.44 | 12.94 | 11.53 | 12.09 | 9.54 | 10.70 | 13.45 | 12.75 |
| 12 | 12.97 | 12.54 | 11.69 | 12.04 | 9.64 | 10.88 | 12.88 | 12.34 |
| 13 | 12.59 | 12.23 | 11.64 | 11.84 | 9.67 | 10.80 | 12.43 | 12.00 |
| 14 | 12.27 | 11.99 | 11.57 | 11.77 | **9.64** | **10.90** | 12.07 | 11.73 |
| 15 | 12.01 | 11.80 | 11.48 | 11.70 | 9.55 | 10.85 | 11.78 | 11.53 |
| picked by the search | 7 |  | 10 |  | 14 |  | 7 |  |
| highest two-tone at | 8 |  | 12 |  | 13 |  | 8 |  |
| two-tone given away by the pick (dB) | 0.21 |  | 0.43 |  | 0.03 |  | 0.16 |  |
