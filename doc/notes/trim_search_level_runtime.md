# Run time of the trim search with the charges

## What failed
The charges at s, x, y and out (note on the charges of the core missing from the model) added three sweeps of levels to the search deck, 39 levels in all. Each level took a full operating point and five AC runs (the source and the four injection ports), and each AC run solves its own operating point through gmin stepping on the extraction. The search's ngspice CPU rose to 108.6 s at tt and 141.0 s at ss_cold, against about 77 s before the charges. The mismatch bench runs the same search for 30 samples, so the whole CI risked its 30-minute aim.

## Design
The deck now takes the network at each level from fewer operating points, without changing what the model computes.

- The input capacitor is the only device at rfin, and it is linear, so rfin's column of the admittance does not move with a level. Each level runs the four injection ports only, and tools/trim.py solves the columns of s, x, y and out with rfin's column kept from the default code's network.
- The levels run at the default code, so the level at zero is that code's network itself and needs no runs.
- One DC sweep per block gives the port voltages at every level, instead of an operating point at each level. The reader matches each level's AC files to a point of the sweep and fails on a level without one.
- The sweep of Ld's return drops its levels at plus and minus 75 mV. The fit of y keeps seven levels inside its window and the fit of x nine.
- The deck sets `keepopinfo`, so each code's source AC run leaves its operating point in the plot before it. The deck writes the code's operating point from there and runs no separate one. The reader fails if the file holds an AC plot instead.

## Figures
Every figure below comes from the search on the extracted core, either inside the trim bench (`signoff sim signoff/noolin.toml trim`) or as the same search run alone (characterisation, fits and the model's two-tones) on the header and extraction of such a bench run. The model's IIP3 is computed at full precision from each code's tone file. All runs shared the machine with the other designers' runs at a load average of 6 to 9 on 8 cores, and the CPU of one deck moved by up to 15 % with the load. The paired rows ran the deck before and after side by side, so they share the load.

| run | deck | search CPU at tt (s) | at ss_cold (s) |
|---|---|---|---|
| trim bench | before, commit 1cac113 | 108.6 | 141.0 |
| trim bench | four injection ports a level, zero level and rfin's column from the default code, one DC sweep a block, 11 levels of Ld's return | 95.1 | 115.1 |
| trim bench | the same with each code's operating point from its source AC run | 94.3 | 122.8 |
| search alone | the same, at a lighter load | 81.9 | 103.8 |
| search alone, paired | before | 126.3 | 167.2 |
| search alone, paired | after | 92.1 | 128.1 |

Paired, the search takes 27 % less CPU at tt and 23 % less at ss_cold. Scaled to the bench run before, that is about 79 s at tt and 108 s at ss_cold.

| code | tt before (dBm) | tt after (dBm) | ss_cold before (dBm) | ss_cold after (dBm) |
|---|---|---|---|---|
| 0 | 10.283 | 10.283 | 8.286 | 8.284 |
| 1 | 8.891 | 8.891 | 5.914 | 5.914 |
| 2 | 9.589 | 9.589 | 6.242 | 6.243 |
| 3 | 10.337 | 10.337 | 6.600 | 6.600 |
| 4 | 11.176 | 11.177 | 6.998 | 6.998 |
| 5 | 12.149 | 12.149 | 7.443 | 7.443 |
| 6 | 13.291 | 13.291 | 7.882 | 7.883 |
| 7 | 14.631 | 14.631 | 8.418 | 8.418 |
| 8 | 15.367 | 15.365 | 8.963 | 8.963 |
| 9 | 14.754 | 14.753 | 9.441 | 9.439 |
| 10 | 14.071 | 14.070 | 9.738 | 9.736 |
| 11 | 13.450 | 13.449 | 9.937 | 9.935 |
| 12 | 12.933 | 12.933 | 9.924 | 9.921 |
| 13 | 12.520 | 12.519 | 10.027 | 10.024 |
| 14 | 12.177 | 12.177 | 10.013 | 10.011 |
| 15 | 11.897 | 11.897 | 9.913 | 9.910 |

These are the model's IIP3 of the paired runs. The largest move is 0.002 dB at tt (code 8) and 0.003 dB at ss_cold (code 14), both from the two levels of Ld's return left out. The search picks code 8 at tt and code 13 at ss_cold before and after. With the final deck the trim bench keeps code 8 at tt (transistors 16.38 dBm, model error 1.01 dB) and code 13 at ss_cold (10.04 dBm), as before.

Taking the operating point from the AC run moved no value of any code's operating point file (identical to the last digit at both corners). The four injection ports with rfin's column kept gave the model's IIP3 of every code to within 0.0001 dB when we recomposed the levels of the run before.

## Not kept
We recomposed the run before with fewer excitations a level, taking the columns that a level does not excite from the default code's network. These assume that the unexcited columns do not move with the level, and the model's IIP3 shows that they do.

| excitations a level | largest move of the model's IIP3, tt | ss_cold |
|---|---|---|
| only the two columns that each sweep's fits read (s and x, x and y, out and y) | 0.99 dB (code 9) | 0.31 dB (code 14) |
| three (s, x and y; x, y and out; out, y and x) | 0.14 dB (code 8) | 0.18 dB (code 0) |
| each code's network without the injection at out, rfin's columns and gate transfers from the default code | 0.15 dB (code 0) | 0.05 dB (code 0) |

The level sweeps cannot lose more levels. The sweep of s keeps 15 (at 11 the model moved 0.3 dB at code 8). The sweep of out needs its levels at 100 mV to keep seven levels inside a window of 0.56 V, and the sweep of Ld's return needs its levels at 400 mV so that the fit of x sees its whole window. Dropping its levels at 25 mV instead of 75 mV moved the model by 0.004 dB at most.

## Open
- Every operating point still goes through gmin stepping, as the note on the run time of the trim search on the extraction describes, and they set most of the cost.
- We have not run the mismatch bench with the new deck.
