# IIP3 against code at every signed-off corner

Written by tools/iip3_sweep.py (`make iip3-sweep`). Do not edit by hand.

We ran `make iip3-sweep` on commit 2282f03, starting at 2026-12-24 17:02 UTC. Every figure comes from the extracted layout of noolin_core, by the trim bench with a transistor two-tone at every code after its search (`signoff sim tools/recorded_runs.toml curve --corner CORNER`, which runs `tools/trim.py --curve`).

Each two-tone holds two -20 dBm tones at 7.2 and 7.3 GHz, and its IIP3 is the lower of the two third-order products' figures, referred to the available power of one tone. The model figure is the two-tone of the Verilog-A model with that code's parameters, which the search ranks the codes by. Code 0 turns M1b off. The figures at the code that the search picked are in bold. All figures are in dBm.

| code | tt two-tone | tt model | ss_hot two-tone | ss_hot model | ss_cold two-tone | ss_cold model | ff_cold two-tone | ff_cold model |
|---|---|---|---|---|---|---|---|---|
| 0 | 10.94 | 10.68 | 6.73 | 6.63 | 8.56 | 9.17 | 14.72 | 15.01 |
| 1 | 9.18 | 9.04 | 7.02 | 6.98 | 6.68 | 6.40 | 10.74 | 10.80 |
| 2 | 9.76 | 9.61 | 7.38 | 7.33 | 6.97 | 6.74 | 11.40 | 11.52 |
| 3 | 10.39 | 10.24 | 7.74 | 7.68 | 7.30 | 7.09 | 12.13 | 12.29 |
| 4 | 11.08 | 10.90 | 8.10 | 7.99 | 7.65 | 7.48 | 12.91 | 13.17 |
| 5 | 11.84 | 11.63 | 8.45 | 8.38 | 8.03 | 7.87 | 13.75 | 14.16 |
| 6 | 12.68 | 12.46 | 8.80 | 8.74 | 8.45 | 8.28 | 14.60 | 15.25 |
| 7 | 13.61 | 13.37 | 9.13 | 9.08 | 8.89 | 8.71 | 15.34 | 16.34 |
| 8 | 14.65 | 14.81 | 9.44 | 9.39 | 9.38 | 9.21 | **15.80** | **17.11** |
| 9 | **15.81** | **16.22** | 9.73 | 9.68 | 9.91 | 9.66 | 15.65 | 15.86 |
| 10 | 17.05 | 15.99 | 9.99 | 9.89 | 10.38 | 10.11 | 14.68 | 14.78 |
| 11 | 16.00 | 15.31 | 10.22 | 10.17 | 10.57 | 10.30 | 13.94 | 14.00 |
| 12 | 15.18 | 14.69 | 10.41 | 10.37 | 10.69 | 10.41 | 13.36 | 13.39 |
| 13 | 14.55 | 14.17 | 10.58 | 10.57 | **10.72** | **10.45** | 12.91 | 12.93 |
| 14 | 14.07 | 13.75 | 10.71 | 10.64 | 10.67 | 10.42 | 12.54 | 12.55 |
| 15 | 13.69 | 13.39 | **10.81** | **10.75** | 10.57 | 10.35 | 12.25 | 12.24 |
| picked by the search | 9 |  | 15 |  | 13 |  | 8 |  |
| highest two-tone at | 10 |  | 15 |  | 13 |  | 8 |  |
| two-tone given away by the pick (dB) | 1.24 |  | 0.00 |  | 0.00 |  | 0.00 |  |
