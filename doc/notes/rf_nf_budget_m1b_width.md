# Noise figure against the plan's budget

## What failed
With Lo at 9 nH the extracted noise bench read 4.89 dB at ss_hot (code 15, 8.5 GHz), within the specification's 5.0 dB but over the 4.7 dB that the plan budgets at every corner. NF rose from 4.26 dB at code 0 to 4.63 dB at code 1 and 4.89 dB at code 15.

## Cause
We split F - 1 at ss_hot by device on the extraction (noise bench deck, every contribution printed).

| contribution | code 15, 8.5 GHz | code 0, 8.5 GHz | code 15, 6.0 GHz |
|---|---|---|---|
| M1a | 0.82 | 0.81 | 0.68 |
| M2 | 0.55 | 0.42 | 0.40 |
| Ro | 0.30 | 0.22 | 0.43 |
| M1b | 0.21 | | 0.20 |
| L2, Ls, Ld, Lo | 0.24 | 0.23 | 0.26 |
| F - 1 | 2.09 | 1.67 | 1.94 |

M1b at the window's top costs 0.42 of F - 1 at 8.5 GHz, half of it its own channel noise and half through the load that it puts on x, which lets more of M2's and Ro's noise reach out. The window is the trim DAC's, so the worst code's NF is set by M1b's gm at the top vpd.

## Fix
- M1b is two fingers of 1.0 um instead of 1.25 um. At the same vpd its gm is lower, and it reaches the cancellation two codes higher.
- MN3 of bias_gen has 50 fingers instead of 42, which raises M2's current from 5.1 mA to about 6.1 mA (from MR2's ratio).
- Lo is 6 nH instead of 9 nH, which turns the output stage's product back against M1b's, and Ls is 2.1 nH instead of 2.25 nH, which moves the input match up the band.

The M1b replica in the trim DAC keeps its two 1.25 um fingers. It sets the window's threshold, and its length is M1b's.

## Candidates
NF is nf_max_db of the noise bench at ss_hot. Unless marked as drawn, a candidate edits a copy of the extraction of the 1.25 um drawing (finger widths, or MN3 fingers copied). The improvement is the transistor two-tone at tt (tools of the trim bench, -20 dBm tones), best code less code 0.

| candidate | NF at ss_hot (dB) | improvement at tt (dB) | best code | kept |
|---|---|---|---|---|
| base, Lo 9 nH | 4.89 | 6.14 (16.38 against 10.24 dBm) | 8 | |
| L2 and Ld over 0.8 to 1.2 nH and 1.3 to 1.6 nH | 4.83 at best (L2 0.8, Ld 1.5 nH) | not run | | no |
| Lo 7 or 12 nH, Ls 2.0 or 2.5 nH | 4.88 to 4.91 | not run | | no |
| Ro 340 ohm (l 2.3 um), Ro 410 ohm (l 2.8 um) | 4.83, 4.77 | not run | | no |
| MN3 50 fingers | 4.84 | 5.53 (15.32 against 9.79 dBm) | 8 | no |
| M1b 2 by 1.0 um | 4.75 | 4.9 (15.16 dBm, code 0 not run) | 10 | no |
| M1b 2 by 0.8 um | 4.64 | not run | | no |
| M1b 2 by 1.0 um, MN3 50 fingers | 4.70 | 5.14 (14.93 dBm, code 0 from the row above) | 10 | no |
| the same, Lo 8 nH | | 5.51 (15.44 against 9.93 dBm) | 10 | no |
| the same, Lo 7 nH | 4.70 | 5.73 (15.96 against 10.23 dBm) | 10 | no |
| the same, Lo 6 nH | 4.71 (drawn) | 5.95 (16.83 against 10.88 dBm) | 10 | no |
| the same, Ls 2.1 nH, drawn | 4.69 | 6.11 (17.05 against 10.94 dBm) | 10 | yes |

Ro and the 0.8 um M1b were not run on the two-tone. The output stage's product follows the swing at out, so a higher Ro would ask more of M1b. A 0.8 um M1b would move the best code further up a window that the DAC fixes. The two-tones at codes 9 and 11 of the kept candidate read 15.81 and 16.00 dBm, so the peak lies at code 10. Each narrowing of M1b split the lower and upper products apart at the peak, and Lo turned them back together.

## Results
Each figure comes from `signoff sim signoff/noolin.toml BENCH --corner CORNER` (benches noise and sparam) on the extraction of commit d53d889, whose core passes `signoff run signoff/noolin_core.toml` with DRC clean and LVS matching.

| corner | NF, worst in band and code (dB) | gain, lowest in band (dB) | S11, highest in band (dB) | abs(Delta) |
|---|---|---|---|---|
| ss_hot | 4.69 | 15.55 | -9.71 | 0.81 |
| tt | 3.99 | | | |
| ss_cold | 4.06 | | | |
| ff_cold | 3.51 | 15.04 | -7.81 | 0.80 |

The supply power at tt and the default code is 11.22 mW (power bench), against 10.29 mW before and the specification's 13 mW.

Before the change ff_cold read 15.99 dB of gain and -8.13 dB of S11, so S11 keeps 0.8 dB of margin against the specification's -7 dB.

## Open
- The best code at tt is 10 against 8 before, and the slow corners' best codes were not run. ss_cold picked code 14 before, so its best code may now lie above the window.
- The trim search, the model's agreement and the IIP3 at the other corners were not rerun with the narrower M1b.
- The datasheet and the recorded runs still show the 1.25 um M1b.
