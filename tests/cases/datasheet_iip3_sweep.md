# IIP3 against code at every signed-off corner

Written by tools/iip3_sweep.py (`make iip3-sweep`). Do not edit by hand.

We ran `make iip3-sweep` on the working tree of commit 25e1db8, which differed from it in doc/design_review.rst, signoff/noolin.toml, signoff/noolin_core.toml, tests/faults/cc_to_vdd.patch, tests/faults/startup_gate.patch, starting at 2026-12-24 03:16 UTC. Every figure comes from the extracted layout of noolin_core, by the trim bench with a transistor two-tone at every code after its search (`signoff sim tools/recorded_runs.toml curve --corner CORNER`, which runs `tools/trim.py --curve`).

Each two-tone holds two -20 dBm tones at 7.2 and 7.3 GHz, and its IIP3 is the lower of the two third-order products' figures, referred to the available power of one tone. The prediction is the composition of the fitted devices in the linear network that the search ranks the codes by. Code 0 turns M1b off. The figures at the code that the search picked are in bold. All figures are in dBm.

| code | tt two-tone | tt predicted | ss_hot two-tone | ss_hot predicted | ss_cold two-tone | ss_cold predicted | ff_cold two-tone | ff_cold predicted |
|---|---|---|---|---|---|---|---|---|
| 0 | 7.90 | 11.58 | 6.95 | 8.35 | 5.06 | 9.10 | 8.46 | 14.67 |
| 1 | 10.29 | 11.88 | 8.26 | 9.41 | 7.24 | 7.54 | 11.85 | 13.34 |
| 2 | 10.99 | 12.72 | 8.70 | 9.89 | 7.57 | 7.86 | 12.65 | 14.30 |
| 3 | 11.78 | 13.60 | 9.15 | 10.34 | 7.94 | 8.21 | 13.57 | 15.30 |
| 4 | 12.67 | 14.41 | 9.61 | 10.75 | 8.32 | 8.56 | 14.63 | 16.21 |
| 5 | 13.68 | 14.96 | 10.05 | 11.12 | 8.59 | 8.91 | **15.86** | **16.68** |
| 6 | **14.71** | **15.12** | 10.48 | 11.41 | 8.85 | 9.15 | 17.21 | 16.57 |
| 7 | 14.63 | 14.91 | 10.88 | 11.52 | 9.07 | 9.39 | 16.80 | 16.07 |
| 8 | 14.29 | 14.50 | 11.24 | 11.67 | 9.24 | 9.77 | 15.51 | 15.39 |
| 9 | 13.86 | 14.04 | 11.56 | 11.80 | 9.36 | 10.10 | 14.58 | 14.56 |
| 10 | 13.43 | 13.62 | **11.60** | **11.81** | 9.43 | 10.28 | 13.87 | 13.97 |
| 11 | 13.03 | 13.24 | 11.59 | 11.79 | 9.45 | 10.40 | 13.32 | 13.46 |
| 12 | 12.69 | 12.93 | 11.54 | 11.74 | **9.41** | **10.46** | 12.87 | 13.07 |
| 13 | 12.40 | 12.67 | 11.47 | 11.66 | 9.34 | 10.45 | 12.51 | 12.78 |
| 14 | 12.16 | 12.46 | 11.39 | 11.57 | 9.23 | 10.39 | 12.21 | 12.53 |
| 15 | 11.95 | 12.29 | 11.30 | 11.47 | 9.10 | 10.30 | 11.97 | 12.34 |
| picked by the search | 6 |  | 10 |  | 12 |  | 5 |  |
| highest two-tone at | 6 |  | 10 |  | 11 |  | 6 |  |
| two-tone given away by the pick (dB) | 0.00 |  | 0.00 |  | 0.04 |  | 1.35 |  |
