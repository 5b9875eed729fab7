# IIP3 against code at every signed-off corner

Written by tools/iip3_sweep.py (`make iip3-sweep`). Do not edit by hand.

We ran `make iip3-sweep` on commit de30c9f, starting at 2026-12-25 15:34 UTC. Every figure comes from the extracted layout of noolin_core, by the trim bench with a transistor two-tone at every code after its search (`signoff sim tools/recorded_runs.toml curve --corner CORNER`, which runs `tools/trim.py --curve`).

Each two-tone holds two -20 dBm tones at 7.2 and 7.3 GHz, and its IIP3 is the lower of the two third-order products' figures, referred to the available power of one tone. The model figure is the two-tone of the Verilog-A model with that code's parameters, which the search ranks the codes by. Code 0 turns M1b off. The figures at the code that the search picked are in bold. All figures are in dBm.

| code | tt two-tone | tt model | ss_hot two-tone | ss_hot model | ss_cold two-tone | ss_cold model | ff_cold two-tone | ff_cold model |
|---|---|---|---|---|---|---|---|---|
| 0 | 10.87 | 10.59 | 6.65 | 6.56 | 8.37 | 8.92 | 14.36 | 14.85 |
| 1 | 9.12 | 8.99 | 6.95 | 6.89 | 6.61 | 6.40 | 10.70 | 10.72 |
| 2 | 9.69 | 9.56 | 7.30 | 7.24 | 6.90 | 6.63 | 11.36 | 11.41 |
| 3 | 10.32 | 10.20 | 7.66 | 7.59 | 7.22 | 6.99 | 12.09 | 12.19 |
| 4 | 11.01 | 10.89 | 8.02 | 7.89 | 7.57 | 7.35 | 12.88 | 13.04 |
| 5 | 11.76 | 11.63 | 8.37 | 8.22 | 7.95 | 7.78 | 13.72 | 14.01 |
| 6 | 12.59 | 12.43 | 8.71 | 8.61 | 8.36 | 8.17 | 14.58 | 15.12 |
| 7 | 13.51 | 13.36 | 9.04 | 8.96 | 8.80 | 8.60 | 15.34 | 16.28 |
| 8 | 14.53 | 14.79 | 9.34 | 9.26 | 9.28 | 9.06 | **15.81** | **17.20** |
| 9 | **15.68** | **16.15** | 9.63 | 9.54 | 9.80 | 9.55 | 15.63 | 15.83 |
| 10 | 16.64 | 15.65 | 9.88 | 9.80 | 10.11 | 9.83 | 14.63 | 14.76 |
| 11 | 15.71 | 15.01 | 10.11 | 9.98 | 10.28 | 10.00 | 13.88 | 13.97 |
| 12 | 14.96 | 14.44 | 10.31 | 10.24 | 10.38 | 10.11 | 13.30 | 13.36 |
| 13 | 14.36 | 13.96 | 10.47 | 10.38 | **10.42** | **10.16** | 12.84 | 12.88 |
| 14 | 13.90 | 13.55 | 10.60 | 10.53 | 10.38 | 10.14 | 12.47 | 12.50 |
| 15 | 13.53 | 13.22 | **10.70** | **10.57** | 10.29 | 10.07 | 12.17 | 12.19 |
| picked by the search | 9 |  | 15 |  | 13 |  | 8 |  |
| highest two-tone at | 10 |  | 15 |  | 13 |  | 8 |  |
| two-tone given away by the pick (dB) | 0.96 |  | 0.00 |  | 0.00 |  | 0.00 |  |
