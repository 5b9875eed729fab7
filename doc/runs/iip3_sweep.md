# IIP3 against code at every signed-off corner

Written by tools/iip3_sweep.py (`make iip3-sweep`). Do not edit by hand.

We ran `make iip3-sweep` on commit 55a695f, starting at 2026-12-24 23:19 UTC. Every figure comes from the extracted layout of noolin_core, by the trim bench with a transistor two-tone at every code after its search (`signoff sim tools/recorded_runs.toml curve --corner CORNER`, which runs `tools/trim.py --curve`).

Each two-tone holds two -20 dBm tones at 7.2 and 7.3 GHz, and its IIP3 is the lower of the two third-order products' figures, referred to the available power of one tone. The model figure is the two-tone of the Verilog-A model with that code's parameters, which the search ranks the codes by. Code 0 turns M1b off. The figures at the code that the search picked are in bold. All figures are in dBm.

| code | tt two-tone | tt model | ss_hot two-tone | ss_hot model | ss_cold two-tone | ss_cold model | ff_cold two-tone | ff_cold model |
|---|---|---|---|---|---|---|---|---|
| 0 | 10.94 | 10.68 | 6.72 | 6.63 | 8.56 | 9.17 | 14.72 | 14.99 |
| 1 | 9.18 | 9.04 | 7.02 | 6.97 | 6.68 | 6.40 | 10.73 | 10.79 |
| 2 | 9.76 | 9.61 | 7.38 | 7.33 | 6.97 | 6.74 | 11.40 | 11.52 |
| 3 | 10.39 | 10.23 | 7.74 | 7.68 | 7.29 | 7.09 | 12.12 | 12.29 |
| 4 | 11.08 | 10.91 | 8.10 | 7.99 | 7.65 | 7.48 | 12.91 | 13.16 |
| 5 | 11.84 | 11.62 | 8.45 | 8.38 | 8.03 | 7.87 | 13.75 | 14.16 |
| 6 | 12.67 | 12.46 | 8.80 | 8.74 | 8.44 | 8.28 | 14.60 | 15.24 |
| 7 | 13.60 | 13.37 | 9.13 | 9.08 | 8.89 | 8.71 | 15.34 | 16.33 |
| 8 | 14.64 | 14.81 | 9.44 | 9.38 | 9.38 | 9.21 | **15.80** | **17.11** |
| 9 | **15.80** | **16.21** | 9.72 | 9.67 | 9.90 | 9.66 | 15.66 | 15.86 |
| 10 | 17.06 | 15.99 | 9.98 | 9.89 | 10.38 | 10.11 | 14.68 | 14.79 |
| 11 | 16.01 | 15.31 | 10.21 | 10.17 | 10.57 | 10.29 | 13.94 | 14.00 |
| 12 | 15.19 | 14.69 | 10.41 | 10.36 | 10.69 | 10.41 | 13.37 | 13.40 |
| 13 | 14.56 | 14.18 | 10.57 | 10.57 | **10.72** | **10.45** | 12.91 | 12.93 |
| 14 | 14.07 | 13.75 | 10.70 | 10.64 | 10.67 | 10.42 | 12.54 | 12.55 |
| 15 | 13.70 | 13.40 | **10.80** | **10.74** | 10.57 | 10.34 | 12.25 | 12.24 |
| picked by the search | 9 |  | 15 |  | 13 |  | 8 |  |
| highest two-tone at | 10 |  | 15 |  | 13 |  | 8 |  |
| two-tone given away by the pick (dB) | 1.26 |  | 0.00 |  | 0.00 |  | 0.00 |  |
